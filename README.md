# pace_bridge

pace_bridge is a microwatt three-op-amp instrumentation amplifier for the bridge input of a
loop-powered pressure or strain transmitter, on IHP SG13G2 with sg13_hv devices only. It
amplifies up to ±10 mV from a 3.5 kohm bridge by 100, on a common mode of 0.7 to 1.3 V,
and rejects 50 Hz common mode by at least 74 dB after mismatch at every corner. It runs
from 3.0 to 3.6 V over -40 to 125 C and draws about 21 uA at 3.3 V.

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
| ref | input | Metal4 | bottom | 1.5 V, loads the source with about 2.2 Mohm |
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
schematic of `bias_ref`. Every figure is from the clean-clone run of `.ci/run`, which took
1160 s (an earlier clean-clone run of this revision took 1437 s).

| Row | Limit | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|---|
| Gain, transient (function) | 99 to 101 V/V | 99.90 | 99.93 | 99.78 | extracted whole |
| Gain, transient, drawn whole alone (function_top) | 99 to 101 V/V | 99.90 | 99.93 | 99.78 | extracted whole, `signoff/pace_bridge_top.toml` |
| Gain, DC sweep | 99 to 101 V/V | 99.88 | 99.92 | 99.76 | extracted whole |
| -3 dB bandwidth | ≥ 10 kHz | 26.9 | 22.7 | 31.2 | extracted whole |
| CMRR at 50 Hz, signed | ±199.5 uV/V (74 dB) | 29.3 | 28.5 | 44.3 | extracted whole |
| Offset before trim | ±9 mV | 1.00 | | | extracted whole |
| Input noise at 1 kHz | ≤ 80 nV/rtHz | 66.9 | 60.0 | 76.5 | extracted whole |
| Phase margin, input amplifiers | ≥ 55 deg | 66.0 | 66.3 | 61.5 | extracted leaves |
| Phase margin, difference stage | ≥ 55 deg | 66.9 | 66.8 | 65.9 | extracted leaves |
| Phase margin, front_end alone | ≥ 55 deg | 74.6 | 78.1 | 68.2 | extracted leaf |
| Phase margin, diff_stage alone | ≥ 55 deg | 67.4 | 67.3 | 66.4 | extracted leaf |
| Start-up | ≤ 100 us | 17.9 | 24.5 | 22.1 | extracted whole |
| Start-up, bias_ref alone | ≤ 100 us | 10.7 | 10.9 | 10.5 | extracted leaf |
| Power at 3.3 V | ≤ 130 uW | 69.9 | | | extracted whole |
| Model CMRR at 50 Hz, signed | ±199.5 uV/V | 29.2 | 28.5 | 44.2 | model |
| Model against transistor CMRR | ratio 0.708 to 1.413 | 0.9998 | 0.9999 | 0.9994 | model |

Two rows of the project's own hold ff_hot with the supply at 3.0 V, the fast-and-hot
crossing at the lowest supply: the gain is 99.76 V/V and the input amplifiers' phase
margin 61.03 degrees there. `doc/corners.rst` gives the block testbenches at every crossing.

The 30-sample offset scatters. The offset testbench with 200 samples on the extracted
whole (`make offset200`) gives a 3 sigma of 1.15 mV.

The drawn whole and each drawn leaf are also judged by `signoff run signoff/NAME.toml`,
which requires zero DRC errors in the kit's KLayout deck, an LVS match in netgen, its own
locked row on the extraction and, for the whole, the LEF check. All four end in `SIGNOFF
PASS`. The project's own measurement of two layout rules, the bench `rules` of
`signoff/pace_bridge.toml`, gives 5.55 um for the largest LU.b distance (limit 20 um) and
no wide-line spacing violation on any leaf or on the whole, TopMetal2 included.

The stretch rows are printed as well. CMRR meets 86 dB (50.1 uV/V) at every corner, and
noise misses 50 nV/rtHz at every corner. The supply current is 21.2 uA at tt, 15.4 uA at
ss_cold and 30.2 uA at ff_hot (`doc/datasheet.rst` gives it by block).
`signoff/pending` lists every open item with its reason.

The Verilog-A model (`model/pace_bridge.va`) takes its parameters from runs of the
extracted whole at the same corner, common mode and mismatch sample as the CMRR rows
(`benches/model_blocks.sp`, `scripts/model.tcl`), reading each input amplifier, the gain
network and the difference stage in place. Its 50 Hz CMRR is within 0.06 % of the
transistors' at every corner. Its planted fault (`tests/faults/diff_bias_on_b.patch`, the
difference stage's bias pin on amplifier B's line, in the top level's schematic and its
drawing) fails `model_cmrr_tt` with 289.2 uV/V. The model carries the long records of
`make model-records`, and `doc/datasheet.rst` gives them with the model beside the
transistors.

The datasheet also gives the lines that a bridge front end is chosen by: supply
rejection, offset drift, 0.1 to 10 Hz noise, shutdown current, input bias current and
capacitance, overload recovery, step response and CMRR at 60 Hz, each from its own make
target on the extracted whole.

pace_bridge has no logic (`en` is an analog pin), so no logic testbench, OpenROAD flow or
logic fault applies.

## Using the repository

The project needs these tools, all on the IHP SG13G2 PDK under `$PDK_ROOT`: ngspice 45,
OpenVAF, Magic, netgen, xschem (for the symbol's test), the KLayout Python module in `$PYTHON_EXE`, tclsh 8.6, GNU make and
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
| `make test` | builds the model, runs the tcltest cases, draws the layout, then runs `signoff run` on each configuration in `signoff/` and `make blocks` at tt side by side and prints `signoff/pending` |

CI runs `.ci/run`, which installs the Debian packages it uses and calls `make test`.

| Folder | Contents |
|---|---|
| `circuits/` | one SPICE subcircuit file for each block, the top level, and the script that writes the difference stage's resistor segments |
| `layout/` | one Magic script for each drawn block (the three leaves and the top level), the wire-load extraction, and the EXTBlock and picture helpers |
| `model/` | the Verilog-A model |
| `xschem/` | the hand-written xschem symbol of `pace_bridge` |
| `benches/` | the ngspice testbenches named by the limits, the model's block testbench, block testbenches in `benches/blocks/` and the datasheet records in `benches/records/` |
| `scripts/` | Tcl measurements that turn each testbench's records into figures, the model's parameter extraction, and the plot scripts in `scripts/plots/` |
| `tests/` | tcltest cases, their inputs in `tests/cases/` and planted faults in `tests/faults/` |
| `signoff/` | the sign-off configurations (the whole amplifier's rows, the drawn whole and each drawn leaf), the locked limits and the pending list |
| `doc/` | datasheet, error budget, corners, design review, design failures, and the plots in `doc/plots/` |
