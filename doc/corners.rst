Corner behaviour
================

pace_bridge is signed off at the three corners of its locked limits. Each ties supply and
passives to the process in the direction that costs the most headroom and moves the bias
current furthest. ss_cold puts slow devices at
-40 C on the lowest supply with wcs passives, where headroom and bias current are
smallest, and ff_hot puts fast devices at 125 C on the highest supply with bcs passives,
where current and leakage are largest. The input noise is highest at neither, but at
125 C with slow devices and wcs passives, where the input pairs are hot and their bias
current is lower than at ff_hot, and the rows ``noise_hot_tt`` and ``noise_hot_ss`` of
``signoff/pace_bridge.toml`` hold it at 125 C with typical and slow devices. The
specification's ranges also allow the
crossings of those choices. Fast and hot devices can meet the lowest supply, and the
rppd and cap_cmim corners move independently of the transistors. Three crossings are
defined in ``benches/blocks/blocks.toml`` beside the locked corners. They are run by hand
on the block testbenches, outside CI.

=============  =======  ======  ============  ======================  ============
Corner         Process  Supply  Temperature   rppd, cap_cmim and HBT  Defined in
=============  =======  ======  ============  ======================  ============
tt             tt       3.3 V   27 C          typical                 limits
ss_cold        ss       3.0 V   -40 C         wcs                     limits
ff_hot         ff       3.6 V   125 C         bcs                     limits
ff_hot_low     ff       3.0 V   125 C         bcs                     blocks.toml
ss_cold_bcs    ss       3.0 V   -40 C         bcs                     blocks.toml
ff_hot_wcs     ff       3.6 V   125 C         wcs                     blocks.toml
=============  =======  ======  ============  ======================  ============

Running the crossings
---------------------

Every figure in this document comes from the schematic (transistors with junction areas,
no extracted layout), unless it names ``signoff run``. The schematics carry no loads
for their long wires, because the extraction of the drawn whole holds the capacitance of
every wire, so a schematic run leaves out the capacitance of the wires. The stability
testbench of the whole amplifier adds only the loads of the top level's wires between
the leaves, which ``make wire-loads`` measures into ``build/wire_loads/wire_loads.spice``. The block figures come from one
command for all six corners::

    signoff sim benches/blocks/blocks.toml bias_ref_dc bias_ref_start opamp_in_ac \
        opamp_in_tran diff_stage_dc diff_stage_loop \
        --corner tt,ss_cold,ff_hot,ff_hot_low,ss_cold_bcs,ff_hot_wcs -j 2 \
        --out build/corner_runs/blocks

After the second stage of the input amplifier was changed (XM6 at 10u/2u, 9.6 pF) and
two testbenches were mended (see the last section), ``bias_ref_dc``, ``opamp_in_ac`` and
``opamp_in_tran`` were run again in the same way, with ``--out
build/corner_runs/blocks2``, and the tables below give those runs.

Two more runs of the same form add the start-up after ``en`` rises (``bias_ref_start
--at mode=1``, out ``build/corner_runs/bias_ref_enable``) and the input amplifier at both
common-mode ends (``opamp_in_ac --at vcm=0.7,1.3``, out
``build/corner_runs/opamp_in_ac_vcm``). The supply current of each block at each corner is
given in ``doc/error_budget.rst``.

The amplifier block testbenches (``opamp_in_*`` and ``diff_stage_*``) feed ``ib`` from an
ideal 0.25 uA source. They show the effect of process, temperature, supply and passives on
each amplifier, but not the drift of the reference, which ``bias_ref_dc`` shows. The
testbenches of the drawn leaves that signoff runs (``front_loop`` and ``diff_loop``) take
their bias from the schematic of ``bias_ref`` instead, so their margins include that
drift.

Bias reference
--------------

=====================================  =======  =======  =======  ==========  ===========  ==========
Figure                                 tt       ss_cold  ff_hot   ff_hot_low  ss_cold_bcs  ff_hot_wcs
=====================================  =======  =======  =======  ==========  ===========  ==========
ib_a (uA)                              0.250    0.182    0.354    0.347       0.225        0.287
ib_a relative to tt                    1.00     0.73     1.42     1.39        0.90         1.15
ib_d (uA)                              0.254    0.184    0.362    0.350       0.228        0.294
Block supply current (uA)              1.19     0.85     1.71     1.68        1.06         1.39
Start-up device current, running (nA)  0.028    0.000    5.97     1.56        0.000        5.92
Line, 3.0 to 3.6 V (%/V)               4.34     5.24     3.49     3.49        5.13         3.68
ib_d from 1.5 V to vdd (%)             2.46     1.85     3.28     1.23        1.74         3.49
ib_a with en low (pA)                  0.009    0.003    4.44     4.29        0.003        4.44
Start-up after the supply ramp (us)    10.29    10.50    10.10    10.02       10.31        10.25
Start-up after en rises (us)           3.17     3.46     3.00     2.96        2.88         3.57
=====================================  =======  =======  =======  ==========  ===========  ==========

The rows come from ``bias_ref_dc`` and ``bias_ref_start`` in the block run above, and the
last row from the run with ``--at mode=1``. The reference starts within 11 us of the start of the 10 us supply ramp, and within 4 us of
``en``, at every corner. Its current stays at 0.73 of its tt value at ss_cold, just above
the 0.7 that the amplifiers' output sources are sized for. At ss_cold_bcs the
lower-resistance rppd lifts it to 0.90, so ss_cold remains the corner with the least
current.

Input amplifier
---------------

The open-loop figures use the testbench's 50 kohm load, returned to the common mode.
``m5_vsd`` is the voltage across the tail device, which the booster holds near 0.3 V, and
the cascode margin is the room left on XM5C above its saturation voltage at a common mode
of 1.3 V, where the pair's source is highest.

=====================================  =======  =======  =======  ==========  ===========  ==========
Figure                                 tt       ss_cold  ff_hot   ff_hot_low  ss_cold_bcs  ff_hot_wcs
=====================================  =======  =======  =======  ==========  ===========  ==========
Supply current (uA)                    6.72     6.69     6.74     6.74        6.69         6.74
Open-loop gain at vcm 0.7 V            4610     7680     2040     2040        6300         2490
Open-loop gain at vcm 1.0 V            5620     9480     2420     2420        7770         2960
Open-loop gain at vcm 1.3 V            6350     10800    2670     2660        8880         3260
Unity-gain frequency (MHz)             0.348    0.480    0.254    0.254       0.455        0.238
Follower phase margin (deg)            89.3     102.3    77.0     77.0        87.7         86.9
Follower error at 50 Hz (dB)           74.0     76.8     68.2     68.2        76.6         69.4
Tail device m5_vsd (V)                 0.279    0.234    0.351    0.350       0.234        0.351
XM5C margin at vcm 1.3 V (V)           0.94     0.57     1.33     0.73        0.57         1.33
Least saturation margin (V)            0.138    0.117    0.140    0.140       0.117        0.140
Device with the least margin           XM5      XM5      XMC4     XMC4        XM5          XMC4
Input noise at 1 kHz (nV/rtHz)         40.4     33.2     51.7     51.7        33.2         51.7
Supply current, ib off (nA)            0.001    0.12     1.23     0.91        0.12         1.23
x after a 0.1 V common-mode step (mV)  3.3      3.3      3.1      3.1         3.5          3.1
x ringing after a 10 % tail step (%)   0.0      0.0      0.0      0.0         0.0          0.0
=====================================  =======  =======  =======  ==========  ===========  ==========

The last three rows come from ``opamp_in_tran`` and the others from ``opamp_in_ac``, the
gains at 0.7 V and 1.3 V and the XM5C margin from the run with ``--at vcm=0.7,1.3``. The
step figures are peak to peak at node ``x`` over the 10 us after the step, and ringing is
the overshoot as a share of the step.

Difference stage
----------------

=====================================  =======  =======  =======  ==========  ===========  ==========
Figure                                 tt       ss_cold  ff_hot   ff_hot_low  ss_cold_bcs  ff_hot_wcs
=====================================  =======  =======  =======  ==========  ===========  ==========
Supply current (uA)                    9.26     9.24     9.28     9.27        9.24         9.28
Gain error (%)                         -0.005   -0.003   -0.010   -0.010      -0.004       -0.008
Open-loop gain (dB)                    106.3    109.4    100.7    100.7       107.8        102.7
Bandwidth (kHz)                        107      127      85       85          157          68
CMRR at 50 Hz, no mismatch (dB)        93.8     96.9     88.6     88.6        96.3         89.2
Offset at the stage input (uV)         -21.8    -16.1    -38.7    -38.8       -17.0        -36.5
Least saturation margin (V)            0.107    0.093    0.124    0.124       0.093        0.131
Start-up with supply and bias (us)     17.9     17.1     19.6     19.7        17.7         22.0
Loop phase margin (deg)                70.0     67.1     72.9     72.8        66.3         73.5
Loop crossover (kHz)                   64.1     70.4     55.4     55.4        85.4         45.7
Tail headroom vdd - x (V)              0.249    0.210    0.311    0.311       0.210        0.311
x ringing after a bias kick (%)        0.01     0.05     0.00     0.00        0.36         -0.01
=====================================  =======  =======  =======  ==========  ===========  ==========

The first eight rows come from ``diff_stage_dc`` and the rest from ``diff_stage_loop``,
both with the output load of 10 pF and 1 Mohm. The least saturation margin falls on XM5
at tt and the ss corners and on XM4C at the ff corners. The series stacks of the load
mirror are left out of it, because their lower devices run in triode by design.

Whole amplifier at ss_cold
--------------------------

The gain and stability testbenches of the whole amplifier were run at ss_cold at their
worst output-current points by ``signoff sim signoff/pace_bridge.toml gain stability
--corner ss_cold --schematic -j 2 --out build/corner_runs/amp_ss_cold``. The point ``low``
is a common mode of 1.3 V with -10 mV of input, and ``high`` is 0.7 V with +10 mV. The
table gives the run after the change of XM6.

==================================  =====================  =======  =======  =======
Figure                              Limit                  rest     low      high
==================================  =====================  =======  =======  =======
Gain (V/V)                          99 to 101                       99.929   99.908
Bandwidth (kHz)                     10 or more                      29.6     30.0
Input amplifiers, common-mode PM    55 deg or more         76.1     67.8     78.2
Input amplifiers, differential PM   55 deg or more         93.6     94.2     93.0
Difference stage PM                 55 deg or more         71.4     73.0     68.8
Open-loop gain of A                                        12020    10910    10520
Open-loop gain of B                                        12030    11040    9930
==================================  =====================  =======  =======  =======

The gain testbench sweeps the input at each common-mode end, and its figures stand under
the stability point with the same common mode. Every figure meets its limit, and the
open-loop gains stay above the 4000 that the plan budgets at the worst point.

Where a corner misses
---------------------

Open-loop gain of the input amplifier at the fast corners
   The plan budgets an open-loop gain of 4000 (72 dB) for each input amplifier at its
   worst point. In the first crossing runs the load cascode XMC4 kept only 54 to 58 mV
   above its saturation voltage at ff_hot, ff_hot_low and ff_hot_wcs, and the gain with
   the testbench's 50 kohm load was 2390 to 3420. XM6 was then changed from 20u/1u to
   10u/2u, which lifts ``n1``. XMC4 now keeps 139 to 142 mV at the fast corners over the
   common-mode range. The block testbench gives 2040 to 3260 at the fast corners with its
   50 kohm load, which is heavier than the amplifier's own (the gain network and R1, about
   67 kohm at rest). In the whole amplifier the stability testbench gives 3368 at the worst
   point of ff_hot on the schematic (``signoff sim signoff/pace_bridge.toml stability
   --corner ff_hot --schematic -j 2 --out build/corner_runs/amp_ff_hot``) and 3368 on the
   leaf extractions with the top level's wire loads (``signoff run
   signoff/pace_bridge.toml``), so the budget is missed by 16 % there. The gain row holds
   at ff_hot with 99.73 V/V on the extracted whole. Because the fast corners are where
   this margin is smallest, ``signoff/pace_bridge.toml`` holds two rows of its own at
   ff_hot with the supply at 3.0 V, the fast-and-hot crossing at the lowest supply. In
   ``signoff run signoff/pace_bridge.toml`` ``gain_ff_low`` gives 99.73 V/V on the
   extracted whole and ``pm_input_ff_low`` 59.07 degrees on the leaf extractions with the
   top level's wire loads, where the open-loop gain at the worst point is 3343. The other
   crossings exist only in ``benches/blocks/blocks.toml``.

Follower ringing in opamp_in_tran
   In the first runs the follower did not settle after the 0.1 V common-mode step at
   ss_cold_bcs, and the ringing figure read 196 % (14 % at ff_hot and ff_hot_low). The
   testbench returned its 50 kohm load to a fixed 1.0 V, so at 1.1 V and bcs rppd the load
   took about 2.2 uA of the 2.26 uA output source. In the amplifier the gain network's
   midpoint follows the common mode, so the load now returns to the input's common mode
   and follows its step. The ringing figure is 0.0 % at every corner.

Line sweep of bias_ref_dc at ff_hot_low
   The first testbench held ``en`` at the corner's supply (3.0 V) while it swept ``vdd``
   from 3.0 to 3.6 V, and at ff and 125 C the reference turned off before the end of the
   sweep (``ib_a`` 0.010 uA at 3.6 V), because the enable inverter's PMOS started to conduct
   with ``en`` 0.6 V below ``vdd``. ``en`` is specified as 0 or ``vdd``, so the testbench now
   ties it to ``vdd`` and the line figure at ff_hot_low is 3.49 %/V.

The crossings of passives against transistors move the difference stage's bandwidth and
loop crossover beyond the locked corners (157 kHz and 85 kHz at ss_cold_bcs, 68 kHz and
46 kHz at ff_hot_wcs), because its Miller capacitor and nulling resistor follow the
passives. Its loop keeps 66 degrees or more, and its bandwidth stays far above what the
whole amplifier needs. Apart from the three cases above, no block stops working or misses
a limit at a crossing.
