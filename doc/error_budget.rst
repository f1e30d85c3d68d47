Error budget
============

The CMRR and offset of pace_bridge are split below among the three mechanisms that set
them: the tail impedance of the input amplifiers, the mismatch of the input pairs and
their loads, and the mismatch of the resistor ratios. Estimates use the PDK's mismatch
parameters and the device sizes of the schematic. The fixed-seed runs that vary one
device group at a time, which will check each line, are not built yet and are listed in
``signoff/pending`` (``error_budget_runs``).

Mismatch parameters
-------------------

=====================  ===================================  ====================================
Device                 Threshold or sheet resistance        Current factor or geometry
=====================  ===================================  ====================================
sg13_hv_pmos           4.5 mV / sqrt(W L / um2)             0.4 % / sqrt(W L / um2)
sg13_hv_nmos           7 mV / sqrt(W L / um2)               0.5 % / sqrt(W L / um2)
rppd                   1.5 % / sqrt(W L / um2)              10 nm / sqrt(L) on W, 10 nm / sqrt(W) on L
=====================  ===================================  ====================================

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
772 squares long (w = 1 um, l = 192 um, three bends). One unit has a sheet-resistance
sigma of 1.5 %/sqrt(772) = 0.054 % and a width sigma of 0.036 %, so 0.065 % in all. A ratio
of ten units to one unit scatters by 1.05 times that, and the difference of two ratios by
1.48 times, which is 0.096 %. At 3 sigma that is 0.29 %, or 26 uV/V at the input.

The input amplifiers add their own common-mode errors, and only the difference between
amplifier A and amplifier B reaches the output. Two effects dominate:

* The source node of each input pair follows the common mode, so the drain-source
  voltage of each pair device moves with it. A mismatch of the pair's output conductance
  then turns the common mode into a differential current. It is held down by the long
  pair devices (L = 5 um).
* The tail current changes with the common mode through the tail's finite impedance,
  and a mismatch of pair or mirror turns that change into an input error. The
  regulated-cascode tail multiplies the cascode's output impedance by the booster's
  gain, so at 50 Hz the capacitance of the pair's common source, not the cascode, sets
  the tail impedance.

opamp_out's own common-mode error is divided by G1 = 10 before it reaches the input.

==========================================  ===================  =====================
Contributor                                 Budget (3 sigma)     Estimate (3 sigma)
==========================================  ===================  =====================
Difference-stage resistor ratios            30 uV/V              26 uV/V
Input amplifiers, A against B               120 uV/V             not yet run
opamp_out common-mode error                 20 uV/V              not yet run
Root sum of squares                         126 uV/V             26 uV/V or more
==========================================  ===================  =====================

The whole amplifier, with every device group's mismatch on, gives a 3 sigma of
about 26 uV/V at tt (``signoff sim signoff/pace_bridge.toml cmrr --corner tt``, 30
samples, schematic), so the resistor ratios dominate and the amplifiers' share is
small. The group runs will show this directly.

Offset
------

The limit is 9 mV at 3 sigma, referred to the input, before trim.

==========================================  =====================================  ==============
Contributor                                 Estimate (1 sigma)                     3 sigma
==========================================  =====================================  ==============
Input pair, each amplifier                  sqrt(2) x 4.5 mV / sqrt(1000) = 0.20 mV
Mirror load, each amplifier                 sqrt(2) x 7 mV / sqrt(300) x 0.29
                                            = 0.17 mV
Both input amplifiers                       sqrt(2) x 0.26 mV = 0.37 mV            1.1 mV
Difference stage, referred to the input     about 1.6 mV x 11 / 100 = 0.18 mV      0.54 mV
Total                                                                              1.2 mV
==========================================  =====================================  ==============

The offset row gives 1.42 mV at 3 sigma at tt (``signoff run``, schematic, 30 samples),
in line with this estimate.
