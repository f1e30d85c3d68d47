Design review
=============

The plan of pace_bridge was reviewed before any circuit was drawn, by reading the
specification and the plan and working concrete cases by hand. A second reading of the
plan later added one more case (S1), and a review of the first schematic and its CI
records added the cases C1 to C6. A review of the plan to draw every leaf added the cases
D1 to D5, and a review of the plan to draw the top level added T1 to T5 and three lesser
cases (T6 to T8). A review of the temperature crossings added N1. Every case below was
shown to fail the design as it stood, and the design was changed. The last column names the test or run that now covers each case.
Runs named there are runs of ``signoff run signoff/pace_bridge.toml``, in which every
bench that places ``pace_bridge`` simulates the flat extraction of the drawn whole and
the stability bench simulates the three leaf extractions, unless stated otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 27 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At tt and a common mode of 1.0 V, each input amplifier drives its share of the gain
       network and the difference stage, so its second stage gives a gain of only 2 to 5. A
       plain pair and mirror leave the gain 0.5 to 1.2 % low.
     - Serious
     - Open-loop gain budgeted at 4000 or more with the real load, a cascoded NMOS mirror,
       10 kohm units in the gain network and 200 kohm units in the difference stage.
     - Rows ``gain`` and ``function`` at every corner and both common-mode ends, and the
       open-loop gains ``a0_*`` printed by the stability testbench.
   * - R2
     - At ss_cold a constant-gm reference falls to 0.45 to 0.71 of its tt current while the
       resistive loads barely change, so the class-A output sources starve at the worst
       output-current points.
     - Serious
     - Weak-inversion reference (current as T/R) and every output source sized for ss_cold
       with 1.5 times its peak load.
     - Row ``gain`` at both common-mode ends at ss_cold, rows ``pm_input`` and ``pm_diff`` at
       the worst output-current points, and the crossing runs of the block testbenches in
       ``doc/corners.rst``.
   * - R3
     - Flicker noise of sg13_hv devices (about 350 nV/rtHz for 1 um2 of PMOS at 1 kHz) puts a
       200 um2 input pair at about 84 nV/rtHz for the amplifier.
     - Serious
     - Input pair of about 1000 um2 per device, mirror of about 300 um2, budget redone at
       ff_hot.
     - Row ``noise`` at every corner, with the contribution of each device group printed
       next to ``en_nv``.
   * - R4
     - A start-up figure taken as the time until the supply current stays within 5 % of its
       final value passes a reference that never starts, and a dead bias also passes the
       power row.
     - Serious
     - Static start-up gated by ``en``. Start-up counts only when the supply current is in
       its working window and ``out`` has settled. Every AC and noise testbench checks the
       supply current and prints no figure when the bias is dead.
     - Row ``startup`` at every corner, the planted fault ``tests/faults/no_startup.patch``,
       and the idle-current guard with its window by corner, tested in ``tests/*.test``.
   * - R5
     - A Tian probe at one input amplifier's output reads a margin of about 112 degrees for a
       common-mode loop whose true margin is 47 degrees.
     - Serious
     - Probes at both outputs, injected in phase and in antiphase. The lower margin of each
       amplifier is printed, read at the only 0 dB crossing.
     - Rows ``pm_input`` and ``pm_diff`` at rest and at the worst output-current points, and
       ``tests/stability.test``.
   * - R6
     - A 30-sample 3 sigma scatters, so a true 3 sigma of 160 uV/V exceeds the limit in
       about 3 % of the six corner and common-mode points.
     - Minor
     - True 3 sigma budgeted at 140 uV/V or less.
     - Rows ``cmrr_*``, and ``make montecarlo`` (200 samples at tt, recorded in
       ``doc/error_budget.rst``).
   * - R7
     - The model rows compare magnitudes only, so a model with every sign reversed would
       pass.
     - Minor
     - Model rows at the same common-mode points as the cmrr rows, a signed known answer in
       the tests of the extraction, and a planted model fault that changes a magnitude.
     - Rows ``model_cmrr_*`` at vcm 0.7 and 1.3 V with goals ``model_cmrr_ratio_*``.
       Tests ``model-12`` and ``model-13`` (block records with signed common-mode errors
       come back with their signs) and ``model-20`` to ``model-22`` (the compiled model
       turns an error in amplifier A into a positive figure, the same error in B into a
       negative one, twice the error into twice the figure). The planted fault
       ``tests/faults/diff_bias_on_b.patch`` fails ``model_cmrr_tt``.
   * - R8
     - The CPU time of CI was not estimated.
     - Minor
     - The CI log prints its wall time.
     - The wall time printed at the end of ``.ci/run``.
   * - S1
     - No row holds the extracted difference stage. A layout that leaves one of the ten
       units of R4 out of the chain gives about 60 dB, while the schematic still gives about
       78 dB and every row passes.
     - Serious
     - A configuration of kind analog for ``diff_stage`` with DRC and LVS, and the gain,
       bandwidth and CMRR rows with mismatch on its extracted netlist at every corner.
     - Every row of ``signoff/pace_bridge.toml`` simulates the extracted difference stage,
       CMRR with its 30 samples included. ``signoff/diff_stage.toml`` holds DRC, LVS and
       ``pm_diff`` of the drawn block. The planted layout fault
       ``tests/faults/r4_unit_bypassed.patch`` (one R4 unit strapped end to end) fails
       ``cmrr_tt`` on the extracted core.
   * - C1
     - Noise at ff_hot was 79.9 nV/rtHz against 80, because the input mirrors (40.6) and the
       difference amplifier (25.8) added to the input pairs (60.1).
     - Serious
     - Difference amplifier with a 400 um2 pair and a 5u/20u mirror (9 nV/rtHz). The target
       of 72 nV/rtHz was not reached without costing CMRR and gain at ff_hot, so 76.5
       remained until N1 (``doc/failures.rst``).
     - Row ``noise`` at every corner, with each device group's share printed.
   * - C2
     - The amplifier drew 25.9 uA at tt against the budget of about 20 uA.
     - Minor
     - 0.25 uA references, lighter booster and bias branches, a smaller second stage in
       each input amplifier.
     - Row ``power``, and the current table of ``doc/error_budget.rst``.
   * - C3
     - ``pm_input`` had 58.4 degrees at ff_hot, little margin for the changes of C2.
     - Minor
     - Nulling resistor of 50 kohm and a 9.6 pF Miller capacitor.
     - Rows ``pm_input`` and ``pm_diff`` at every point (59 degrees or more).
   * - C4
     - One CMRR sample reached its operating point only through ngspice's transient
       fallback, which can return a state that is still settling.
     - Serious
     - Start-up keepers of ``bias_ref`` removed, and ``noopiter`` and ``rshunt`` in the
       simulator options (``doc/failures.rst``).
     - Every testbench at every corner and sample, read in the CI log.
   * - C5
     - ``opamp_in`` and ``bias_ref`` carried no estimated wire loads on their long nets.
     - Minor
     - Wire loads on the common source, mirror gate, first-stage output and output of
       ``opamp_in``, and on the bias lines of ``bias_ref``, until the leaves were drawn. The
       extractions now carry the leaves' own capacitance, and the top level carries
       estimated loads for the wires between the leaves.
     - Every row, on the extractions.
   * - C6
     - The supply-current window of 10 to 50 uA, typed into eight testbenches, passed an
       amplifier with one input amplifier dead.
     - Minor
     - One window for each corner in ``scripts/window.tcl``, 15 % about the typical current.
     - Test ``wrdata-8a``, which removes one input amplifier's current at every corner.
   * - M1
     - The model's parameters come from block testbenches. If those draw their own
       mismatch, sample k of the model is not sample k of the whole amplifier, and two
       30-sample estimates of the same 3 sigma differ by about 18 %, which puts the 3 dB goal
       at risk at every corner.
     - Serious
     - ``benches/model_blocks.sp`` builds the whole amplifier exactly as the cmrr
       testbench does and reads the blocks in place (D1), so each sample draws the same
       mismatch as in the whole-amplifier testbenches.
     - Goals ``model_cmrr_ratio_*`` (0.9994 to 0.9999 in
       ``signoff run signoff/pace_bridge.toml``), and the model beside the transistors in
       ``doc/datasheet.rst``.
   * - M2
     - A planted fault inside ``opamp_in`` reaches both input amplifiers alike. Removing
       the booster's gain (booster gate on its drain) moved ``model_cmrr_tt`` only from
       38.9 to 40.1 uV/V, and removing the tail cascode to 42.8 uV/V (10 samples), because
       the amplifier's error at 50 Hz is set by its loop gain and not by the tail.
     - Minor
     - The model fault is a slip that leaves the two input amplifiers with unequal bias.
       Since ``bias_ref`` is drawn, it is a slip in the top level: the difference stage's
       bias pin on amplifier B's line (``doc/failures.rst``).
     - The fault entry of ``tests/faults/diff_bias_on_b.patch`` in
       ``signoff/pace_bridge.toml``.
   * - D1
     - Once ``front_end`` is drawn, the model testbench's separate ``opamp_in`` and
       ``gain_net`` instances and the stability testbench's inner nets no longer exist in
       the simulated netlist, and the noise groups match device names that the extraction
       renumbers.
     - Serious
     - ``benches/model_blocks.sp`` builds the whole amplifier as the cmrr testbench does and
       reads each amplifier and the network in place (``v(xdut.xfront.fbp)``,
       ``v(xdut.outp)``, ``v(xdut.xdiff.np)``). fbp, fbn and each amplifier's tail node are
       labelled in the drawn top cell. The noise by device group is a schematic run,
       ``make noise-groups``.
     - Rows ``model_cmrr_*`` and goals ``model_cmrr_ratio_*`` on the extractions, the open-loop
       gains ``a0_*`` and the booster record of the stability testbench, and tests
       ``model-12`` to ``model-19c``.
   * - D2
     - A block testbench fed from a fixed 0.25 uA shows the second stages a bias that the
       reference gives at tt only (0.71 times at ss_cold, 1.44 times at ff_hot).
     - Serious
     - ``diff_loop`` and ``front_loop`` take their bias from the schematic of ``bias_ref``.
     - Rows ``pm_diff`` of ``signoff/diff_stage.toml`` and ``pm_front`` of
       ``signoff/front_end.toml`` at every corner, and tests ``front-1`` to ``front-8``.
   * - D3
     - The block start-up row passes a reference that never starts, because its leakage
       current is final at once.
     - Serious
     - ``bias_start`` prints no figure unless every final output current lies in the bias
       window of 0.15 to 0.45 uA.
     - Row ``start_bias`` of ``signoff/bias_ref.toml`` and its planted fault
       ``tests/faults/no_startup.patch``.
   * - D4
     - Drawing ``bias_ref`` unplants the two circuit faults, which patch its schematic, and
       the folded array no longer has the line that the layout fault edits. A slip of one
       segment moves R4 by 1 %, below the 1.9 % that fails the CMRR row.
     - Serious
     - The start-up fault leaves XMSU out of the schematic and the drawing alike. The model
       fault is a slip in the top level, and the layout fault straps one whole R4 unit in
       the drawing alone.
     - The fault entries of ``signoff/pace_bridge.toml`` (``no_startup``, ``diff_bias_on_b``,
       ``r4_unit_bypassed``) and of ``signoff/bias_ref.toml`` (``no_startup``).
   * - D5
     - The rule measurement of LU.b and wide-line spacing, which the specification asks for
       on top of the kit's decks, could not run as a bench of the difference stage's own
       configuration.
     - Minor
     - ``scripts/rules.tcl`` runs as the command bench ``rules`` of
       ``signoff/pace_bridge.toml`` on every drawn leaf.
     - Rows ``lu_b`` and ``wide_spacing``, and tests ``rules-1`` to ``rules-32``.
   * - T1
     - Once only the drawn whole is listed, the stability bench, which places the three
       leaves with Tian probes between them, reaches ngspice with the leaves undefined, and
       the drawn whole joins senp, senn and fb to their outputs in metal, where no probe
       fits.
     - Serious
     - ``signoff/pace_bridge.toml`` lists ``pace_bridge`` and the three leaves, each with
       its layout. The stability bench places the leaf extractions with the capacitance of
       the top level's own wires between them, from ``make wire-loads``.
     - Rows ``pm_input``, ``pm_diff`` and ``pm_input_ff_low`` at every corner.
   * - T2
     - The model bench, listed on the three leaves, finds no listed cell once the whole is
       drawn. Kept on the leaves beside cmrr rows on the whole, sample k draws different
       mismatch in the two, and about one landing in six fails a 3 dB goal.
     - Serious
     - The model bench lists ``cell = "pace_bridge"`` and its decks probe the flat names
       (``v(xdut.xfront_fbp)``, ``v(xdut.xdiff_np)``), which labels in the top cell keep.
     - Rows ``model_cmrr_*`` and goals ``model_cmrr_ratio_*``, and the fault
       ``diff_bias_on_b``.
   * - T3
     - A slip in the top level planted in its schematic alone changes nothing that is
       simulated once the rows run on the drawn whole, and fails LVS of the whole instead.
     - Serious
     - ``tests/faults/diff_bias_on_b.patch`` carries the slip into
       ``layout/pace_bridge.tcl`` as well, built by ``make layout``.
     - The fault entry ``diff_bias_on_b`` in ``signoff/pace_bridge.toml``, failing
       ``model_cmrr_tt`` on the extraction of the drawn whole.
   * - T4
     - The top level is the one block that may carry TopMetal2, the layer of the widest
       spacing rule, and the rule measurement skipped it.
     - Minor
     - The bench ``rules`` measures ``build/gds/pace_bridge.gds`` beside the three leaves.
     - Rows ``lu_b`` and ``wide_spacing``.
   * - T5
     - With ``rshunt=1e12`` an input that touches only gates reads 1 pA at 1 V, and the
       shutdown current gets a floor of about 3 pA for each node near vdd.
     - Minor
     - The input bias and shutdown records run in ``benches/records/leakage.toml``, whose
       options leave ``rshunt`` out.
     - ``make inbias`` and ``make shutdown`` (``doc/datasheet.rst``).
   * - T6
     - front_end's terminals lie in the order outp, senn, senp, outn, so the joins of senp
       to outp and senn to outn cross.
     - Lesser
     - Each join changes layer once, at mirrored points, so the pair stays balanced.
     - LVS of ``signoff/pace_bridge_top.toml``, and rows ``cmrr_*`` on the drawn whole.
   * - T7
     - No run gives a 60 Hz figure, and benches share no results.
     - Lesser
     - A records bench of its own runs 50 and 60 Hz on the 30 samples.
     - ``make cmrr60`` (``doc/datasheet.rst``).
   * - T8
     - Runs with ``--schematic`` lose the loads of the wires between the leaves once the
       top level is drawn.
     - Lesser
     - None needed: at 50 Hz and 1 kHz tens of femtofarads change nothing. The documents
       name every such run as a schematic run.
     - ``make montecarlo``, ``make budget`` and ``make noise-groups``, each named as a
       schematic run in ``doc/error_budget.rst`` and ``doc/datasheet.rst``.
   * - N1
     - At 125 C with typical or slow devices the input noise reached 85.5 nV/rtHz, hidden
       by the larger bias current of ff_hot.
     - Serious
     - Input pairs at 1.8 uA a side, wider mirror stacks.
     - Rows ``noise_hot_tt`` and ``noise_hot_ss``.

Chopped version
---------------

The plan of the chopped version, pace_bridge_chop, was read twice before any of its
circuits existed, and each reading found five serious cases (C1 to C5, then C6 to C10)
and a few lesser ones. These cases are numbered apart from the C cases of the plain
amplifier above. Runs named below are runs of ``signoff run signoff/pace_bridge_chop.toml``
(*chop config*), of ``make chop-blocks`` (block testbenches in
``benches/blocks/chop_blocks.toml``) and of the chopped records in
``benches/records/chop.toml``, all on the schematic of the new cells with bias_ref
extracted. The first cut runs at tt; the other corners are listed in ``signoff/pending``
until they are run.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 27 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - Chopping removes flicker but not the white floor (about 56, 50 and 64 nV/rtHz at
       tt, ss_cold and ff_hot), so the 50 nV/rtHz stretch row stays out of reach.
     - Serious
     - The chopped version aims at offset, drift and 0.1 to 10 Hz noise. The stretch row
       stays open in either mode.
     - The 1 kHz and 0.1 to 10 Hz noise estimates of ``make noise-chop`` (``.noise`` in
       both parked phases, the chopped devices' flicker fitted out).
   * - C2
     - Untrimmed, each op-amp's raw offset becomes a square wave of several mV at out.
     - Serious
     - A 5-bit trim of each op-amp, injected ahead of its drain chopper.
     - The ripple after trim, ``make ripple-chop`` at tt.
   * - C3
     - A dead time of a clock period opens the pair's drains for about 310 ns and lands
       about 85 fC on the Miller node at every edge.
     - Serious
     - Dead and overlap times of a few nanoseconds from gate delays in chop_phase.
     - ``chop_phase_edges`` in ``make chop-blocks`` (dead time and overlap in both
       directions), and the carried-charge testbenches.
   * - C4
     - A divider with dead states would float the pair's gates when the host stops clk
       there.
     - Serious
     - ph toggles at each rising clk edge, so any static clk level holds exactly one
       phase.
     - The logic bench (``logic_bench``), which stops clk high and low and checks that ph
       holds.
   * - C5
     - Chopped rows at a 3.2 MHz clock would take CI to 3,000 to 7,000 s.
     - Serious
     - clk at 400 kHz, one short chopped function row at each corner in CI, everything else
       a record.
     - The CPU time that ``function_chop`` prints (``cpu_s``) and the CI wall time.
   * - C6
     - Two's complement pins on a sign-and-magnitude DAC turn -3 into -13.
     - Serious
     - The trim pins are sign and magnitude, as the DAC.
     - ``trim_dac_steps`` in ``make chop-blocks``, which steps all 32 codes of each DAC, and
       the sign-and-magnitude cases of ``tests/trim_search.test``.
   * - C7
     - CH2 joins nodes at different DC levels and carries charge of one sign at both
       transitions, a DC error that neither chopping nor the trim removes.
     - Serious
     - The second stages resized so that the two nodes sit within a few mV, CH2
       break-before-make.
     - ``opamp_in_chop_dc`` and ``opamp_out_chop_dc`` (DC across CH2) and
       ``opamp_in_chop_carried`` and ``opamp_out_chop_carried`` (carried charge) in ``make
       chop-blocks``.
   * - C8
     - trim_d found from out - ref undoes trim_f's residual in the wrong op-amp.
     - Serious
     - trim_d is found from out - ref - 10 (outp - outn) less the ratios' term, full scale
       2 mV.
     - The trim search (``make trim-chop``) and ``tests/trim_search.test``.
   * - C9
     - The first planted CH2 fault left CH2 crossed in the same phase as CH1, so the loop
       stayed negative and the fault was not caught.
     - Serious
     - p1 and p2 exchanged at CH2 in opamp_in_chop, so the loop is positive in both phases.
     - The fault ``tests/faults/ch2_phases_swapped.patch``, which must fail
       ``function_chop_tt``.
   * - C10
     - A chopped transient of the plain function's length would take about 65 minutes at
       each corner.
     - Serious
     - ``function_chop`` runs 184 us at fixed common modes, with the clock in two bursts, and
       the chopped CMRR is a record from the shift of the output's mean.
     - ``cpu_s`` of ``function_chop`` and the CI wall time.
   * - C11
     - opamp_out's inputs sit at 0.77 to 1.32 V, so its CH1 faces the same worst case as the
       input amplifiers'.
     - Lesser
     - CH1 is sized for the input amplifiers' worst case and used in all three.
     - ``chopper_ron`` in ``make chop-blocks`` (on-resistance at 0.7, 1.0 and 1.32 V).
   * - C12
     - fbp sees Rf in parallel with Rg, about 16 kohm, in the charge-injection term.
     - Lesser
     - None needed in the design. The residual-offset record sees it, since the trim
       search places the real gain network.
     - The trim search.
   * - C13
     - With dvdd absent a plain cross-coupled level shifter keeps a random state.
     - Lesser
     - level_up is skewed and pulled low through a node that only rises while dvdd is
       absent.
     - ``level_up`` in ``make chop-blocks`` (vdd ramp with dvdd at 0, and dvdd falling with
       out high).
   * - C14
     - chop low parks the switches only at the third rising clk edge, and never while clk is
       stopped.
     - Lesser
     - The pin table says so.
     - The logic bench, which checks the return to phase 1 at the third edge.
   * - C15
     - An operating point through the flops can leave them metastable, so the parked-phase
       rows need a defined phase.
     - Lesser
     - The stability testbench parks the phase by a static level where the logic's ph would
       be, and places no logic.
     - ``stability_chop`` (rows ``pm_input_chop`` and ``pm_diff_chop``).
