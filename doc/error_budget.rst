Error budget
============

The CMRR and offset of pace_bridge are split below among the three mechanisms that set
them: the tail impedance of the input amplifiers, the mismatch of the input pairs and
their loads, and the mismatch of the resistor ratios. Estimates use the PDK's mismatch
parameters and the device sizes of the schematic. Each estimate is checked by a
fixed-seed run at tt in which only one device group keeps its mismatch (`Group runs`_).

Mismatch parameters
-------------------

=====================  ===================================  ====================================
Device                 Threshold or sheet resistance        Current factor or geometry
=====================  ===================================  ====================================
sg13_hv_pmos           4.5 mV / sqrt(W L / um2)             0.4 % / sqrt(W L / um2)
sg13_hv_nmos           7 mV / sqrt(W L / um2)               0.5 % / sqrt(W L / um2)
rppd                   1.5 % / sqrt(W L / um2)              10 nm / sqrt(L) on W, 10 nm / sqrt(W) on L
cap_cmim               1 % / sqrt(W L / um2)                on capacitance
=====================  ===================================  ====================================

Group runs
----------

``make budget`` runs the ``cmrr`` and ``offset`` testbenches at tt with their 30 fixed-seed
samples, once for each device group below. For each group, ``scripts/budget.tcl`` writes
copies of the cells into ``build/budget/GROUP/`` with ``mm_ok=0`` on every sg13_hv_pmos,
sg13_hv_nmos, rppd and cap_cmim outside the group, and a configuration that includes the
locked limits and points at the copies. It then runs ``signoff sim CONFIG cmrr offset
--corner tt -j JOBS --schematic --out build/budget/GROUP/run`` and prints one line per
group. The 3 sigma figures are read from each run's ``spec/values.csv`` as half the
distance between the row's two bounds. signoff writes no row when every sample gives the same figure. The script then
reads the samples' own figures and reports zero only if they are all equal.

======================  ================================================================
Group                   Devices that keep their mismatch
======================  ================================================================
input_pairs             opamp_in XM1, XM2
input_mirrors           opamp_in XM3A to XM3C, XM4A to XM4C, XMC3, XMC4
tails_boosters          opamp_in XM5, XM5C, XMS, XMB, XMNS, XMNB and the bias mirror
                        XMP0, XMP1, XMN0
second_stages           opamp_in XM6, XM7, XRZ, XCC
gain_network            every device of gain_net
difference_resistors    diff_stage XR1_1 to XR4J_10, every segment of R1 to R4
opamp_out               every device of opamp_out
bias_ref                every device of bias_ref
======================  ================================================================

The groups cover every device with mismatch exactly once. Every figure in the tables
below comes from the schematic, which carries no load for the wires between the leaves.
At 50 Hz tens of femtofarads change nothing.

CMRR
----

The limit is 199.5 uV/V (74 dB) on the mean plus 3 sigma of the signed common-mode gain,
referred to the input. Because a 30-sample estimate scatters, the true 3 sigma is budgeted
at 140 uV/V.

The first stage passes the common mode with a gain of exactly 1, whatever its resistors,
so the difference stage sees the whole input common mode. Its common-mode gain is
G2/(1 + G2) times the difference between the relative errors of R4/R3 and R2/R1. Referred
to the input it is divided by G1 G2, so a ratio error d gives d/110.

Each resistor of the difference stage is one or ten units of rppd, 1 um wide and about
772 squares long. One unit has a sheet-resistance sigma of 1.5 %/sqrt(772) = 0.054 % and
a width sigma of 0.036 %, so 0.065 % in all. A ratio of ten units to one unit scatters by
1.05 times that, and the difference of two ratios by 1.48 times, which is 0.096 %. At
3 sigma that is 0.29 %, or 26 uV/V at the input.

Each unit is drawn as ten straight segments of 76.94 um in series, all alike. The two
heads of a segment add about 70 ohm, 0.035 % of a unit, and every unit carries ten such
pairs, so the head resistance scales every unit alike and the ratios hold. The random
mismatch of a unit depends on its total area, not on the segment count, because the
segments' own scatter adds in series to that of one strip of the same length. Only the
length term grows with the count, and it stays under 0.005 % of a unit.

The input amplifiers add their own common-mode errors, and only the difference between
amplifier A and amplifier B reaches the output. Three effects were considered:

* The source node of each input pair follows the common mode, so the drain-source
  voltage of each pair device moves with it. A mismatch of the pair's output conductance
  then turns the common mode into a differential current. Each amplifier's loop sets its
  pair to equal currents, the pair's bulk is tied to its source, and the mirror nodes do
  not follow the common mode, so the pairs and mirrors should give less than 1 uV/V.
* The tail current changes with the common mode through the tail's finite impedance,
  and a mismatch of pair or mirror turns that change into an input error. The
  regulated-cascode tail multiplies the cascode's output impedance by the booster's
  gain, so at 50 Hz the capacitance of the pair's common source, not the cascode, sets
  the tail impedance, and this effect is small.
* Each amplifier follows the common mode with an error of 1/A. At 50 Hz the opamp_in_ac
  testbench gives a follower error of 2.0e-4 at tt and a common mode of 1.0 V, with
  A0 = 5620 and a unity-gain frequency of 0.35 MHz, which put the first pole near 62 Hz
  (schematic, ``signoff sim benches/blocks/blocks.toml opamp_in_ac --corner tt --at
  vcm=0.7,1.0,1.3 -j 2 --out build/budget/opamp_in_ac``). A difference in tail current
  between A and B changes gm1, and so 1/A, of one amplifier against the other. XMP0
  (16 um2, 1.1 mV) and XM5 (238 um2, 0.29 mV) at an assumed gm/Id of 15 /V give 1.7 % of
  tail current for each amplifier, 2.5 % between A and B, and 15 uV/V at 3 sigma. In
  bias_ref only the output devices XMNA and XMNB differ between A and B (10 um2 of NMOS,
  2.2 mV at about 8 /V), with about the same result. XM7 (162 um2, 0.35 mV) changes the
  second stage's gain by about 0.5 %, which acts on the in-phase part 1/A0 = 1.8e-4 and
  gives about 4.0 uV/V.

opamp_out's own common-mode error is of the same kind and is divided by G1 = 10 before it
reaches the input.

The measured columns are 3 sigma of 30 samples from the group runs, at each common-mode
end. All figures are in uV/V at the input.

==========================================  ========  ==========  ==========  ==========
Group                                       Budget    Estimate    vcm 0.7 V   vcm 1.3 V
==========================================  ========  ==========  ==========  ==========
Input pairs                                           under 1     0.95        0.34
Input mirrors                                         under 1     0.56        0.35
Tails and boosters                                    15          4.03        1.84
Second stages                                         4.0         2.22        0.58
Bias reference                                        15          7.63        3.15
Input amplifiers, A against B (the above)   120       22          8.98        3.72
Gain network                                          0           0.01        0.00
Difference-stage resistor ratios            30        26          29.51       29.51
opamp_out                                   20        under 1     0.24        0.08
Root sum of squares                         126       34          30.8        29.7
==========================================  ========  ==========  ==========  ==========

The resistor ratios dominate, as planned, and the amplifiers' share is well inside its
budget. The runs disagree with the estimates in these places:

* The resistor ratios measure 29.5 uV/V against an estimate of 26 uV/V. The 3 sigma of
  30 samples has a standard error of about 13 %, so the two agree.
* The tails and boosters and the bias reference measure 2.0 to 8.2 times less than
  estimated. The row's figure is the magnitude of the common-mode gain with the sign of
  its in-phase part. With all mismatch off except the gain network, that gain is 4.1 uV/V
  at 0.7 V and 1.2 uV/V at 1.3 V, and the complex records of that run (``cmrr.dat``) show
  it almost entirely in phase. A quadrature error adds to it as a root sum of squares and
  barely spreads the figure, so the estimate, which takes the whole of 1/A, is an upper
  bound for this statistic. In the records of the tails_boosters run the quadrature part
  scatters by 1.3 uV/V (1 sigma) at both ends, while the in-phase part scatters by
  1.5 uV/V at 0.7 V and 0.29 uV/V at 1.3 V. At 0.7 V the in-phase part is therefore not
  small, but even the two parts together give 6.1 uV/V at 3 sigma, well under the
  estimate. The assumed gm/Id is not checked by these runs.
* Every amplifier group gives a larger figure at 0.7 V than at 1.3 V. The in-phase part
  depends on the open-loop gain, which the opamp_in_ac run above puts at 4610 at 0.7 V
  and 6350 at 1.3 V (tt), but that ratio alone does not explain the factor of 1.6 to 3.8.
  The runs do not separate the gain from the loading of the amplifiers at the low end.
* The gain network gives no scatter, because the first stage's common-mode gain does not
  depend on its resistors.

The whole amplifier, with every group's mismatch on, gives the figures below at tt. The
30-sample figures come from ``signoff sim signoff/pace_bridge.toml cmrr --corner tt
--schematic -j 2 --out build/budget/schematic`` and ``tclsh scripts/montecarlo.tcl
build/budget/schematic 30``. The 200-sample figures come from
``make montecarlo``, which runs ``signoff sim signoff/pace_bridge.toml cmrr --corner tt --samples 200 --schematic
--out build/montecarlo`` and ``scripts/montecarlo.tcl``. Mean and sigma are taken over the
cm_uvv figure of every sample, sigma with n - 1 as signoff takes it. The worst bound is the
row's figure from ``spec/values.csv``. All are in uV/V and come from the schematic, without
the loads of the wires between the leaves, which change nothing at 50 Hz.

===========  =======  ======  ======  ========  ============
vcm          Samples  Mean    Sigma   3 sigma   Worst bound
===========  =======  ======  ======  ========  ============
0.7 V        30       1.99    8.13    24.39     26.38
0.7 V        200      5.26    9.69    29.07     34.34
1.3 V        30       -0.87   8.01    24.02     -24.89
1.3 V        200      2.14    9.29    27.86     30.00
===========  =======  ======  ======  ========  ============

The 200-sample 3 sigma is 19 % higher than the 30-sample one at 0.7 V and 16 % higher at
1.3 V, about the scatter expected of 30 samples. Both meet the 140 uV/V budget and the
stretch limit of 50.1 uV/V (86 dB) at tt. On the flat extraction of the drawn whole the
row ``cmrr_tt`` gives a worst bound of 28.275 uV/V at 0.7 V (``signoff run
signoff/pace_bridge.toml``, 30 samples).

Offset
------

The limit is 9 mV at 3 sigma, referred to the input, before trim. The measured column is
3 sigma of 30 samples from the group runs, in mV at the input.

==========================  =====================================  ========  ===========
Group                       Estimate (1 sigma)                     3 sigma   Measured
==========================  =====================================  ========  ===========
Input pairs                 sqrt(2) x 4.5 mV / sqrt(1000) = 0.20   0.85      0.771
                            mV each, sqrt(2) x 0.20 for both
Input mirrors               sqrt(2) x 7 mV / sqrt(450) x 0.29      0.57      0.895
                            = 0.135 mV each, sqrt(2) x 0.135 for
                            both
Tails and boosters          second order                           about 0   0.010
Second stages               divided by the first-stage gain        about 0   0.002
Bias reference              second order                           about 0   0.003
Gain network                no offset to scale                     0         0.000
Difference-stage resistors  0.91 x 0.096 % x 0.5 V / 100           0.013     0.015
                            = 4.4 uV
opamp_out                   pair 0.32 mV and mirror 0.30 mV,       0.15      0.171
                            0.44 mV x 11 / 100 = 0.048 mV
Root sum of squares                                                1.03      1.19
==========================  =====================================  ========  ===========

The offset testbench runs at a common mode of 1.0 V against the 1.5 V reference, so the
resistor ratios turn that 0.5 V difference into a small offset. For opamp_out, gm3/gm1 is
taken as 0.3, as in the input amplifiers. On the flat extraction of the drawn whole the
offset row gives a worse bound of -0.891 mV from 30 samples (``signoff run
signoff/pace_bridge.toml``) and 1.091 mV from 200 samples (``make offset200``). The
30-sample figure is 25 % under the root sum of squares of the group runs, about twice the
standard error of a 30-sample 3 sigma.

The runs disagree with the estimates in one place. The input mirrors measure 0.895 mV
against 0.57 mV. Their share scales with gm3/gm1, so the run points to a ratio near 0.45
at tt rather than the 0.29 assumed.

Supply current
--------------

The table gives the supply current of each block at each corner, from ``signoff sim
benches/blocks/blocks.toml currents --corner tt,ss_cold,ff_hot,ff_hot_low,ss_cold_bcs,ff_hot_wcs
-j 2 --out build/budget_currents`` (schematic, common mode 1.0 V, no differential input).
Each block draws from the supply through its own meter, so the amplifiers' currents
include the reference currents that they mirror. The ``ref`` column
is the current that the bench's 1.5 V reference source supplies, which is not part of the
total. The corners are described in Corner behaviour. All figures are in uA.

=============  ========  ==========  ==========  ==========  =======  =====
Corner         bias_ref  opamp_in A  opamp_in B  diff_stage  Total    ref
=============  ========  ==========  ==========  ==========  =======  =====
tt             1.19      6.71        6.71        9.25        23.86    0.23
ss_cold        0.85      4.87        4.87        6.73        17.32    0.21
ff_hot         1.71      9.57        9.57        13.16       34.01    0.25
ff_hot_low     1.68      9.36        9.36        12.86       33.26    0.25
ss_cold_bcs    1.06      6.02        6.02        8.32        21.42    0.26
ff_hot_wcs     1.39      7.76        7.76        10.68       27.59    0.20
=============  ========  ==========  ==========  ==========  =======  =====

At tt and 3.3 V the total of 23.86 uA is above the design target of 22 uA. That target is
given up for the noise rows at 125 C (Design failures, section Input amplifier, entry
"Noise at 125 C with typical and slow devices"). The power row keeps 78.8 uW at tt on the
extracted whole against its limit of 130 uW (``signoff run signoff/pace_bridge.toml``). The
current follows the reference, which goes as T/R, so it is highest with fast devices,
high temperature and bcs resistors, and lowest at ss_cold. The supply itself changes the
total by only 2 % between ff_hot and ff_hot_low.
