pace_bridge datasheet
=====================

pace_bridge is a three-op-amp instrumentation amplifier with a gain of 100 for the
3.5 kohm bridge of a loop-powered pressure or strain transmitter. It is built on IHP
SG13G2 from sg13_hv devices only. It amplifies up to ±10 mV on a common mode of 0.7 to
1.3 V and drives ``out = ref + 100 (inp - inn)`` into 10 pF and 1 Mohm. It is specified
to reject 50 Hz common mode by at least 74 dB after mismatch at every corner, and to run
from 3.0 to 3.6 V over -40 to 125 C within 130 uW at 3.3 V.

Block diagram
-------------

::

    inp ──► opamp_in A ──┬── outp ──────────────► inp ┐
             ▲ (-)       Rf (9 units)                 │
             └──── fbp ──┤                            │ diff_stage
                         Rg (2 units)   gain_net      │ opamp_out and rppd array, gain 10
             ┌──── fbn ──┤                            ├──► out = ref + 100 (inp - inn)
             ▼ (-)       Rf (9 units)                 │    0.5 to 2.5 V, 10 pF and 1 Mohm
    inn ──► opamp_in B ──┴── outn ──────────────► inn ┘
    en ──► bias_ref (beta multiplier, start-up) ──► ib_a, ib_b, ib_d        ref (1.5 V) ──► diff_stage

Operation
---------

``bias_ref`` is a beta multiplier in weak inversion, so its current goes as T/R. It feeds
0.25 uA to each amplifier through ``ib_a``, ``ib_b`` and ``ib_d``. A start-up injector
starts the core once ``en`` is high and turns off when a sense branch sees the core
running. With ``en`` low the core gates are clamped and every bias current is off.

The two ``opamp_in`` amplifiers and ``gain_net`` form the first stage. Each amplifier is a
two-stage Miller op-amp with a PMOS input pair of 1000 um2 per device, a cascoded NMOS
mirror and a regulated-cascode tail. ``gain_net`` places Rf (nine 10 kohm rppd units,
90 kohm) from each output to its feedback node and Rg (two units, 20 kohm) between the
feedback nodes, so the differential gain is G1 = 1 + 2 Rf/Rg = 10. No current flows
through the network in common mode, so the first stage passes the common mode with a
gain of exactly 1, whatever its resistor values.

The difference stage ``diff_stage`` contains ``opamp_out``, which has the topology of ``opamp_in`` sized for the output load, and a
matched array of 200 kohm rppd units. R1 and R3 are one unit each and R2 and R4 are ten
units each, so G2 = 10 and ``out = ref + 10 (outp - outn) = ref + 100 (inp - inn)``. R3
and R4 load ``ref`` with about 2.2 Mohm. The common-mode rejection of the whole amplifier
is set mainly by the matching of these resistor ratios (``doc/error_budget.rst``).

pace_bridge is drawn as one block. Its top level places three drawn leaves,
``bias_ref``, ``front_end`` (both ``opamp_in`` and ``gain_net``) and ``diff_stage``, and
wires them (`Layout`_).

pace_bridge has no logic (``en`` is an analog pin), so no logic testbench, OpenROAD flow or
logic fault applies.

Pins
----

=========  =========  ===============================================================
Pin        Direction  Description
=========  =========  ===============================================================
vdd        supply     3.0 to 3.6 V
vss        ground     0 V
inp, inn   input      bridge outputs, common mode 0.7 to 1.3 V, differential ±10 mV
ref        input      output reference, 1.5 V, loads its source with about 2.2 Mohm.
                      Drive it from a low-impedance source such as a buffer, because
                      resistance in series with ref adds to R4 (2 Mohm) and lowers the
                      CMRR. Every figure in this datasheet uses 10 ohm.
en         input      0 or vdd, active high, low turns every bias current off
out        output     ref + 100 (inp - inn), 0.5 to 2.5 V into 10 pF and 1 Mohm
=========  =========  ===============================================================

Operating conditions
--------------------

==========================  ===========================================
Condition                   Range
==========================  ===========================================
Supply voltage              3.0 to 3.6 V
Temperature                 -40 to 125 C
Input common mode           0.7 to 1.3 V
Differential input          ±10 mV
Bridge resistance           3.5 kohm (1.75 kohm on each side)
Reference                   1.5 V from a low-impedance source
Load                        10 pF and 1 Mohm
Output range                0.5 to 2.5 V
==========================  ===========================================

Drive ``ref`` from a low-impedance source such as a buffer. Resistance in series with
``ref`` adds to R4 (2 Mohm) and lowers the CMRR. Every figure in this datasheet uses
10 ohm.

Every result is given at the three corners of the locked limits. Each ties supply and
passives to the process in the direction that costs the most headroom and moves the bias
current furthest. The input noise is highest at 125 C with slow devices and wcs
passives, where the input pairs are hot and their bias current is lower than at ff_hot,
and the rows ``noise_hot_tt`` and ``noise_hot_ss`` hold it at 125 C with typical and slow
devices (`Electrical characteristics`_). ``doc/corners.rst`` gives the block testbenches
at the crossings of these choices.

=========  =======  ======  ===========  =======================
Corner     Process  Supply  Temperature  rppd, cap_cmim and HBT
=========  =======  ======  ===========  =======================
tt         tt       3.3 V   27 C         typical
ss_cold    ss       3.0 V   -40 C        wcs
ff_hot     ff       3.6 V   125 C        bcs
=========  =======  ======  ===========  =======================

Electrical characteristics
--------------------------

Min and Max are the extremes over the three corners and Typ is tt. Where a row is
measured at both common-mode ends (0.7 and 1.3 V), Typ is the worse of the two at tt.
CMRR and offset are the mean ± 3 sigma of 30 fixed-seed mismatch samples, and the worse
bound is given. The figures are quoted as the runs print them in ``spec/values.csv``,
with CMRR and offset rounded as ``spec/table.md`` rounds them.

The Source column names the netlist and the run. *Extracted whole* means the flat
extraction of the drawn pace_bridge, the wires between the leaves included: devices and
the parasitic capacitance that Magic extracts. The stability rows are *extracted leaves,
with the top level's wire loads*. Their testbench places the three leaf extractions with
Tian probes between them, because the drawn whole joins ``senp``, ``senn`` and ``fb`` to
their outputs in metal, and adds the capacitance of the top level's own wires. ``make
wire-loads`` measures these from flat extractions of the whole and of each leaf in every
``make test``, and writes them to ``build/wire_loads/wire_loads.spice``, which the
testbench includes (30.67 fF on ``ib_a``, 13.56 fF on ``ib_b``, 14.22 fF on ``ib_d``,
16.27 fF on ``outp``, 16.75 fF on ``outn`` and 11.14 fF on ``out`` for this layout).
*Extracted leaf*
means one drawn leaf alone, and *model* means the Verilog-A model. Every extraction
leaves out the capacitance of the wells (so the n-well of each input pair is in no
netlist) and the resistance of the wires. The extractions used are
``build/signoff/pace_bridge/netlists/NAME.spice``.

.. list-table::
   :header-rows: 1
   :widths: 17 27 8 8 8 7 10 15

   * - Parameter
     - Conditions
     - Min
     - Typ
     - Max
     - Unit
     - Limit
     - Source
   * - Gain, DC sweep
     - Slope of a ±10 mV differential DC sweep, vcm 0.7 and 1.3 V
     - 99.7341
     - 99.8623
     - 99.9294
     - V/V
     - 99 to 101
     - extracted whole, ``signoff run signoff/pace_bridge.toml`` (gain)
   * - Gain, DC sweep at the lowest supply
     - ff_hot with vdd at 3.0 V, vcm 0.7 and 1.3 V
     - 99.7308
     -
     - 99.7644
     - V/V
     - 99 to 101
     - extracted whole, ``signoff run signoff/pace_bridge.toml`` (gain_ff_low)
   * - Gain, transient
     - Supply ramp, en, ±10 mV through the bridge with 50 Hz common mode, settled outputs
     - 99.7568
     - 99.8817
     - 99.9218
     - V/V
     - 99 to 101
     - extracted whole, ``signoff run signoff/pace_bridge.toml`` (function, function_tt),
       and ``signoff run signoff/pace_bridge_top.toml`` (function_top)
   * - -3 dB bandwidth
     - Differential gain, vcm 0.7 and 1.3 V
     - 29.883
     - 35.611
     - 42.182
     - kHz
     - 10 or more
     - extracted whole, ``signoff run signoff/pace_bridge.toml`` (bandwidth)
   * - CMRR at 50 Hz, signed
     - Common-mode gain over differential gain, referred to the input, mean ± 3 sigma,
       worse bound, vcm 0.7 and 1.3 V
     - 26.634
     - 28.275
     - 41.948
     - uV/V
     - -199.53 to 199.53
     - extracted whole, ``signoff run signoff/pace_bridge.toml`` (cmrr_tt, cmrr_ss_cold,
       cmrr_ff_hot)
   * - CMRR at 50 Hz in dB
     - 20 log10 of the inverse of the worse bound above
     - 87.55
     - 90.97
     - 91.49
     - dB
     - 74 or more
     - extracted whole, from the row above
   * - Input offset before trim
     - tt, vcm 1.0 V, mean ± 3 sigma of 30 samples, worse bound (the other is 0.876)
     -
     - -0.8905
     -
     - mV
     - -9 to 9
     - extracted whole, ``signoff run signoff/pace_bridge.toml`` (offset)
   * - Input offset before trim, 200 samples
     - As above with 200 samples, worse bound (the other is -1.086), the better estimate
       of the spread
     -
     - 1.091
     -
     - mV
     - none
     - extracted whole, ``make offset200``
   * - Input noise at 1 kHz
     - .noise, bridge resistance noiseless
     - 54.468
     - 60.783
     - 69.661
     - nV/rtHz
     - 80 or less
     - extracted whole, ``signoff run signoff/pace_bridge.toml`` (noise)
   * - Input noise at 1 kHz at 125 C
     - As above, tt devices and passives at 3.0, 3.3 and 3.6 V, and ss devices with wcs
       passives at 3.0 and 3.6 V, Typ with tt devices at 3.3 V
     - 73.306
     - 73.531
     - 77.369
     - nV/rtHz
     - 80 or less
     - extracted whole, ``signoff run signoff/pace_bridge.toml`` (noise_hot_tt,
       noise_hot_ss)
   * - Phase margin, input amplifiers
     - Lower of the common-mode and differential loops, at rest and at the worst
       output-current points
     - 59.61
     - 64.75
     - 66.22
     - deg
     - 55 or more
     - extracted leaves, with the top level's wire loads, ``signoff run
       signoff/pace_bridge.toml`` (pm_input)
   * - Phase margin, input amplifiers at the lowest supply
     - ff_hot with vdd at 3.0 V
     -
     - 59.07
     -
     - deg
     - 55 or more
     - extracted leaves, with the top level's wire loads, ``signoff run
       signoff/pace_bridge.toml`` (pm_input_ff_low)
   * - Phase margin, difference stage
     - 10 pF and 1 Mohm, at rest and at out = 0.5 V and 2.5 V
     - 66.51
     - 67.46
     - 67.46
     - deg
     - 55 or more
     - extracted leaves, with the top level's wire loads, ``signoff run
       signoff/pace_bridge.toml`` (pm_diff)
   * - Phase margin, front_end alone
     - Drawn leaf fed through the bridge halves, biased from bias_ref, each output
       loaded by the difference stage's input resistance, probes in phase and in antiphase,
       at rest and at ±10 mV at vcm 0.7 and 1.3 V
     - 65.67
     - 72.44
     - 76.50
     - deg
     - 55 or more
     - extracted leaf, ``signoff run signoff/front_end.toml`` (pm_front)
   * - Phase margin, difference stage alone
     - Drawn leaf fed through a real source impedance, biased from bias_ref, 10 pF and
       1 Mohm, at rest and at out = 0.5 V and 2.5 V
     - 66.384
     - 67.350
     - 67.350
     - deg
     - 55 or more
     - extracted leaf, ``signoff run signoff/diff_stage.toml`` (pm_diff)
   * - Start-up after the supply ramp
     - 10 us ramp with en following it, from the start of the ramp until the supply
       current is in its window and out has settled
     - 14.80
     - 14.80
     - 20.03
     - us
     - 100 or less
     - extracted whole, ``signoff run signoff/pace_bridge.toml`` (startup)
   * - Start-up after en rises
     - en rising 100 us after the supply, from the edge, same criterion
     - 9.14
     - 9.14
     - 13.97
     - us
     - 100 or less
     - extracted whole, ``signoff run signoff/pace_bridge.toml`` (startup)
   * - Start-up of bias_ref alone
     - 10 us ramp with en following it, each output into a diode-connected PMOS, until
       every output current stays within 5 % of its final value, no figure unless every
       final current lies in 0.15 to 0.45 uA
     - 10.476
     - 10.656
     - 10.897
     - us
     - 100 or less
     - extracted leaf, ``signoff run signoff/bias_ref.toml`` (start_bias)
   * - Supply current
     - vcm 1.0 V, no differential input, operating point
     - 17.33
     - 23.87
     - 34.02
     - uA
     - none
     - extracted whole, ``make lfnoise``
   * - Power
     - tt, 3.3 V, transient after start-up
     -
     - 78.759
     -
     - uW
     - 130 or less
     - extracted whole, ``signoff run signoff/pace_bridge.toml`` (power)
   * - Output swing, low
     - Whole amplifier into 10 pF and 1 Mohm, DC sweep of ±40 mV of differential input,
       vcm 0.7, 1.0 and 1.3 V, Typ at vcm 1.0 V (``vol`` of the model card)
     - 4.179
     - 8.854
     - 25.12
     - mV
     - 500 or less (output range)
     - extracted whole, nominal runs of ``make model-records``
   * - Output swing, high
     - As above (``voh`` of the model card)
     - 2.950
     - 3.255
     - 3.557
     - V
     - 2.5 or more (output range)
     - extracted whole, nominal runs of ``make model-records``
   * - Gain linearity
     - Peak error from the best straight line over ±10 mV, 1 mV steps, vcm 1.0 V,
       referred to the input
     - 0.483
     - 0.589
     - 1.282
     - uV
     - none
     - extracted whole, nominal runs of ``make model-records`` (gain)
   * - PSRR at 50 Hz
     - vdd driven by an AC source, vcm 1.0 V, no differential input, 20 log10 of the inverse of the worse bound of mean ± 3 sigma of 30 samples
     - 104.5
     - 105.2
     - 105.2
     - dB
     - none
     - extracted whole, ``make psrr``
   * - PSRR at 1 kHz
     - As above at 1 kHz
     - 104.2
     - 104.9
     - 104.9
     - dB
     - none
     - extracted whole, ``make psrr``
   * - CMRR at 60 Hz in dB
     - As the 50 Hz row, 30 samples at vcm 0.7 and 1.3 V
     - 87.53
     - 90.86
     - 91.24
     - dB
     - none
     - extracted whole, ``make cmrr60``
   * - Offset drift
     - tt process, 3.3 V, vcm 1.0 V, least-squares slope of each sample's offset at -40, 27 and 125 C, worse bound of mean ± 3 sigma of 30 samples
     -
     - 1.198
     -
     - uV/C
     - none
     - extracted whole, ``make drift``
   * - Input noise, 0.1 to 10 Hz, rms
     - ``.noise`` integrated over the band, bridge resistance noiseless
     - 2.928
     - 3.289
     - 3.796
     - uV
     - none
     - extracted whole, ``make lfnoise``
   * - Input noise, 0.1 to 10 Hz, peak-to-peak
     - 6.6 times the rms
     - 19.33
     - 21.71
     - 25.06
     - uV
     - none
     - extracted whole, ``make lfnoise``
   * - Shutdown supply current
     - en low, mean over the last second of 10 s after the supply ramp; ss_cold lies below ngspice's 1 pA current tolerance
     - < 1
     - 7.17
     - 6852
     - pA
     - none
     - extracted whole, ``make shutdown``
   * - Input bias current
     - inp and inn at the operating point, en high
     - < 0.001
     - < 0.001
     - < 0.001
     - pA
     - none
     - extracted whole, ``make inbias``
   * - Input capacitance, inp
     - inn held at the common mode, 1 kHz
     - 0.0869
     - 0.0876
     - 0.0912
     - pF
     - none
     - extracted whole, ``make inbias``
   * - Input capacitance, inn
     - inp held at the common mode, 1 kHz
     - 0.1257
     - 0.1267
     - 0.1329
     - pF
     - none
     - extracted whole, ``make inbias``
   * - Overload recovery
     - ±30 mV for 1 ms, then +5 mV, until out stays within 0.1 % of its final value above ref, worse of the two
     - 34.22
     - 39.94
     - 47.56
     - us
     - none
     - extracted whole, ``make recovery``
   * - Slew rate, rising
     - 10 % to 90 % slope of a -10 to +10 mV step
     - 0.1403
     - 0.1660
     - 0.1942
     - V/us
     - none
     - extracted whole, ``make step``
   * - Slew rate, falling
     - 10 % to 90 % slope of a +10 to -10 mV step
     - 0.1361
     - 0.1625
     - 0.1910
     - V/us
     - none
     - extracted whole, ``make step``
   * - Settling time to 0.1 %
     - ±10 mV steps, out within 2 mV of its final value, worse of the rising and falling steps
     - 27.93
     - 32.72
     - 39.16
     - us
     - none
     - extracted whole, ``make step``
   * - Area
     - Drawn box of the whole, 339.0 by 385.43 um (see `Layout`_)
     -
     - 130,661
     -
     - um2
     - none
     - drawn layout, ``signoff run signoff/pace_bridge_top.toml``
       (``pace_bridge.area_um2``)

The CMRR in dB is lowest at ff_hot, where the worse bound is largest. A 3 sigma from 30
samples scatters by about 13 %, so you should design with the 200-sample offset
(`Offset from 200 samples`_). The stretch rows of the specification are described under
`Verification and open items`_.

Behavioural model
-----------------

``model/pace_bridge.va`` is a Verilog-A model of the whole amplifier for system
simulation. It holds each input amplifier as a two-pole amplifier with its own offset,
common-mode error and nonlinearity, the gain network as its two ratios, and the
difference stage as its two dividers and a two-pole ``opamp_out`` with the output swing
of the drawn stage.

How the model is built
~~~~~~~~~~~~~~~~~~~~~~

Every parameter comes from runs of the whole amplifier at the same corner, common mode and
mismatch sample as the CMRR rows. ``scripts/model.tcl`` runs ``benches/model_blocks.sp``,
which places the flat extraction of the drawn whole exactly as the cmrr testbench does, so
sample k draws the same mismatch in both. It reads each block in place through the flat
names that the top cell labels: each input amplifier at ``inp`` (or ``inn``), its feedback
node (``v(xdut.xfront_fbp)``) and its output, and the difference stage at its inputs, its
summing nodes (``v(xdut.xdiff_np)`` and ``xdiff_nn``) and ``out``. The records are the
common mode at 50 Hz, a differential sweep over frequency, a DC sweep of ±40 mV of
differential input, whose middle point is the operating point and whose ends give the
output swing, and a DC sweep of the common mode. The gain network's ratios come from the
change across the ±10 mV part of the DC sweep, because at rest no current flows through
Rg. The script writes the parameters into ``model.card`` and then simulates the model in a
testbench that is fed and loaded as the whole amplifier's testbenches. The model's
common-mode figure therefore comes from the block parameters through the model's own
equations, and no transistor CMRR is copied into it.

Using the model
~~~~~~~~~~~~~~~

``make model`` compiles the model with OpenVAF into ``build/model/pace_bridge.osdi``.
ngspice loads it with ``pre_osdi`` in the control section, and the module is
``pace_bridge_model (vdd vss inp inn ref en out)``. An OSDI instance name must begin with
``N``. Every run folder of the model testbench holds a ``model.card`` with every
parameter as one ``.model`` line named ``pbmodel``. The nominal cards are in
``build/model_records/nominal/spec/model/CORNER_vcm_VCM/``, and the cards of the mismatch
samples are in ``build/signoff/pace_bridge/spec/model/CORNER_vcm_VCM_sample_K/``. The
defaults in the Verilog-A source are placeholders, so you should always include a card.
The model is loaded and placed like this::

    .include model.card
    Nmodel vdd 0 inp inn ref en out pbmodel

    .control
    pre_osdi build/model/pace_bridge.osdi
    op
    .endc

Choose the card of the corner and common mode closest to your operating point. The card
records its common mode in ``vcm0``, and the curvature terms carry the error across the
0.7 to 1.3 V range.

Model against transistors
~~~~~~~~~~~~~~~~~~~~~~~~~

The CMRR figures below come from ``signoff run signoff/pace_bridge.toml``, which compares
the rows ``cmrr_*`` (extracted whole) with the rows ``model_cmrr_*`` (model). Its goals
``model_cmrr_ratio_*`` hold the ratio of the two worse bounds between 0.70795 and
1.41254, within 3 dB. Each cell gives the two bounds of the mean ± 3 sigma of 30 samples,
transistors first, in uV/V.

=========  ===========================================  ===========================================  =================  =======
Corner     vcm 0.7 V, transistors / model               vcm 1.3 V, transistors / model               Worse bound        Ratio
=========  ===========================================  ===========================================  =================  =======
tt         -20.930 to 28.275 / -20.926 to 28.268        -22.918 to 24.173 / -22.916 to 24.170        28.275 / 28.268    0.99974
ss_cold    -23.040 to 26.634 / -23.036 to 26.630        -24.217 to 24.846 / -24.215 to 24.844        26.634 / 26.630    0.99984
ff_hot     -21.823 to 41.948 / -21.812 to 41.923        -21.554 to 25.040 / -21.549 to 25.032        41.948 / 41.923    0.99941
=========  ===========================================  ===========================================  =================  =======

The model's gain, bandwidth and offset come from ``make model-records`` (gain and
bandwidth from its nominal runs, the worse of vcm 0.7 and 1.3 V, and the offset from its
30 tt samples at vcm 1.0 V), with the parameters taken from the extracted whole. Its log
does not print the transistors' figures at these common modes, so they are the rows
``gain``, ``bandwidth`` and ``offset`` of ``signoff run signoff/pace_bridge.toml`` on the
extracted whole (`Electrical characteristics`_). Each cell gives the transistors, then
the model.

===========================  =======  ==================  ==================  ==================
Figure                       Unit     tt                  ss_cold             ff_hot
===========================  =======  ==================  ==================  ==================
Gain                         V/V      99.8623 / 99.851    99.9079 / 99.885    99.7341 / 99.757
-3 dB bandwidth              kHz      35.611 / 35.27      29.883 / 29.93      41.755 / 40.96
Offset, worse bound          mV       -0.8905 / -0.892
===========================  =======  ==================  ==================  ==================

The model's gain is within 0.03 % of the transistors' and its bandwidth within 2 % at
every corner, and its offset is within 0.2 %.

Limits of the model
~~~~~~~~~~~~~~~~~~~

* The model has no noise sources. Use the noise figures above.
* ``en`` sets only the supply current. The signal path is modelled with ``en`` high, so
  the model still drives ``out`` when ``en`` is low.
* The nonlinearity comes from the DC sweep of the whole amplifier, read at each block,
  and its peak error is within 2 % of the transistors' (0.592 against 0.589 uV at tt in
  ``make model-records``, `Gain linearity`_).
* The quadrature terms of the common-mode errors and dividers are measured at 50 Hz and
  grow linearly with frequency. In ``make records`` and ``make model-records`` the model's
  CMRR follows the transistors' to within 0.2 % up to 1 kHz. From about 3 to 60 kHz its
  magnitude lies between 22 % low and 3 % high, and at 100 kHz it is 11 %
  low at vcm 0.7 V and 16 % low at vcm 1.3 V (`CMRR against frequency`_).
* The output swing is a smooth limit between ``vol`` and ``voh``, and the model has no
  slew-rate limit.

Typical performance curves
--------------------------

The curves come from ``make records`` (``benches/records/records.toml``) and ``make
model-records`` (``signoff/pace_bridge.toml``, the model with the transistors' DC sweeps
beside it), both run on the flat extraction of the drawn whole, with their data files in
``build/records/data``. ``make plots`` draws the pictures from these files, and ``make
psrr`` and ``make recovery`` draw the PSRR and recovery pictures.

Frequency response
~~~~~~~~~~~~~~~~~~

.. image:: plots/bode.png
   :alt: Differential gain and phase against frequency at three corners

Differential gain at vcm 1.0 V, nominal, ``make records``, extracted whole.

========  ==========  ==============
Corner    Gain (V/V)  -3 dB (kHz)
========  ==========  ==============
tt        99.88       35.85
ss_cold   99.93       30.15
ff_hot    99.76       41.99
========  ==========  ==============

CMRR against frequency
~~~~~~~~~~~~~~~~~~~~~~

.. image:: plots/cmrr_frequency.png
   :alt: Magnitude of the worse CMRR bound against frequency, transistors and model

Worse of mean ± 3 sigma at tt, 30 samples, ``make records`` (extracted whole) and ``make
model-records`` (model).

==========  ======================  ======================
Frequency   vcm 0.7 V (uV/V)        vcm 1.3 V (uV/V)
            transistors / model     transistors / model
==========  ======================  ======================
1 Hz        27.45 / 27.44           23.17 / 23.16
10 Hz       27.48 / 27.47           23.21 / 23.21
50 Hz       28.27 / 28.27           24.17 / 24.17
100 Hz      30.64 / 30.64           26.82 / 26.82
1 kHz       138.2 / 138.4           133.5 / 133.7
10 kHz      -1339 / 1117            -1356 / 1118
100 kHz     -1.349e+04 / 1.197e+04  -1.454e+04 / 1.220e+04
==========  ======================  ======================

Above about 1 kHz the common-mode gain is almost purely imaginary, so the sign of the
worse bound changes from run to run and only its magnitude can be compared. The model's
50 Hz point is read at 50.12 Hz, the nearest point of its sweep.

CMRR against common mode
~~~~~~~~~~~~~~~~~~~~~~~~

.. image:: plots/cmrr_vcm.png
   :alt: Mean and 3 sigma band of the 50 Hz CMRR against the input common mode

CMRR at 50 Hz at tt, 30 samples, ``make records``, extracted whole.

=========  ===========  ============  ==================
vcm (V)    Mean (uV/V)  Sigma (uV/V)  Worse bound (uV/V)
=========  ===========  ============  ==================
0.7        3.672        8.201         28.27
0.8        2.493        8.051         26.65
0.9        1.883        7.935         25.69
1.0        1.370        7.897         25.06
1.1        1.049        7.870         24.66
1.2        0.8091       7.856         24.38
1.3        0.6275       7.849         24.17
=========  ===========  ============  ==================

Common-mode error in time
~~~~~~~~~~~~~~~~~~~~~~~~~

.. image:: plots/common_mode.png
   :alt: Output error referred to the input during a 50 Hz common-mode sweep, model

Falling half of a 0.7 to 1.3 V sine at 50 Hz, output change from rest divided by 100,
``make model-records``, model (30 tt samples, cards at vcm 1.0 V from the extracted
whole).

=========  ===========  =============
vcm (V)    Mean (uV)    3 sigma (uV)
=========  ===========  =============
0.70       -0.573       6.86
0.85       -0.319       3.95
1.00       -0.087       1.91
1.15       0.085        3.71
1.30       0.235        6.82
=========  ===========  =============

The output is read against its value at rest with the common mode at 1.0 V, so the
spread grows with the distance from 1.0 V.

Gain linearity
~~~~~~~~~~~~~~

.. image:: plots/linearity.png
   :alt: Error from the best straight line against differential input, model and transistors

Error from the best straight line at vcm 1.0 V, ``make model-records``, model in 0.05 mV
steps and transistors (extracted whole) in 1 mV steps.

========  ==============  ==================  ==============  ==================
Corner    Model gain      Model peak (uV)     Transistor      Transistor
          (V/V)                               gain (V/V)      peak (uV)
========  ==============  ==================  ==============  ==================
tt        99.865          0.592               99.883          0.589
ss_cold   99.896          0.489               99.923          0.483
ff_hot    99.762          1.304               99.759          1.282
========  ==============  ==================  ==============  ==================

The model has the transistors' shape and size, because each amplifier's nonlinearity is
now read in place, with its real load.

Input noise
~~~~~~~~~~~

.. image:: plots/noise.png
   :alt: Input noise density against frequency at three corners

Input noise density, nominal, bridge resistance noiseless, ``make records``, extracted
whole.

==========  ==========  ==========  ==========
Frequency   tt          ss_cold     ff_hot
(Hz)        (nV/rtHz)   (nV/rtHz)   (nV/rtHz)
==========  ==========  ==========  ==========
1           1519        1352        1754
10          422.2       375.1       487.7
100         127.6       113.4       147.3
1000        60.78       54.47       69.66
10000       51.94       46.80       59.26
100000      58.34       55.28       64.60
==========  ==========  ==========  ==========

The 1 kHz figures meet the 80 nV/rtHz limit and miss the 50 nV/rtHz stretch target at
every corner.

Input noise at 1 kHz by device group, referred to the input, from ``make noise-groups``
(``signoff sim signoff/pace_bridge.toml noise --schematic``). It is a schematic run,
because the extraction renumbers the devices that the groups are matched by. The
schematic carries no load for the wires between the leaves, and at 1 kHz tens of
femtofarads change nothing. The groups add in power to the total. The last two columns
come from the same run's points of the rows ``noise_hot_tt`` and ``noise_hot_ss``.

=========================  =========  =========  =========  ============  ============
Group (nV/rtHz)            tt         ss_cold    ff_hot     tt devices,   ss devices,
                                                            125 C, 3.0 V  125 C, 3.0 V
=========================  =========  =========  =========  ============  ============
Input pairs                47.90      43.18      54.97      58.02         60.77
Input mirrors              31.21      27.31      36.14      38.51         40.63
Gain network               17.27      15.89      19.06      20.09         21.07
Difference resistors       8.52       7.83       9.41       9.91          10.40
Difference amplifier       7.75       6.83       8.99       9.51          9.98
Input second stages        0.40       0.41       0.41       0.52          0.65
Input amplifiers, other    0.43       0.29       0.76       0.77          0.79
Bias reference             0.14       0.14       0.21       0.23          0.28
Input tails                0.11       0.08       0.18       0.18          0.18
Total                      60.83      54.51      69.72      73.78         77.43
Supply current (uA)        23.86      17.32      34.01      29.73         26.86
=========================  =========  =========  =========  ============  ============

Start-up
~~~~~~~~

.. image:: plots/startup.png
   :alt: Output and supply current after a 10 us supply ramp at three corners

Output and supply current from the start of a 10 us supply ramp with ``en`` following
it, ``make records``, extracted whole.

========  ================  ==========  ==================
Corner    Start-up (us)     out (V)     Supply current (uA)
========  ================  ==========  ==================
tt        14.80             1.5         23.87
ss_cold   20.03             1.5         17.33
ff_hot    17.21             1.5         34.02
========  ================  ==========  ==================

The start-up row gives the same 14.80, 20.03 and 17.21 us on the same netlist
(`Electrical characteristics`_).

Power-supply rejection against frequency
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. image:: plots/psrr.png
   :alt: PSRR of the worse bound against frequency at three corners, with the tt band

PSRR of the worse bound against frequency, 30 samples at each corner, ``make psrr``,
extracted whole. The band at tt runs from the worse bound to the better one, and it
reaches the top of the plot wherever mean ± 3 sigma holds zero, which is up to about
6 kHz.

==========  ==========  ==========  ==========
Frequency   tt (dB)     ss_cold     ff_hot
                        (dB)        (dB)
==========  ==========  ==========  ==========
1 Hz        105.2       104.9       104.5
10 Hz       105.2       104.9       104.5
100 Hz      105.2       104.9       104.5
1 kHz       104.9       104.4       104.2
10 kHz      97.1        93.8        99.1
100 kHz     55.1        50.0        59.5
1 MHz       6.9         2.8         9.5
==========  ==========  ==========  ==========

Above about 3 kHz the mean supply gain grows (-9.1 uV/V at 10 kHz at tt). Above the
amplifier's bandwidth the rejection falls by 40 to 50 dB per decade, because the
differential gain that the figure is divided by falls too.

Recovery from overload
~~~~~~~~~~~~~~~~~~~~~~

.. image:: plots/recovery.png
   :alt: Output and its error after +30 mV and -30 mV overloads return to +5 mV at tt

Output after +30 mV and -30 mV overloads return to +5 mV at tt, nominal, ``make recovery``,
extracted whole.

Supply current by block
-----------------------

The table gives the supply current of each block from
``signoff sim benches/blocks/blocks.toml currents --corner CORNER`` (schematic, vcm
1.0 V, no differential input). Each block draws through its own meter, so each
amplifier's current includes the reference current it mirrors. The ``ref`` column is the
current that the 1.5 V reference source supplies, which is not part of the total. All
figures are in uA.

=========  ========  ==========  ==========  ==========  =======  =====
Corner     bias_ref  opamp_in A  opamp_in B  diff_stage  Total    ref
=========  ========  ==========  ==========  ==========  =======  =====
tt         1.19      6.71        6.71        9.25        23.86    0.23
ss_cold    0.85      4.87        4.87        6.73        17.32    0.21
ff_hot     1.71      9.57        9.57        13.16       34.01    0.25
=========  ========  ==========  ==========  ==========  =======  =====

The current follows the reference, so it is highest at ff_hot and lowest at ss_cold.

Layout
------

.. image:: pace_bridge_layout.png
   :alt: Layout of pace_bridge

pace_bridge is one drawn block, built by ``make layout`` from its Magic script
``layout/pace_bridge.tcl`` into ``build/gds/pace_bridge.gds`` with its abstract
``build/lef/pace_bridge.lef``. The top level places ``front_end`` across the top,
``diff_stage`` below it and ``bias_ref``, turned, beside it, and wires them. A supply ring
runs round the block, vss on TopMetal1 and vdd on TopMetal2 above it. ``outp`` and
``outn`` run from ``front_end`` to ``diff_stage`` as a pair of equal length on the same
layers. The top cell labels the flat names ``xfront_fbp``, ``xfront_fbn``,
``xfront_xa_x``, ``xfront_xb_x``, ``xdiff_np``, ``xdiff_nn``, ``outp``, ``outn``,
``ib_a``, ``ib_b`` and ``ib_d``, so that you can probe them in the extracted netlist.

The pins are placed as in the LEF. Positions are the pin's centre from the block's
lower left corner.

=========  ==========  ============  ==================
Pin        Layer       Side          Position (um)
=========  ==========  ============  ==================
vdd        TopMetal2   top (ring)    full width
vss        TopMetal1   top (ring)    full width
inp        Metal5      left          y = 252.5
inn        Metal5      right         y = 252.5
ref        Metal4      bottom        x = 162.0
en         Metal3      bottom        x = 322.9
out        Metal5      bottom        x = 228.2
=========  ==========  ============  ==================

The areas are the drawn boxes, ``NAME.area_um2`` of ``signoff run signoff/NAME.toml``,
and the whole's is that of ``signoff run signoff/pace_bridge_top.toml``.

=====================  ===============  ==========  ======
Block                  Box (um)         Area (um2)  Aspect
=====================  ===============  ==========  ======
pace_bridge (whole)    339.0 by 385.43  130,661     1.14
bias_ref               131.5 by 52.5    6,902       2.5
front_end              323.4 by 191.2   61,841      1.7
diff_stage             268.2 by 170.4   45,698      1.6
=====================  ===============  ==========  ======

The leaves take 114,441 um2, and the ring and the wiring between the leaves take the
other 16,220 um2.

.. image:: bias_ref_layout.png
   :alt: Layout of bias_ref

.. image:: front_end_layout.png
   :alt: Layout of front_end

.. image:: diff_stage_layout.png
   :alt: Layout of diff_stage

The leaves, from the top: ``bias_ref``, ``front_end`` and ``diff_stage``, pictured by
``make layout-png``. In ``front_end`` one ``opamp_in`` is drawn once and placed twice,
mirrored about the block's axis, with the gain network's 22 strips (20 units and a dummy
at each end, Rg in the centre) between the two amplifiers. In ``diff_stage`` every
200 kohm unit is ten straight segments of 76.94 um in series, placed in two bands of a
common-centroid array beside ``opamp_out``, with dummies on every side.

The whole and each leaf give no DRC violation in the kit's KLayout deck and match in
netgen in ``signoff run signoff/NAME.toml``, and the whole's LEF passes signoff's LEF
check in ``signoff run signoff/pace_bridge_top.toml``. That run also holds the locked row
``function_top`` on the flat extraction of the whole: 99.899, 99.932 and 99.784 V/V at
tt, ss_cold and ff_hot.

Regulated-cascode tail
----------------------

The tail of each input amplifier is a cascode (XM5C on XM5) whose gate is driven by a
booster. The booster senses the tail node ``x`` through a PMOS level shift, so XM5 keeps
about 0.3 V across it at a common mode of up to 1.3 V, and the cascode's output
impedance is multiplied by the booster's gain.

The block testbench ``benches/blocks/opamp_in_tail.sp`` (schematic) compares this tail
with a plain cascode. It holds one ``opamp_in`` at gain 10 (Rf 90 kohm, half of Rg
10 kohm to the drive, 2.2 Mohm to 1.5 V) and measures it twice in one run, first with its
booster and then with the cascode gate held by a source at the booster's own gate
voltage. The plain tail thus has the same current, the same XM5 voltage and the same
mismatch draw. The figures come from these commands::

    signoff sim benches/blocks/blocks.toml opamp_in_tail --corner tt,ss_cold,ff_hot \
        --at vcm=0.7,1.3 -j 2 --out build/technique/typical
    signoff sim benches/blocks/blocks.toml opamp_in_tail --corner tt,ss_cold,ff_hot \
        --samples 30 --at vcm=0.7,1.3 -j 2 --out build/technique/samples
    tclsh scripts/tail.tcl report build/technique/typical build/technique/samples 30

The tail impedance Rtail is ``abs(v(cs)) / (gds(XM5) abs(v(x)))``, which leaves out the
level shift's current and the capacitance at ``cs``.

=========  =====  ==============  ===============  =================  ====================
Corner     vcm    Idd (uA)        XM5 Vsd (V)      v(x)/v(cm) (uV/V)  Rtail (Gohm)
           (V)    both tails      both tails       regulated / plain  regulated / plain
=========  =====  ==============  ===============  =================  ====================
tt         0.7    6.7119          0.2791           2.23 / 719         8344 / 25.9
tt         1.3    6.7092          0.2791           2.43 / 829         7654 / 22.5
ss_cold    0.7    4.8718          0.2168           2.15 / 690         9311 / 29.0
ss_cold    1.3    4.8696          0.2168           2.43 / 854         8227 / 23.4
ff_hot     0.7    9.5688          0.3801           2.63 / 781         6749 / 22.7
ff_hot     1.3    9.5650          0.3801           2.85 / 873         6246 / 20.4
=========  =====  ==============  ===============  =================  ====================

The booster raises the tail impedance 297 to 351 times. The amplifier's own error at
50 Hz in its closed loop, (v(inp) - v(inn)) / v(cm) signed by its real part, does not
change with it.

=========  =====  ============  =========  ============  ===============================
Corner     vcm    Typical       Mean       3 sigma       Plain minus regulated, mean
           (V)    (uV/V)        (uV/V)     (uV/V)        (uV/V)
=========  =====  ============  =========  ============  ===============================
tt         0.7    -115.8        -116.0     1.86          -0.00083
tt         1.3    -91.3         -91.2      7.48          -0.00014
ss_cold    0.7    -110.6        -110.5     9.63          -0.00019
ss_cold    1.3    -105.5        -105.4     11.5          0.000010
ff_hot     0.7    -247.6        -248.4     22.3          -0.0028
ff_hot     1.3    -86.3         -86.2      3.27          -0.00099
=========  =====  ============  =========  ============  ===============================

The error is set by the amplifier's finite loop gain, which is the same with either
tail. Even the plain tail's 20 Gohm or more keeps the tail's share of that error far
below the loop gain's, so the tail is not what limits the amplifier. The error is also common to both input amplifiers, and the first
stage passes the common mode with a gain of exactly 1, so it cancels there and only the
difference between A and B reaches the output. The CMRR of pace_bridge is set mainly by
the resistor matching of the difference stage. In ``doc/error_budget.rst`` the resistor
ratios give 29.51 uV/V of the 30.8 uV/V root sum of squares at vcm 0.7 V (3 sigma at tt,
``make budget``, a schematic run without the loads of the wires between the leaves,
which change nothing at 50 Hz). The booster makes the tail current nearly independent of
the common mode, but in these runs it leaves the amplifier's own 50 Hz error unchanged
to within 0.003 uV/V in the typical runs and the sample means, and to within
0.006 uV/V in any single sample.

Supply rejection, mains rejection and offset drift in detail
------------------------------------------------------------

The rows of `Electrical characteristics`_ on supply and mains rejection, drift and the
200-sample offset come from make targets outside ``make test``, each of which prints its
table below. Every testbench places the flat extraction of the drawn whole as one instance
(*extracted whole*), fed through the bridge model (1.75 kohm in series with each input,
on a common mode of 1.0 V unless a line gives another), with ``ref`` driven from 1.5 V
through 10 ohm and ``out`` loaded with 10 pF and 1 Mohm. The mismatch samples use
signoff's fixed seeds, so sample k is the same draw as in the rows of the specification.
A testbench gives no figure when the supply current at its operating point lies outside
the working window of its corner. The data files are written to ``build/records/data``.

Power-supply rejection
~~~~~~~~~~~~~~~~~~~~~~

``make psrr`` drives ``vdd`` with an AC source in ``benches/records/psrr.sp`` and
``scripts/psrr.tcl`` divides the output's response by the differential gain of the same
run at the same frequency, signed as the CMRR rows are (1e6 sign(Re(Avdd/Adm))
abs(Avdd/Adm) in uV/V). PSRR is 20 log10 of the inverse of the worse bound. The
conditions are vcm 1.0 V, no differential input, ``en`` at the DC supply of the corner
and 30 samples at each corner.

=========  =========  ===========  ==============  ==================  =========
Corner     Frequency  Mean (uV/V)  3 sigma (uV/V)  Worse bound (uV/V)  PSRR (dB)
=========  =========  ===========  ==============  ==================  =========
tt         50 Hz      0.263        5.217           5.480               105.2
tt         1 kHz      0.167        5.502           5.669               104.9
ss_cold    50 Hz      0.409        5.304           5.714               104.9
ss_cold    1 kHz      0.309        5.749           6.057               104.4
ff_hot     50 Hz      0.031        5.930           5.961               104.5
ff_hot     1 kHz      -0.008       6.153           -6.161              104.2
=========  =========  ===========  ==============  ==================  =========

The mean stays within 0.41 uV/V of zero up to 1 kHz at every corner, so the supply gain
there is set by mismatch and its sign changes from sample to sample.

CMRR at 50 and 60 Hz
~~~~~~~~~~~~~~~~~~~~

``make cmrr60`` runs AC at 50, 55 and 60 Hz in ``benches/records/cmrr60.sp``, first with
the differential drive and then with the common-mode drive, and ``scripts/cmrr60.tcl``
takes the figure of the cmrr rows at 50 and 60 Hz with the computation of
``scripts/cmrr.tcl``. The conditions are 30 samples at vcm 0.7 and 1.3 V at every
corner, with no differential input at rest.

=========  =========  =====================  =====================  ==================
Corner     Frequency  vcm 0.7 V (uV/V)       vcm 1.3 V (uV/V)       Worse bound
                      mean, 3 sigma          mean, 3 sigma
=========  =========  =====================  =====================  ==================
tt         50 Hz      3.672, 24.60           0.628, 23.55           28.27 uV/V, 90.97 dB
tt         60 Hz      3.697, 24.94           0.664, 23.92           28.63 uV/V, 90.86 dB
ss_cold    50 Hz      1.797, 24.84           0.315, 24.53           26.63 uV/V, 91.49 dB
ss_cold    60 Hz      1.807, 25.61           0.370, 25.31           27.42 uV/V, 91.24 dB
ff_hot     50 Hz      10.06, 31.89           1.743, 23.30           41.95 uV/V, 87.55 dB
ff_hot     60 Hz      10.09, 31.93           1.736, 23.46           42.02 uV/V, 87.53 dB
=========  =========  =====================  =====================  ==================

The worse bound is at vcm 0.7 V at every corner and frequency. The 50 Hz figures equal
those of the cmrr rows in `Electrical characteristics`_ (28.275, 26.634 and 41.948 uV/V),
because the samples are the same draws on the same netlist. At 60 Hz the CMRR is 0.02 to
0.25 dB lower.

Offset drift
~~~~~~~~~~~~

``make drift`` runs the offset row's own testbench (``benches/offset.sp``) on each of 30
samples at -40, 27 and 125 C, and ``scripts/drift.tcl`` fits a least-squares line to each
sample's three offsets. The conditions are the tt process, 3.3 V, typical passives, vcm
1.0 V and no differential input, so ss_cold and ff_hot give no figure. Each temperature
has its own working window, the typical current within 15 %: 17.3 to 23.4 uA at -40 C,
21.1 to 28.6 uA at 27 C and 26.6 to 36.0 uA at 125 C.

=======================  ========  ========  ========  ============
Figure                   Mean      Sigma     3 sigma   Worse bound
=======================  ========  ========  ========  ============
Offset at -40 C (mV)     -0.0132   0.2992    0.8975    -0.9107
Offset at 27 C (mV)      -0.0073   0.2944    0.8832    -0.8905
Offset at 125 C (mV)     0.0030    0.2833    0.8499    0.8529
Drift (uV/C)             0.0990    0.3665    1.099     1.198
=======================  ========  ========  ========  ============

The 27 C offsets are those of the offset row (worse bound -0.891 mV). Each sample's drift
is small beside its offset, so the offset's spread changes by less than 6 % from -40 to
125 C.

Offset from 200 samples
~~~~~~~~~~~~~~~~~~~~~~~

``make offset200`` runs ``signoff sim signoff/pace_bridge.toml offset --corner tt
--samples 200``, and ``scripts/offset200.tcl`` gives the statistics of samples 1 to 30,
which are the offset row's samples, beside those of all 200. The conditions are those of
the offset row (tt, 3.3 V, vcm 1.0 V).

=========  ==========  ==========  ============  ================  ==================
Samples    Mean (mV)   Sigma (mV)  3 sigma (mV)  Bounds (mV)       Worse bound (mV)
=========  ==========  ==========  ============  ================  ==================
1 to 30    -0.0073     0.2944      0.8832        -0.891 to 0.876   -0.891
1 to 200   0.0025      0.3630      1.089         -1.086 to 1.091   1.091
=========  ==========  ==========  ============  ================  ==================

The 200 samples give a sigma 23 % above that of the first 30, so the 30-sample row
understates the spread, and 1.091 mV is the better estimate of the offset before trim.

Noise, leakage and transient response in detail
-----------------------------------------------

The rows on noise, leakage and transient response answer the questions that you meet when you place pace_bridge behind a
bridge: how much it wanders at low frequency, what it draws when it is disabled, what it
takes from the bridge, and how fast it comes back from a step or an overload. Each is the
record of a make target, which runs its testbench in ``benches/records/`` at tt, ss_cold
and ff_hot with ``signoff sim ... --corner tt,ss_cold,ff_hot --out
build/records/NAME`` and prints the table. The testbenches are fed and loaded as in the
section above, with no mismatch drawn and PWL inputs with 100 ns edges. A testbench that
runs the amplifier first checks the supply current against the working window of its
corner.

Low-frequency noise
~~~~~~~~~~~~~~~~~~~

``make lfnoise`` runs a ``.noise`` analysis from 0.1 to 10 Hz at 20 points a decade in
``benches/records/lfnoise.sp``, with the bridge resistors, the reference resistor and the
load noiseless as in the noise row, and ``scripts/lfnoise.tcl`` integrates the square of
the input-referred density over the band. The script takes each interval between two
points as a power law, which is exact for a flat and for a 1/f density, and fails unless
its integral agrees with ngspice's own within 2 %. The peak-to-peak figure is 6.6 times
the rms, the usual crest factor for Gaussian noise (0.1 % of the time outside). The
figures come from ``.noise``, not from a transient noise run.

=========  ==========  ===============  ================  ===================
Corner     rms (uV)    Peak-to-peak     Density at 1 Hz   Supply current (uA)
                       (uV)             (nV/rtHz)
=========  ==========  ===============  ================  ===================
tt         3.289       21.71            1519              23.87
ss_cold    2.928       19.33            1352              17.33
ff_hot     3.796       25.06            1754              34.02
=========  ==========  ===============  ================  ===================

Flicker noise sets the band. Referred to the output, 22 uV peak-to-peak at tt becomes
2.2 mV, which you should compare with the step of your converter.

Shutdown current
~~~~~~~~~~~~~~~~

``make shutdown`` ramps the supply from zero in 10 us with ``en`` held low and runs the
transient for 10 s in ``benches/records/shutdown.sp``, and ``scripts/leakage.tcl`` gives
the mean supply current over the last second. The script calls the figure settled when
the mean over 4 to 5 s is within 5 % of it, and a bound when the current is still
falling or lies below ngspice's current tolerance (``abstol``, 1 pA). It fails when a
current above that tolerance still rises. The testbench runs in ``benches/records/leakage.toml``,
whose options leave out ``rshunt``, because ``rshunt=1e12`` alone puts about 3 pA on
every node near ``vdd``.

At ss_cold the current wanders between 0.3 and 0.5 pA, below ``abstol``, where ngspice
does not resolve it.

=========  ============  =========  ===================  ==========
Corner     Supply (pA)   State      Current from ref     out (mV)
                                    (uA)
=========  ============  =========  ===================  ==========
tt         7.17          falling    0.2791               263.0
ss_cold    0.441         bound      0.2512               251.2
ff_hot     6852          settled    0.2895               289.3
=========  ============  =========  ===================  ==========

At ss_cold the current is below ``abstol``, so it is given as less than 1 pA. Note that
``ref`` keeps supplying about 0.28 uA while ``en`` is low, nearly all of which flows
through the resistor networks into the 1 Mohm load, so ``out`` rests near 0.26 V. If you
disable pace_bridge to save power, disconnect or disable the source of ``ref`` as well.

The run starts from the supply ramp's zero and never from an operating point, because
without ``rshunt`` the operating point at full supply with ``en`` low did not converge
in trial runs. The floating nodes settle slowly, so the run must be long. At tt the mean
over the last second (7.17 pA) still lies more than 5 % below the mean over 4 to 5 s, so
the tt figure is an upper bound.

Input bias current and capacitance
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make inbias`` measures the current into ``inp`` and ``inn`` through a 0 V source in
each lead at the operating point with ``en`` high, in ``benches/records/inbias.sp`` under
``benches/records/leakage.toml`` (no ``rshunt``, which alone would put 1 pA on each
input). An AC run then drives one input at a time through its bridge half with the
other half held at the common mode, and the capacitance of the driven pin is the
imaginary part of its admittance divided by 2πf at 1 kHz. ``scripts/leakage.tcl`` fails
if the operating point needed the transient fallback.

=========  ============  ============  ==============  ==============
Corner     Into inp      Into inn      Capacitance     Capacitance
           (fA)          (fA)          of inp (pF)     of inn (pF)
=========  ============  ============  ==============  ==============
tt         -0.042        -0.042        0.0876          0.1267
ss_cold    -0.042        -0.042        0.0869          0.1257
ff_hot     -0.042        -0.042        0.0912          0.1329
=========  ============  ============  ==============  ==============

The inputs reach only the gates of the input pairs, and the kit's sg13_hv models carry
no gate current (their IGINV and IGOV parameters are zero). The simulated bias current
is therefore zero to the solver's resolution, and the same -0.042 fA at every corner is
rounding. The current that your bridge sees in silicon is set by whatever else you
connect to the pins, such as pad protection, which is outside pace_bridge. The
capacitance of ``inn`` is higher than that of ``inp`` on the schematic too (0.084 and
0.126 pF at tt from ``signoff sim benches/records/leakage.toml inbias --corner
tt,ss_cold,ff_hot --schematic``), so the difference comes from the circuit, not from the
drawing. The drawn whole adds about 4 fF to ``inp``.

Overload recovery
~~~~~~~~~~~~~~~~~

``make recovery`` steps the differential input of ``benches/records/recovery.sp`` from
+5 mV to +30 mV (three times full scale) for 1 ms and back to +5 mV, then 1 ms later to
-30 mV for 1 ms and back, and ``scripts/settling.tcl`` measures each recovery from the
start of the edge back to +5 mV until ``out`` stays within 0.1 % of its final value
above ``ref`` (0.5 V, so a band of 0.5 mV). The final value is the mean over the last
100 us before the next edge, and the script fails if ``out`` still leaves the band there.
The picture shows the tt recovery.

=========  ================  ================  ===========  ===================
Corner     From +30 mV (us)  From -30 mV (us)  Worse (us)   Supply current (uA)
=========  ================  ================  ===========  ===================
tt         37.65             39.94             39.94        23.86
ss_cold    44.46             47.56             47.56        17.32
ff_hot     32.50             34.22             34.22        34.01
=========  ================  ================  ===========  ===================

During the overload ``out`` sits at 3.25 V or at 9 mV at tt. It leaves the rail 6 to
7 us after the edge and then settles.

Step response
~~~~~~~~~~~~~

``make step`` steps the differential input of ``benches/records/step.sp`` from -10 mV to
+10 mV and back 500 us later, so ``out`` moves between 0.5 and 2.5 V, and
``scripts/settling.tcl`` gives the slew rate as the slope between 10 % and 90 % of the
step, the largest slope of any time step, and the settling time from the start of the
input edge until ``out`` stays within 0.1 % of the 2 V step (2 mV) of its final value.

=========  ==============  ==============  ===========  ==============  ==============  ===========
Corner     Rising slope    Rising largest  Rising       Falling slope   Falling         Falling
           10 to 90 %      slope (V/us)    settling     10 to 90 %      largest slope   settling
           (V/us)                          (us)         (V/us)          (V/us)          (us)
=========  ==============  ==============  ===========  ==============  ==============  ===========
tt         0.1660          0.2597          30.98        0.1625          0.2774          32.72
ss_cold    0.1403          0.2047          36.52        0.1361          0.2245          39.16
ff_hot     0.1942          0.3196          26.76        0.1910          0.3343          27.93
=========  ==============  ==============  ===========  ==============  ==============  ===========

The rising step follows the small-signal bandwidth closely. A single pole at the -3 dB
bandwidth of the gain row (35.61 kHz at tt) gives a 10 % to 90 % slope of 0.163 V/us and
settles to 0.1 % in 30.9 us, against 0.1660 V/us and 30.98 us measured, so the step is
set by the bandwidth and not by slewing. The falling step is slightly slower at every
corner.

Verification and open items
---------------------------

``make test`` builds the model, runs the tcltest cases of the measurement scripts
(``tclsh tests/all.tcl``), draws the three leaves and the top level, runs ``signoff run``
on each configuration in ``signoff/`` and the block testbenches (``make blocks`` at tt)
side by side, and prints ``signoff/pending``. CI runs ``.ci/run``, which installs the
Debian packages it uses, checks that ngspice, OpenVAF, Magic, netgen, xschem, signoff and
the KLayout Python module are present, calls ``make test`` and prints its wall time. ``make records``, ``make model-records``, ``make
budget``, ``make montecarlo`` and ``make noise-groups`` are long runs outside ``make
test``.

Only a run whose last line is ``SIGNOFF PASS`` is signed off. ``SIGNOFF OPEN`` means that
every failing item is on the pending list.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Run
     - Verdict
   * - ``signoff run signoff/pace_bridge.toml``
     - ``SIGNOFF PASS``. 22 of 22 spec items, 6 of 6 goals and 3 of 3 planted faults pass.
   * - ``signoff run signoff/pace_bridge_top.toml``
     - ``SIGNOFF PASS``. DRC, LVS, extraction, the LEF check and ``function_top`` pass.
   * - ``signoff run signoff/bias_ref.toml``
     - ``SIGNOFF PASS``. DRC, LVS, extraction, ``start_bias`` and the planted fault pass.
   * - ``signoff run signoff/front_end.toml``
     - ``SIGNOFF PASS``. DRC, LVS, extraction and ``pm_front`` pass.
   * - ``signoff run signoff/diff_stage.toml``
     - ``SIGNOFF PASS``. DRC, LVS, extraction and ``pm_diff`` pass.

Each leaf's own row, on its extraction and on its schematic
(``signoff sim signoff/NAME.toml BENCH --schematic``):

=============  ==========  ====  ================  ================  ================
Leaf           Row         Unit  tt                ss_cold           ff_hot
=============  ==========  ====  ================  ================  ================
bias_ref       start_bias  us    10.66 / 10.31     10.90 / 10.53     10.48 / 10.09
front_end      pm_front    deg   72.44 / 73.76     76.50 / 77.99     65.67 / 66.76
diff_stage     pm_diff     deg   67.35 / 68.73     67.34 / 68.67     66.38 / 67.83
=============  ==========  ====  ================  ================  ================

Each cell gives the extracted figure, then the schematic one.

``pm_front`` and ``pm_diff`` are read with each block biased from the schematic of
``bias_ref``, so the second stages see the reference's current at each corner. The probes
of ``front_loop`` inject at both amplifiers at once, in phase and in antiphase, as the
whole amplifier's stability testbench does.

The planted faults show that the rows catch real defects. Each is built by ``make
layout`` in the fault run of ``signoff run signoff/pace_bridge.toml``, so the rows
simulate the extraction of the drawn whole with the slip in it.

.. list-table::
   :header-rows: 1
   :widths: 40 25 35

   * - Fault
     - Caught by
     - Result
   * - Start-up injector XMSU of ``bias_ref`` left out, in its schematic and its drawing
       (``tests/faults/no_startup.patch``)
     - ``startup`` (pace_bridge), ``start_bias`` (bias_ref)
     - No start-up figure at tt and ss_cold in both (2 of 3 runs gave no value), and
       178.1 us after en at ff_hot in pace_bridge
   * - One R4 unit of ``diff_stage`` strapped end to end, in the drawing only
       (``tests/faults/r4_unit_bypassed.patch``)
     - ``cmrr_tt``
     - -1031.556 uV/V at vcm 1.3 V, 3 sigma of 30 samples
   * - Difference stage's bias pin on ``ib_b`` instead of ``ib_d``, in the top level's
       schematic and its drawing (``tests/faults/diff_bias_on_b.patch``)
     - ``model_cmrr_tt``
     - 205.3674 uV/V at vcm 1.3 V, 3 sigma of 30 samples

The stretch rows are printed but do not gate the sign-off. ``cmrr_86db`` (50.119 uV/V,
86 dB) is met at every corner (28.28 at tt, 26.63 at ss_cold and 41.95 uV/V at ff_hot).
``noise_50nv`` (50 nV/rtHz) is missed at every corner (60.78, 54.47 and 69.66 nV/rtHz).
``signoff/pending`` lists the open items with their reasons, and for this amplifier holds
only the noise stretch row.

The project's own measurement of LU.b and the wide-line spacing rules is the command
testbench ``rules`` of ``signoff/pace_bridge.toml``, run on every drawn leaf and on the
drawn whole, TopMetal2 included.

============  ============================  ==========================
Block         LU.b, farthest N+ point (um)  Wide-line spacing errors
============  ============================  ==========================
bias_ref      5.12                          0
front_end     5.55                          0
diff_stage    3.423                         0
pace_bridge   5.55                          0
Limit         20                            0
============  ============================  ==========================
