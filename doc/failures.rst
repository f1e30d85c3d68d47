Design failures
===============

Each entry gives what failed, why, and what was changed. Circuit runs are schematic runs
unless an entry names an extraction. Model entries name the model runs.

Input amplifier
---------------

Load of the block testbench
   A 50 kohm load returned to a fixed 1.0 V needs 6 uA sourced when ``out`` sits at
   1.3 V, more than the 3.5 uA output source. In the amplifier the gain network's
   midpoint follows the common mode, so the block testbench returns the load to ``vcm``.

Tail current
   The level shift of the booster draws its 0.25 uA from node ``x``, so the pair received
   only 2.24 uA. The tail device XM5 was widened to 11 units (2.75 uA).

Cascode bias branch
   The load cascodes need their own 0.25 uA branch, which also feeds the booster sinks.
   The amplifier draws 7.26 uA instead of the planned 6.5 uA.

Mirror load
   A single hv NMOS of 300 um2 with L of 10 um or less runs at gm/Id near 14, and a stack
   of W/L 0.2 put ``da`` at 0.93 V at ff_hot, which pushed the input pair towards triode
   (gain 2700, 62 dB own CMRR). The load is now three 10u/10u devices in series with a
   raised cascode bias. gm3/gm1 is 0.29 instead of 0.2.

Common-mode loop margin
   The block was compensated as a follower with a 50 kohm load (3.5 pF, 72 degrees). In the
   amplifier the common-mode loop of the two input amplifiers is a follower whose load is
   only the difference stage's input and the wires, because no current flows through the
   gain network in common mode. With that light load the loop crossed near 740 kHz, next to
   the mirror pole, with 44 to 46 degrees at tt (stability testbench). The Miller capacitor
   was raised to 6.5 pF, which gives 58 degrees or more at every corner.

Second-stage current and the common-mode loop
   Cutting the second stage from 3.5 to 2.25 uA, for the 22 uA supply target, lowered
   gm6 and moved the output pole down. The common-mode loop fell to 46 degrees at ff_hot
   at its low output-current point. The nulling resistor went from 34 to 50 kohm, which
   puts a left-half-plane zero near 1 MHz, and the Miller capacitor from 6.5 to 8 pF.
   The lowest margin of either loop was then 68 degrees (ff_hot).

Load cascode at the fast corners
   With the smaller second stage, ``n1`` sat at 0.46 V at ff_hot and left the load cascode
   XMC4 only 54 to 58 mV of saturation margin, so the open-loop gain at the worst output
   point fell to 2100 against the plan's 4000 (crossing runs in ``doc/corners.rst``). XM6
   went from 20u/1u to 10u/2u, which lifts ``n1`` by about 60 mV, leaves 118 mV of margin
   and restores 3700 at the worst point. Its larger gate voltage swing lowered the
   common-mode loop's margin to 57 degrees at ff_hot, so the Miller capacitor went to
   9.6 pF, for 62 degrees. The whole amplifier keeps 22 kHz of bandwidth at the slowest
   point.

Noise target at ff_hot
   The target of 72 nV/rtHz at every corner was not reached, and 76.5 nV/rtHz remained at
   ff_hot against the limit of 80 until the input pairs' current was raised (next entry). Three changes were tried. Input pairs of 2000 um2 per
   device cut their share from 60 to 54 nV/rtHz, but ngspice then found no operating
   point at ss_cold with a common mode of 1.3 V. A mirror stack of four 10u/10u devices
   (W/L 0.25) brought the total to 74.0 nV/rtHz, but the stack's top device left
   saturation, so the open-loop gain at ff_hot fell from 3900 to 1500 at the worst point
   and the 3 sigma CMRR at ff_hot rose from 58 to 97 uV/V. A higher cascode bias for that
   stack restored the gain but raised the mirror's own noise again. The three-device
   stack stayed, because CMRR and gain are binding rows and the noise row kept 4 % of
   margin. The difference amplifier's share fell from 26 to 9 nV/rtHz with a 400 um2
   pair and a two-device 5u/20u mirror.

Noise at 125 C with typical and slow devices
   On the extracted whole the input noise at 1 kHz was 81.23, 81.00 and 80.71 nV/rtHz at
   125 C with tt devices (3.0, 3.3 and 3.6 V) and 85.46 to 84.91 nV/rtHz with ss devices
   and wcs passives, against 80. The input pairs and mirrors ran in weak inversion at
   1.25 uA a side, so their thermal noise grows with absolute temperature and falls only
   as the square root of the current. bias_ref's current goes as T/R, so at 125 C it is
   largest at ff_hot, the only locked corner at 125 C, which hid the other hot cases. The
   rows ``noise_hot_tt`` and ``noise_hot_ss`` now hold these crossings.

   XM5 went from 42 to 59.5 um (3.72 uA, 1.8 uA a side). A tail of 63 um alone gave
   76.0 nV/rtHz with ss devices at 125 C (schematic), but the input amplifiers' phase
   margin at ff_hot and 3.0 V fell to 54.8 degrees. XM7 at 45 um restored 61.7 degrees
   for 1.1 uA more at tt. The 59.5 um tail with XM7 at 40.5 um (2.53 uA) keeps 59 degrees
   there for 0.56 uA more. Doubling the cascode bias branch (XMP1) to saturate the
   mirror stack gave more noise, not less, because the stack's top device then carried
   more flicker and the booster took current from the pair.

   The larger current pushed the triode mirror stack's gate ``da`` up to 0.93 V at ff_hot,
   so at a common mode of 0.7 V the pair kept only 0.25 V across it, and the 3 sigma CMRR
   at ff_hot rose from 44 to 160 uV/V (extracted whole), outside the 86 dB stretch limit.
   The stack went from 10 to 15 um wide (450 um2), which brings ``da`` back to 0.82 V and
   the CMRR to 41.9 uV/V. The extracted whole now gives 73.71 nV/rtHz (tt, 125 C, 3.0 V)
   and 77.37 nV/rtHz (ss, 125 C, 3.0 V) at worst, and 60.78, 54.47 and 69.66 nV/rtHz at
   tt, ss_cold and ff_hot (``signoff run signoff/pace_bridge.toml``).

   Two plan targets are given up for the noise row. The supply current at tt rose from
   21.2 to about 23.9 uA, above the design target of 22 uA, and the power row keeps
   78.8 uW at tt against 130 uW. The larger current lowers the first stage's output
   resistance more than it raises the pair's gm, so the input amplifiers' open-loop gain
   at the worst point of ff_hot fell from 3727 to 3368 (leaf extractions, stability
   testbench) against the budget of 4000, and the gain row keeps 99.73 V/V there.

Difference stage
----------------

Input common mode of opamp_out
   The plan gave (vcm + 10 ref)/11, 1.43 to 1.5 V. With R3 from ``inp`` and R4 to ``ref``
   the node sits at (10 vcm + ref)/11, 0.77 to 1.32 V. The headroom check was redone on
   that range and passes at ss_cold and 3.0 V.

Supply current
   The level shift's current leaves node ``x``, so the tail device supplies 1.75 uA for a
   1.5 uA pair, and the booster sinks need their own bias branch. Taking that bias from the
   load mirror deadlocks at start-up, because the cascode stays off until the booster sink
   conducts. The stage draws 9.77 uA instead of 9 uA.

Booster loop ringing
   With only the cascode's gate capacitance at its output, the booster loop rang by 61 %
   after a tail-current step. A 0.2 pF cap_cmim from ``y`` to ``vdd`` makes that node the
   dominant pole, and ringing falls to 1 to 3 %.

Bandwidth
   A 500 kHz GBW would leave about 36 kHz of stage bandwidth at ff_hot with a weak
   reference. The Miller capacitor was set to 3 pF for about 650 kHz, with 71 degrees or
   more of margin.

Cascode saturation at ff_hot
   At ff_hot and ``out`` = 2.5 V, XM4C lost saturation by 18 mV, because the wide second
   stage needed little gate voltage. XM6 was narrowed from 20u/2u to 10u/2u and the NMOS
   bias devices lengthened, which leaves 46 mV.

Bias reference
--------------

Injector on the wrong gate
   The first injector pulled ``pbias`` down while the sense watched ``pbias``, so at ss_cold
   the sense released the injector before the core ran. The injector now drives ``nbias``.

Start-up by coupling and leakage
   Without the start-up device the core still started, from the supply ramp at tt and
   ff_hot (13 to 75 us) and from leakage at 125 C (58 to 230 us), so its start-up time
   depended on ramp rate and temperature. Capacitors on both core gates and keepers
   released by ``sense`` were added to hold the core off until XMSU injects. The keepers
   were removed later, because they sent the operating point to the transient fallback
   (see below).

Keeper against the core
   A two-device keeper on ``pbias`` stalled start-up at ss_cold. The keeper is now three
   long devices (0.5 uA) and XMSU was made stronger.

Near-zero operating point
   The DC solution found a state at a few picoamps while the keepers and XMSU switched at
   the same inverter threshold. The gate of XMSU now comes straight from ``sense``, so the
   injector stays on longer than the keepers.

Sense current
   A single sense device drew 78 nA at tt and 122 nA at ff_hot. Three in series with a
   five-diode load bring it to 0.03 nA and 6 nA.

Transient fallback of the operating point
   In about one run in sixty at tt and ss_cold, ngspice reached the operating point only
   through its transient fallback, and at ss_cold one such run returned a state in which
   the difference stage was still slewing (``out`` at 1.0 V instead of 1.53 V). The keepers
   formed a latch with ``sense``, a node that carries only 0.2 nA at tt, and every gmin
   step of the solver could flip it. With the keepers' gates tied off (same netlist and
   mismatch draws) no run of the 180 at three corners needed the fallback, so the keepers
   and their inverter were removed. The capacitors on the core gates still hold the core
   during supply ramps, and without XMSU the core stays off at tt and ss_cold and starts
   from leakage only after 159 us at ff_hot, so the start-up fault is still caught at every
   corner. One run in 180 still fell back at ss_cold with the new mismatch draws, so the
   configuration also sets ngspice's ``noopiter``, which starts the operating point with
   gmin stepping instead of a plain Newton iteration from zero volts.

Floating nodes of the extracted difference stage
   Magic extracts the body of each rppd unit as a node of its own, which carries only
   capacitance (about 3 pF over the 24 units) and so has no DC path. With the extracted
   difference stage, the DC sweep of the gain testbench at tt found no operating point
   at all, through every gmin and source step and the transient fallback. The
   configurations set ``rshunt=1e12``, a 1 Tohm conductance from every node to ground,
   which gives those nodes a DC path and draws at most 3.6 pA from any node. No run of
   any testbench at any corner or sample needs the fallback now.

Drawn blocks
------------

These failures were met while drawing the three leaves. Each was found by the kit's
KLayout DRC or by LVS in ``signoff run`` on the block's own configuration.

Miller capacitor of opamp_in over the MIM area limit
   The 80 by 80 um cap_cmim of each input amplifier breaks the kit's largest MIM area
   (MIM.g, 5625 um2). It is drawn as two 80 by 40 um halves in parallel, joined on Metal5
   and TopMetal1. LVS merges the halves, so the schematic keeps one device.

Widened strips beside gate contacts
   The drain and source strips of the 0.3 and 0.4 um wide devices are widened to reach the
   minimum Metal1 and Metal2 areas. Widened evenly, they came within 0.17 to 0.195 um of
   the gate contact's metal (M1.b, M2.b) in ``front_end`` and ``bias_ref``. The widening now
   grows away from the gate only, and the via moves to the new strip's centre.

Short switches of bias_ref
   For w = 0.3 um with l = 0.4 or 0.45 um, the kit's Magic generator puts the gate
   contact's Metal1 corners 0.168 um from the drain and source strips (M1.b) and, on the
   PMOS, the gate via pad 0.18 um from the drain strip (M2.b). The switches are drawn
   without the generator's terminal vias, their gate heads narrowed to 0.29 um, and each
   terminal is brought out through a via of its own.

Top plate of XC2 cut off from nbias
   The nbias track of ``bias_ref`` stopped short of the via stack under XC2's top plate, and
   LVS found nbias split into two nets. The stack's position is now a point of the track.

Spacing of the folded resistor array
   At the generator's own spacing (0.48 um between strips) the salicide blocks of
   neighbouring rppd segments would sit 0.08 um apart, which breaks Sal.b. The array of
   ``diff_stage`` is drawn on a 1.4 um pitch, where the blocks abut.

Port labels on vias
   Labels for ``senp`` and ``senn`` placed on via2 squares became via labels in Magic and
   were lost as ports. They now sit on plain Metal3 beside the via.

Second copy of a cell refused
   Magic refuses to place an instance exactly over another copy of the same cell. The
   second ``opamp_in`` was placed at the parking spot of the first, so each instance is now
   moved as soon as it is placed.

Start-up fault in the drawing
   The first patch that leaves XMSU out of ``bias_ref`` left a piece of Metal3 on the
   injector net below the minimum area (M3.d), so its copy failed DRC. The patch now removes
   the injector's route with the device. Without XMSU the drawn block still starts from
   leakage at 125 C (12.7 us alone, and 183 us in the whole amplifier when ``en`` rises
   with the supply up), so the fault is caught at tt and ss_cold in the block and at every
   corner in the whole amplifier.

Top level
---------

These failures were met while drawing the top level, which places the three leaves and
wires them. Each was found in the extraction of ``signoff extract
signoff/pace_bridge_top.toml pace_bridge`` or by its LVS.

Coupling between outp and outn
   The first channel ran the two outputs 1 um apart, with their sense joins 2 um apart,
   which gave 4.8 fF between them. The joins are now 6 um apart and the tracks 4.5 um
   apart, which leaves 1.25 fF.

outp beside a vss line
   The outp branch ran 2 um from a Metal4 vss line inside ``front_end``, so outp carried
   more capacitance than outn. It was moved to 3 um, and the two nets now differ by 0.5 fF.

Wire loads from a hierarchical extraction
   Magic's hierarchical extraction of the top cell drops most of the capacitance of the
   top cell's own wires (4.5 fF on ``ib_a`` against about 27 fF from the kit's values),
   and Magic's flattening of it falls 17 fF short of the flat extraction. ``make
   wire-loads`` now takes each net's load as the flat whole less each leaf extracted flat
   on its own.

Tap of ib_a
   Another net's Metal4 crosses ``front_end``'s ``ib_a`` terminal point, so a via there
   would short the two. The tap is on the same comb 35 um further along.

Labels under the top-level fault
   Labels of the bias lines placed on the channel wires would float in the drawing of the
   planted fault ``diff_bias_on_b``. They sit on the riser wires, which both drawings have.

Behavioural model
-----------------

Operating point of the model
   The first model put its output limit inside the difference stage's loop and multiplied
   ``out`` by a smooth function of ``en``. From the all-zero start of the operating point
   the enable factor was near zero, so the first Newton step ran the loop open, drove the
   output far into its limit and left a flat Jacobian. Every analysis needed gmin or
   source stepping. The pole nodes of ``opamp_out`` now hold the shift from the output at
   rest, so the zero start lies inside the swing, and ``en`` sets only the supply current.
   Every model run now converges directly.

Divider quadrature in transient
   The capacitance of the resistor array gives the dividers a quadrature part at 50 Hz.
   Written as a derivative inside each divider's own equation it is a negative time
   constant, so the 50 Hz common-mode transient stopped with a time step too small after
   0.26 ms. The quadrature parts are now derivatives of the dividers' inputs.

Bandwidth of the model
   A single tap fraction for each divider, taken from the common-mode test, gave the model
   24.4 kHz against 26.8 kHz on the transistors at tt, because the array's capacitance
   acts differently when ``out`` moves. The tap of R1 and R2 is now solved for its two
   inputs from the common-mode and the differential tests, which gives 28.1 kHz.

Ratio of R2 to R1 against the output
   A slope of R2/R1 against ``out`` from the DC sweep gave the model a gain bow of 1.6 uV at
   the input, while the difference stage alone is linear to 0.02 uV. The ratio was taken
   as (v(nn) - v(out)) / (v(inn) - v(nn)), whose denominator crosses zero inside the sweep,
   so a microvolt at ``nn`` bent the fit. The slope was removed. The model's nonlinearity
   now comes from the amplifiers' input errors alone and is about half the transistors'
   (0.25 against 0.57 uV peak at tt), as recorded in ``doc/datasheet.rst``.

Model fault
   The fault that moves the model's figure was first planned inside ``opamp_in``, by
   removing the booster's gain. Each attempt below ran ``model_cmrr_tt`` at tt with the
   other circuits unchanged.

   - Booster gate on its own drain, 30 samples: 40.1 uV/V against 38.9 uV/V.
   - Tail cascode XM5C made a diode, 10 samples: 42.9 uV/V.
   - Tail device XM5 wired straight to the pair, 10 samples: 42.8 uV/V.

   A slip inside ``opamp_in`` reaches both input amplifiers alike, and their error at
   50 Hz is set by the loop gain, not by the tail, so none of these reached the limit.
   A slip in ``bias_ref`` that unbalances the two amplifiers does. A doubled ib_b sink
   gave only 161 uV/V (10 samples). The source of the ib_b sink on ``src`` gave 460 uV/V
   (10 samples) and 431 uV/V in the fault run of ``signoff run`` (30 samples),
   and that slip was the planted fault until ``bias_ref`` was drawn.

   Once the whole amplifier simulates the extraction of ``bias_ref``, a slip in its
   schematic no longer reaches any run, so the fault moved to the top level, which stays
   a circuit: the difference stage's bias pin on ``ib_b`` instead of ``ib_d``
   (``tests/faults/diff_bias_on_b.patch``). Amplifier B and ``opamp_out`` then share one
   sink at about half their bias each. ``model_cmrr_tt`` gave 314.7 uV/V with the
   schematics of ``bias_ref`` and ``front_end`` (30 samples) and gives 272.7 uV/V in the
   fault run of ``signoff run`` on the extractions.

Testbenches and measurements
----------------------------

One probe per amplifier
   Reading the loop gain at each input amplifier's own probe, with both probes injecting,
   gave a low-frequency phase of -180 degrees at the points where the two amplifiers carry
   different output currents, because the other probe's injection dominates the tiny load
   current. The two probes are now added (common-mode loop) or subtracted (differential
   loop), and the phase branch follows the voltage-injection loop gain, which is well
   defined at low frequency.

Antiphase current injection
   The first loop-gain formula assumed an injected current of +1, so the antiphase run
   read the differential loop of amplifier B with the wrong sign. The injected amplitude
   is now an argument of the formula.

ngspice loop counters
   Counters created with ``let`` after the first analysis live in that analysis's plot and
   vanish from the next one, which broke the loops of the stability testbench. They are
   now created before the first analysis.

Chopped version
---------------

These entries are from the first cut of pace_bridge_chop at tt, on the schematic of the new
cells with bias_ref extracted.

Drain chopper across a high-impedance node
   With CH2 between the pair's drains and (da, n1), each transition moved a pair drain of
   about 80 fF (the 200u/5u pair's junction and overlap, the switches, the trim legs and
   the wire estimate) between n1 and da. That acts as a conductance of about 90 nS across
   the first stage's output, whose swing follows the output through a second stage of gain
   1.5. front_end_chop's chopped gain was 9.72 against 9.96 parked, and the whole gain
   96.5 V/V against the row's 99 to 101 (``front_end_chop_gain`` and a first
   ``function_chop``). A second stage of twice the current halved the error at 4.5 uA,
   and PMOS cascodes switched at their drains left 0.53 %. Each input amplifier now has
   two PMOS cascodes between the pair and the mirror, XCH2 drives their sources, which
   their 1/gm holds still, and a replica bias sets their gates so that the sources sit
   near 1 V at every corner, where the NMOS switches conduct. The chopped gain of the front
   end is now 9.988 (0.12 % low), at 0.13 uA more for each amplifier.

Cascode gates from the tail node
   A cascode gate taken from the tail node lifted the cascode sources with the common
   mode until XCH2's NMOS switches stopped conducting, and it allowed a latched state with
   the pair off. The replica bias tracks da instead. With the cascode wells on the tail
   node the operating point did not converge under ``noopiter`` and fell back to a
   transient operating point, which showed as an offset of hundreds of mV, so each
   cascode has a well of its own.

Parked margin of the difference stage
   The stacked second stage of opamp_out_chop, sized so that out1 sits on d1, has less
   gm than the plain 10u/2u, and ``pm_diff_chop`` read 54.0 deg at out = 2.5 V. The
   nulling resistor now matches the stacked device's 1/gm (27 kohm) and the Miller
   capacitor is 3.7 pF instead of 3 pF. The margin is 61.9 deg at tt.

Second stage of the chopped input amplifier
   Matching n1 to da for the carried-charge budget put XM6 in moderate inversion, and its
   gm fell from 33 to 22.6 uS. The nulling zero moved to the crossing and the common-mode
   loop kept 11 deg at tt. XRZ is now 110 kohm.

Transients with the kit's flip-flops beside the sg13_hv switches
   Transients that run the kit's flip-flops (sg13_lv devices) beside sg13_hv devices
   stopped with "timestep too small" at a clock edge, or while en was ramping, while each
   half alone ran to the end. A deck with the three flip-flops and one sg13_hv switch
   (gate at 3.3 V, source at 1.3 V, drain on a capacitor) failed at the same instant of the
   reset ramp whatever the solver (Sparse or KLU), the relative tolerance, gmin or the
   number of Newton iterations, and ran to the end with the switch's source at 0.5 V, its
   gate at 2.5 V or a 10 ns reset edge. Looser truncation or current tolerances moved the
   failure elsewhere in the whole amplifier, and the sg13_hv models' RF variant
   (``rfmode=1``) ran but slowed the transient more than ten times. ``function_chop`` now
   ramps the supplies with en held low and raised in 100 ns, runs the clock with 4 ns edges
   in two short bursts (6 and 4 edges), and its configuration adds 10 fF from every node
   to ground (``cshunt``) as the undrawn cells' wiring. It then runs at tt at both common
   modes in about 72 s of CPU each. The cause inside the models was not found, and other
   corners or netlists may still stop, which ``signoff/pending`` lists where it happens.

CPU time of the chopped transient
   With the clock running through the whole transient, each rising clk edge cost about 250
   time points (the flip-flops, the level shifter, chop_phase and the switches' glitches)
   and 240 us took about 435 s of CPU. The clock now runs only in two bursts around the
   averaging windows, and the amplifier settles parked in phase 1 between them, since
   chopping a settled output moves it only by the change of offset.

ngspice's rusage in batch mode
   ``rusage totaltime`` printed nothing with the project's start-up file, so the CPU time
   was missing from the log. The deck calls ``rusage time``, which prints the total
   analysis time.

Dead time of chop_phase
   With equal P and N widths in the delay inverters, the dead time between p1 and p2 was
   8.4 ns against an overlap of 3.6 ns, because the p path waited on the slow PMOS edge.
   The PMOS of each delay inverter is now three times the NMOS (0.9u against 0.3u) at
   3 um length, which gives 3.6 to 4.0 ns of dead time and 3.1 to 3.7 ns of overlap over the
   corners.

level_up with dvdd absent
   The first detector stored charge on a node above dvdd and dumped it into the latch when
   dvdd fell. At ff_hot that node followed dvdd down while the clearing device was still on,
   so what was left depended on how fast dvdd fell, and the reset reached only 0.37 V. The
   detector is now a PMOS from dvdd with its body at vdd, which keeps about 0.8 V on its
   drain whatever the fall rate, and an NMOS that this node turns on pulls the latch to
   out low.

Trim DAC current
   The 0.3 um PMOS of the trim DAC carry about 1.5 times the current their W/L predicts
   against the 4u/4u reference, so the unit length was set by simulation (9 um for the
   input amplifiers, 7.5 um for opamp_out) to full scales of 0.93 and 2.0 mV.

Flicker of the input amplifiers' mirror cascodes
   XMC3 and XMC4 of opamp_in_chop sit between CH2 and CH3, so neither chopper modulates
   their flicker. The four of them give about 2.05 uV p-p from 0.1 to 10 Hz at the input,
   and the chopped estimate is 2.36 uV p-p against the plan's 1.5 uV. Not fixed in the
   first cut: about five times their gate area, or CH3 moved above them, would bring each
   to about 0.45 uV p-p.

Logic reset and the kit's flip-flop models
   Yosys's ``check -assert`` found ph undriven after ``dfflibmap`` until the typical
   Liberty was read with ``read_liberty -lib`` first. In the gate-level bench, rst_n released
   in the same time step as a rising clk edge made the kit's flip-flop models disagree with
   the RTL by scheduling order, so the bench now releases it in the middle of a clock phase,
   and rst_n starts unknown so that its fall resets the flops. Debian's Icarus 12 left the
   kit models' delayed timing nets undriven and every flop unknown, so the logic bench
   requires Icarus 13.
