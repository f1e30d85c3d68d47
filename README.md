# pace_bridge

pace_bridge is a microwatt three-op-amp instrumentation amplifier for the bridge input of a
loop-powered pressure or strain transmitter, on IHP SG13G2 with sg13_hv devices only. It
amplifies up to ±10 mV from a 3.5 kohm bridge by 100, on a common mode of 0.7 to 1.3 V,
and rejects 50 Hz common mode by at least 74 dB after mismatch at every corner. It runs
from 3.0 to 3.6 V over -40 to 125 C and draws about 24 uA at 3.3 V.

```
 inp ──► opamp_in A ──┬── outp ──────────────► inp ┐
          ▲ (-)       Rf (9 units)                 │
          └──── fbp ──┤                            │ diff_stage
                      Rg (2 units)   gain_net      │ opamp_out and rppd array, gain 10
          ┌──── fbn ──┤                            ├──► out = ref + 100 (inp - inn)
          ▼ (-)       Rf (9 units)                 │    0.5 to 2.5 V, 10 pF and 1 Mohm
 inn ──► opamp_in B ──┴── outn ──────────────► inn ┘
 en ──► bias_ref (beta multiplier, start-up) ──► ib_a, ib_b, ib_d        ref (1.5 V) ──► diff_stage
```

The input amplifiers are two-stage Miller op-amps with a PMOS input pair of 1000 um2 per
device, a cascoded NMOS mirror and a regulated-cascode tail. The tail's booster senses the
tail node through a PMOS level shift, so the tail device keeps about 0.3 V and the tail
impedance rises about 300 times over a plain cascode. At 50 Hz the amplifier's own error
is then set by its loop gain rather than by the tail (`doc/datasheet.rst`). The first stage has a
differential gain of 10 and a common-mode gain of exactly 1. The difference stage uses
the same op-amp topology, sized for the output load, with a matched array of 200 kohm
rppd units.

The IP is one drawn block, `pace_bridge`, built by `make layout` into
`build/gds/pace_bridge.gds` with its abstract `build/lef/pace_bridge.lef`. Its Magic script
`layout/pace_bridge.tcl` places three drawn leaves and wires them: `front_end` (both input
amplifiers and the gain network) across the top, `diff_stage` below it and `bias_ref`,
turned, beside it. A supply ring runs round the block (vss on TopMetal1, vdd on TopMetal2
above it), and `outp` and `outn` run from `front_end` to `diff_stage` as a pair of equal
length on the same layers. Each leaf is one Magic script in `layout/` as well.

| Block | Box (um) | Area (um2) | Aspect |
|---|---|---|---|
| pace_bridge (whole) | 339.0 by 385.4 | 130,661 | 1.14 |
| bias_ref | 131.5 by 52.5 | 6,902 | 2.5 |
| front_end | 323.4 by 191.2 | 61,841 | 1.7 |
| diff_stage | 268.2 by 170.4 | 45,698 | 1.6 |

The areas are `NAME.area_um2` of `signoff run signoff/NAME.toml`, the whole's from
`signoff/pace_bridge_top.toml`.

![pace_bridge](doc/pace_bridge_layout.png)

The leaves are pictured in `doc/bias_ref_layout.png`, `doc/front_end_layout.png` and
`doc/diff_stage_layout.png`.

## Pins

The ports are in this order in `circuits/pace_bridge.spice` and in the xschem symbol
`xschem/pace_bridge.sym`. Layer and side are those of `build/lef/pace_bridge.lef`. vdd and
vss are pins on the top edge of the ring, which runs round the whole block.

| Pin | Direction | Layer | Side | Range |
|---|---|---|---|---|
| vdd | inout, power | TopMetal2 | top (ring) | 3.0 to 3.6 V |
| vss | inout, ground | TopMetal1 | top (ring) | 0 V |
| inp | input | Metal5 | left | common mode 0.7 to 1.3 V, differential ±10 mV |
| inn | input | Metal5 | right | as inp |
| ref | input | Metal4 | bottom | 1.5 V, loads the source with about 2.2 Mohm. Drive ref from a low-impedance source such as a buffer, because resistance in series with ref adds to R4 (2 Mohm) and lowers the CMRR. Every figure here uses 10 ohm. |
| en | input | Metal3 | bottom | 0 or vdd, active high; low turns every bias current off |
| out | output | Metal5 | bottom | 0.5 to 2.5 V into 10 pF and 1 Mohm |

To place pace_bridge in an xschem schematic, add `xschem/` to `XSCHEM_LIBRARY_PATH` and
include `circuits/pace_bridge.spice` with the leaf files in your deck. The symbol netlists
as `x1 vdd vss inp inn ref en out pace_bridge`, which `tests/symbol.test` checks against the
subcircuit.

## Results

The rows of the specification come from `signoff run signoff/pace_bridge.toml`. Every
bench that places the amplifier simulates the flat extraction of the drawn whole
(*extracted whole*): devices with the capacitance that Magic extracts, the wires between
the leaves included. The stability rows place the three leaf extractions with Tian probes
between them, because the drawn whole joins senp, senn and fb to their outputs in metal,
and add the capacitance of the top level's own wires, which `make wire-loads` measures in every `make test` (*extracted
leaves*). The extraction leaves out the wells' capacitance and the wire resistance. The
corners are tt (3.3 V, 27 C), ss_cold (3.0 V, -40 C, wcs passives) and ff_hot (3.6 V,
125 C, bcs passives). Where a row has two common-mode points or two cases, the worse one
is given. CMRR and offset are mean ± 3 sigma of 30 fixed-seed mismatch samples, and the
worse bound is given. Rows marked *extracted leaf* come from `signoff run
signoff/NAME.toml`, which runs the drawn leaf alone on its extraction, biased from the
schematic of `bias_ref`. Every figure is from `signoff run` of this revision, which
`.ci/run` repeats on a clean clone (`make test`) and which gives the same figures there.

| Row | Limit | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|---|
| Gain, transient (function) | 99 to 101 V/V | 99.88 | 99.92 | 99.76 | extracted whole |
| Gain, transient, drawn whole alone (function_top) | 99 to 101 V/V | 99.88 | 99.92 | 99.76 | extracted whole, `signoff/pace_bridge_top.toml` |
| Gain, DC sweep | 99 to 101 V/V | 99.86 | 99.91 | 99.73 | extracted whole |
| -3 dB bandwidth | ≥ 10 kHz | 35.6 | 29.9 | 41.8 | extracted whole |
| CMRR at 50 Hz, signed | ±199.5 uV/V (74 dB) | 28.3 | 26.6 | 41.9 | extracted whole |
| Offset before trim | ±9 mV | 0.89 | | | extracted whole |
| Input noise at 1 kHz | ≤ 80 nV/rtHz | 60.8 | 54.5 | 69.7 | extracted whole |
| Phase margin, input amplifiers | ≥ 55 deg | 64.8 | 66.2 | 59.6 | extracted leaves |
| Phase margin, difference stage | ≥ 55 deg | 67.5 | 67.3 | 66.5 | extracted leaves |
| Phase margin, front_end alone | ≥ 55 deg | 72.4 | 76.5 | 65.7 | extracted leaf |
| Phase margin, diff_stage alone | ≥ 55 deg | 67.4 | 67.3 | 66.4 | extracted leaf |
| Start-up | ≤ 100 us | 14.8 | 20.0 | 17.2 | extracted whole |
| Start-up, bias_ref alone | ≤ 100 us | 10.7 | 10.9 | 10.5 | extracted leaf |
| Power at 3.3 V | ≤ 130 uW | 78.8 | | | extracted whole |
| Model CMRR at 50 Hz, signed | ±199.5 uV/V | 28.3 | 26.6 | 41.9 | model |
| Model against transistor CMRR | ratio 0.708 to 1.413 | 0.9997 | 0.9998 | 0.9994 | model |

Two rows of the project's own hold ff_hot with the supply at 3.0 V, the fast-and-hot
crossing at the lowest supply: the gain is 99.73 V/V and the input amplifiers' phase
margin 59.07 degrees there. Two more hold the input noise at 125 C, where the input pairs'
noise is highest and the bias current is lower than at ff_hot: with typical devices and
passives at 3.0, 3.3 and 3.6 V (73.71 nV/rtHz at worst, at 3.0 V) and with slow devices
and wcs passives at 3.0 and 3.6 V (77.37 nV/rtHz at 3.0 V). `doc/corners.rst` gives the
block testbenches at every crossing.

The 30-sample offset scatters. The offset testbench with 200 samples on the extracted
whole (`make offset200`) gives a 3 sigma of 1.09 mV.

The drawn whole and each drawn leaf are also judged by `signoff run signoff/NAME.toml`,
which requires zero DRC errors in the kit's KLayout deck, an LVS match in netgen, its own
locked row on the extraction and, for the whole, the LEF check. All four end in `SIGNOFF
PASS`. The project's own measurement of two layout rules, the bench `rules` of
`signoff/pace_bridge.toml`, gives 5.55 um for the largest LU.b distance (limit 20 um) and
no wide-line spacing violation on any leaf or on the whole, TopMetal2 included.

The stretch rows are printed as well. CMRR meets 86 dB (50.1 uV/V) at every corner, and
noise misses 50 nV/rtHz at every corner. The supply current is 23.9 uA at tt, 17.3 uA at
ss_cold and 34.0 uA at ff_hot (`doc/datasheet.rst` gives it by block).
`signoff/pending` lists every open item with its reason.

The Verilog-A model (`model/pace_bridge.va`) takes its parameters from runs of the
extracted whole at the same corner, common mode and mismatch sample as the CMRR rows
(`benches/model_blocks.sp`, `scripts/model.tcl`), reading each input amplifier, the gain
network and the difference stage in place. Its 50 Hz CMRR is within 0.06 % of the
transistors' at every corner. Its planted fault (`tests/faults/diff_bias_on_b.patch`, the
difference stage's bias pin on amplifier B's line, in the top level's schematic and its
drawing) fails `model_cmrr_tt` with 205.4 uV/V. The model carries the long records of
`make model-records`, and `doc/datasheet.rst` gives them with the model beside the
transistors.

The datasheet also gives the lines that a bridge front end is chosen by: supply
rejection, offset drift, 0.1 to 10 Hz noise, shutdown current, input bias current and
capacitance, overload recovery, step response and CMRR at 60 Hz, each from its own make
target on the extracted whole.

pace_bridge has no logic (`en` is an analog pin), so no logic testbench, OpenROAD flow or
logic fault applies.

## Chopped version

`pace_bridge_chop` is the same three-op-amp amplifier with each of its three op-amps
chopper-stabilised and offset-trimmed. Choose it for a bridge that is measured at DC, where
offset, drift and the noise from 0.1 to 10 Hz set the resolution. It needs a 400 kHz clock
and a second supply of 1.2 V for its logic. `pace_bridge` stays the choice when you have
neither. The chopped version is a first cut at tt: its new cells are SPICE schematics with
estimated wire loads, `bias_ref` is the drawn and extracted leaf, and it is not drawn yet.

```
 dvdd (1.2 V)                                   vdd (3.3 V)
 clk ──► chop_ctrl ── ph ──► level_up ──► chop_phase ── p1 p2 (CH1, CH2) ──► opamp_in_chop A, B
 chop ─► (kit cells)                                 └─ m1 m2 (CH3) ───────► opamp_out_chop
 en ──► level_down ── en_lv (reset) ─┘
 trim_f[4:0], trim_d[4:0] ──► level_up x10 ──► trim DACs in the three op-amps
 en ──► bias_ref ──► ib_a ib_b ib_d, as in pace_bridge
```

Each op-amp is the plain one with three NMOS choppers: CH1 at the pair's gates, CH2 between
the pair's drains and the sources of two PMOS drain cascodes, and CH3 at the mirror. The
three are crossed in the same phase, so the signal is crossed twice and the loop stays
negative, while the pair's and the mirror's offsets leave as a square wave at 200 kHz. A
5-bit sign-and-magnitude DAC in each op-amp injects its trim ahead of CH2. `chop_ctrl`
(`logic/chop_ctrl.sv`) synchronises `chop` with two flops and toggles ph at every rising
clk edge while it is high, so a stopped clock holds one phase. Yosys maps it to the kit's
cells, and `scripts/logic_spice.tcl` writes the SPICE subcircuit that every chopped
testbench simulates.

### Pins

| Pin | Direction | Domain | Notes |
|---|---|---|---|
| vdd vss inp inn ref en out | as pace_bridge | vdd | same ranges, first in the port order |
| dvdd | supply | 1.08 to 1.32 V | the logic and the level shifters' inputs |
| clk | input | dvdd | 400 kHz (fchop 200 kHz), any duty cycle; stopped at either level it holds one phase |
| chop | input | dvdd | high chops; low returns to phase 1 at the third rising clk edge, and never while clk is stopped |
| trim_f[4:0] | input | dvdd | sign (bit 4) and magnitude; moves offset(A) - offset(B) by about 122 uV a step at the input; 00000 and 10000 are no trim |
| trim_d[4:0] | input | dvdd | sign and magnitude; moves opamp_out's offset by about 135 uV a step at its input (14.6 uV at the amplifier's input) |

With every dvdd pin low, or with dvdd absent, the amplifier is a plain, untrimmed one parked
in phase 1. The SPICE port order is `vdd vss inp inn ref en out dvdd clk chop trim_f0 ...
trim_f4 trim_d0 ... trim_d4` (`circuits/pace_bridge_chop.spice`).

### Results at tt

All figures are at tt (3.3 V, dvdd 1.2 V, 27 C) on the schematic of the new cells with
`bias_ref` extracted, nominal unless a sample is named. The rows come from
`signoff run signoff/pace_bridge_chop.toml`; the records from the make targets named.
`function_chop` runs 184 us with the clock in two short bursts, and the amplifier settles
parked in phase 1 between them. The gain comes from the output averaged over one whole
chopping period at +10 and -10 mV.

| Figure | Value | Limit or target | Source |
|---|---|---|---|
| Gain, chopped (`function_chop_tt`) | 99.60 V/V at vcm 0.7 V, 99.58 at 1.3 V | 99 to 101 | row, met |
| Phase margin, input amplifiers, parked (`pm_input_chop`) | 68.9 deg (61.8 at ff_hot) | 55 or more | row, met at every corner |
| Phase margin, difference stage, parked (`pm_diff_chop`) | 61.9 deg (59.6 at ff_hot) | 55 or more | row, met at every corner |
| Logic bench failures, reset unknowns | 0, 0 | 0 | rows `logic_bench`, `logic_reset` |
| CPU time of one chopped transient | 72 to 73 s (`cpu_s`, `rusage time`) | 150 s or less | `function_chop` at tt |
| Supply current, vdd, chopping | 22.21 to 22.23 uA | 22.5 uA or less | `function_chop` (`idd_ua`) |
| Supply current, dvdd, chopping | 0.115 uA | 0.5 uA or less | `function_chop` (`idvdd_ua`) |
| Output ripple, nominal, untrimmed | 1.98 to 2.25 mV p-p | 5 mV or less | `function_chop` (`ripple_mv`) |
| Ripple after trim, sample 1 | not measured: the runs of samples 1 and 2 stop with "timestep too small"; the nominal amplifier with sample 1's codes, about 0.5 mV of added offset, shows 19.5 mV p-p | 5 mV or less | `make ripple-chop` |
| Chopped CMRR, nominal | 12.4 uV/V (98.1 dB), the shift of the input-referred mean from vcm 0.7 to 1.3 V | 74 dB or more | `make cmrr-chop` |
| Offset drift, chopped, nominal | 0.14 uV/C from 27 to 125 C (offset 4.5 and 17.9 uV); the -40 C run stops with "timestep too small" | 0.1 uV/C or less, missed | `make drift-chop` |
| Trim codes and residual offset, samples 1 to 3, parked in phase 1 | trim_f +4, +2, -1 and trim_d -2, 0, +2; raw offset -496, -265 and +130 uV, trimmed -33.7, -17.4 and +37.3 uV at the input (bias_ref from its schematic) | 25 uV or less at 3 sigma, chopped | `make trim-chop` |
| Input noise at 1 kHz, estimate | 55.6 nV/rtHz | 80 or less | `make noise-chop` |
| Input noise 0.1 to 10 Hz, estimate | 2.36 uV p-p | 1.5 uV or less, missed | `make noise-chop` |
| DC across CH2 | -0.015 mV (opamp_in_chop), -0.84 mV (opamp_out_chop) | about 20 mV or less | `make chop-blocks` (`opamp_*_chop_dc`) |
| Charge carried by CH2, at the amplifier's input | -13.6 uV (each opamp_in_chop), -2.24 uV (opamp_out_chop) | 5 uV or less each, missed for opamp_in_chop | `make chop-blocks` (`opamp_*_chop_carried`) |
| Trim DAC steps, all 32 codes | 61.95 uV (full scale 0.93 mV) and 134.6 uV (2.02 mV) at the op-amp's input, no step of the wrong sign or off by half a step | | `make chop-blocks` (`trim_dac_steps`) |
| Input switch resistance | 623 ohm (685 at ff_hot) | 1 kohm or less at ff_hot | `make chop-blocks` (`chopper_ron`) |
| Dead time and overlap | 3.62 ns and 3.25 ns (3.6 to 4.0 and 3.1 to 3.7 over the corners) | 2 to 5 ns | `make chop-blocks` (`chop_phase_edges`) |

The noise lines are estimates from `.noise` in each parked phase, because ngspice has no
periodic noise analysis and its devices are silent in transient: each chopped device's
flicker (the pairs and mirrors) is fitted as white plus 1/f and only its white part is
kept, while the switches' thermal noise stays in. The 0.1 to 10 Hz figure misses its
target because the mirror cascodes sit between CH2 and CH3, where no chopper modulates
their flicker. The carried charge of the input amplifiers is set by CH1's injection and
the phase edges rather than by the DC across CH2 (`doc/failures.rst`). The noise stretch
row of 50 nV/rtHz stays out of reach in either mode. At ss_cold and ff_hot the chopped
function row is open: `signoff/pending` gives its figures.

| Command | What it does |
|---|---|
| `make logic` | maps `logic/chop_ctrl.sv` to the kit's cells and writes `build/logic/chop_ctrl.spice` |
| `make chop-blocks CORNER=tt` | the chopped version's block testbenches in `benches/blocks/chop_blocks.toml` |
| `make noise-chop`, `make trim-chop`, `make ripple-chop`, `make cmrr-chop`, `make drift-chop` | the chopped records at tt, each printed by its run |

## Using the repository

The project needs these tools, all on the IHP SG13G2 PDK under `$PDK_ROOT`: ngspice 45,
OpenVAF, Magic, netgen, xschem (for the symbol's test), Icarus Verilog 13 and Yosys with
read_slang (for the chopped version's logic), the KLayout Python module in `$PYTHON_EXE`, tclsh 8.6, GNU make and
`signoff`, the project's sign-off command. `make plots` also needs gnuplot with its
pngcairo terminal (Debian package gnuplot-nox). Only a run whose last
line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is on
the pending list.

| Command | What it does |
|---|---|
| `make` | builds the model and the layout, then runs the function testbench at tt |
| `make model` | compiles `model/pace_bridge.va` with OpenVAF into `build/model/pace_bridge.osdi` |
| `make sim BENCH=cmrr CORNER=ss_cold` | runs one testbench at one corner |
| `make blocks CORNER=tt` | runs the block testbenches in `benches/blocks/` |
| `make layout` | draws the three leaves into `build/gds/NAME.gds` and adds EXTBlock over their resistors, then the top level into `build/gds/pace_bridge.gds` and its LEF into `build/lef/pace_bridge.lef` |
| `make layout-png` | pictures each drawn block into `doc/NAME_layout.png` |
| `make wire-loads` | the capacitance that the top level's own wires add to each net between the leaves, for the stability testbench |
| `make budget` | CMRR and offset at tt with mismatch on one device group at a time |
| `make montecarlo` | CMRR at tt with 200 fixed-seed samples |
| `make records` | the datasheet's transistor records (Bode plot, noise spectrum, start-up, CMRR against frequency and common mode) |
| `make model-records` | the model's long records (linearity, 50 Hz common-mode sweep, CMRR against frequency) beside the transistors |
| `make psrr` | PSRR against frequency at every corner, 30 samples, and `doc/plots/psrr.png` |
| `make cmrr60` | CMRR at 50 and 60 Hz at every corner and both common-mode ends, 30 samples |
| `make drift` | offset drift at tt from 30 samples at -40, 27 and 125 C |
| `make offset200` | the offset row's testbench with 200 samples at tt, beside its own 30 |
| `make lfnoise`, `make shutdown`, `make inbias`, `make recovery`, `make step` | the datasheet's lines for an integrator (0.1 to 10 Hz noise, shutdown current, input bias current and capacitance, overload recovery, step response) at every corner, each printed as a table |
| `make plots` | draws `doc/plots/*.png` from the records |
| `make noise-groups` | the input noise by device group at every corner, on the schematic |
| `make test` | builds the model and the logic's SPICE subcircuit, checks that `circuits/diff_array.tcl` leaves both difference stages as committed, runs the tcltest cases, draws the layout and measures its wire loads, then runs `signoff run` on each configuration in `signoff/` and `make blocks` at tt side by side and prints `signoff/pending` |

CI runs `.ci/run`, which installs the Debian packages it uses and calls `make test`.

| Folder | Contents |
|---|---|
| `circuits/` | one SPICE subcircuit file for each block, the top level, and the script that writes the difference stage's resistor segments |
| `layout/` | one Magic script for each drawn block (the three leaves and the top level), the wire-load extraction, and the EXTBlock and picture helpers |
| `model/` | the Verilog-A model |
| `logic/` | the chopped version's `chop_ctrl` RTL, its self-checking bench, its reset test and its Yosys script |
| `xschem/` | the hand-written xschem symbol of `pace_bridge` |
| `benches/` | the ngspice testbenches named by the limits, the model's block testbench, block testbenches in `benches/blocks/` and the datasheet records in `benches/records/` |
| `scripts/` | Tcl measurements that turn each testbench's records into figures, the model's parameter extraction, and the plot scripts in `scripts/plots/` |
| `tests/` | tcltest cases, their inputs in `tests/cases/` and planted faults in `tests/faults/` |
| `signoff/` | the sign-off configurations (the whole amplifier's rows, the drawn whole, each drawn leaf and the chopped version), the locked limits and the pending list |
| `doc/` | datasheet, error budget, corners, design review, design failures, and the plots in `doc/plots/` |
