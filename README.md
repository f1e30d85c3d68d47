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
rppd units. It is the drawn core of the IP.

## Pins

| Pin | Direction | Range |
|---|---|---|
| vdd | supply | 3.0 to 3.6 V |
| vss | ground | 0 V |
| inp, inn | input | common mode 0.7 to 1.3 V, differential ±10 mV |
| ref | input | 1.5 V, loads the source with about 2.2 Mohm |
| en | input | 0 or vdd, active high; low turns every bias current off |
| out | output | 0.5 to 2.5 V into 10 pF and 1 Mohm |

## Results

The rows of the specification come from `signoff run signoff/pace_bridge.toml`, in which
the difference stage is simulated from its extracted layout (devices and parasitic
capacitance) and the bias reference, the input amplifiers and the gain network from their
schematics (junction areas and estimated wire loads). The corners are tt (3.3 V, 27 C),
ss_cold (3.0 V, -40 C, wcs passives) and ff_hot (3.6 V, 125 C, bcs passives). Where a row
has two common-mode points or two cases, the worse one is given. CMRR and offset are
mean ± 3 sigma of 30 fixed-seed mismatch samples, and the worse bound is given.

| Row | Limit | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|---|
| Gain, transient (function) | 99 to 101 V/V | 99.89 | 99.92 | 99.78 | extracted core |
| Gain, DC sweep | 99 to 101 V/V | 99.87 | 99.91 | 99.75 | extracted core |
| -3 dB bandwidth | ≥ 10 kHz | 26.8 | 22.7 | 31.1 | extracted core |
| CMRR at 50 Hz, signed | ±199.5 uV/V (74 dB) | 38.9 | 37.8 | 57.0 | extracted core |
| Offset before trim | ±9 mV | 1.14 | | | extracted core |
| Input noise at 1 kHz | ≤ 80 nV/rtHz | 67.0 | 60.0 | 76.5 | extracted core |
| Phase margin, input amplifiers | ≥ 55 deg | 66.8 | 67.0 | 62.2 | extracted core |
| Phase margin, difference stage | ≥ 55 deg | 67.8 | 67.7 | 66.9 | extracted core |
| Phase margin, difference stage alone | ≥ 55 deg | 68.2 | 65.6 | 70.7 | extracted block |
| Start-up | ≤ 100 us | 25.2 | 31.9 | 21.9 | extracted core |
| Power at 3.3 V | ≤ 130 uW | 69.9 | | | extracted core |
| Model CMRR at 50 Hz, signed | ±199.5 uV/V | 38.8 | 37.7 | 57.0 | model |
| Model against transistor CMRR | ratio 0.708 to 1.413 | 0.998 | 0.998 | 1.000 | model |

Two rows of the project's own hold ff_hot with the supply at 3.0 V, the fast-and-hot
crossing at the lowest supply: the gain is 99.75 V/V and the input amplifiers' phase
margin 61.7 degrees there. `doc/corners.rst` gives the block testbenches at every crossing.

The difference stage alone is judged by `signoff run signoff/diff_stage.toml`, which also
requires zero DRC errors in the kit's KLayout deck and an LVS match in netgen, and both
hold. Its drawn area is 125,200 um2 (`diff_stage.area_um2`, a box of 159 by 786 um set by
the straight 772 um resistor units). The project's own measurement of two layout rules
(`make rules`) gives 3.4 um for the largest LU.b distance (limit 20 um) and no wide-line
spacing violation.

![Drawn difference stage](doc/diff_stage_layout.png)

The stretch rows are printed as well. CMRR meets 86 dB (50.1 uV/V) at tt and ss_cold and
misses it at ff_hot (57.0 uV/V), and noise misses 50 nV/rtHz at every corner. The supply
current is 21.2 uA at tt, 15.4 uA at ss_cold and 30.2 uA at ff_hot (`doc/error_budget.rst`
gives it by block). `signoff/pending` lists every open item with its reason.

The Verilog-A model (`model/pace_bridge.va`) takes its parameters from block testbenches
at the same corner, common mode and mismatch sample (`benches/model_blocks.sp`,
`scripts/model.tcl`): each input amplifier with its real load, the gain network and the
extracted difference stage. Its 50 Hz CMRR is within 0.3 % of the transistors' at every
corner. Its planted fault (`tests/faults/ib_b_source.patch`, the ib_b sink's source on the
wrong net in `bias_ref`) fails `model_cmrr_tt` with 431 uV/V. The model carries the long
records of `make model-records`, and `doc/datasheet.rst` gives them with the model beside
the transistors.

pace_bridge has no logic (`en` is an analog pin), so no logic testbench, OpenROAD flow or
logic fault applies.

## Using the repository

The project needs these tools, all on the IHP SG13G2 PDK under `$PDK_ROOT`: ngspice 45,
OpenVAF, Magic, netgen, the KLayout Python module in `$PYTHON_EXE`, tclsh 8.6, GNU make and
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
| `make layout` | draws the difference stage into `build/gds/diff_stage.gds` |
| `make rules` | measures LU.b and the wide-line spacing rules on the drawn layout |
| `make budget` | CMRR and offset at tt with mismatch on one device group at a time |
| `make montecarlo` | CMRR at tt with 200 fixed-seed samples |
| `make records` | the datasheet's transistor records (Bode plot, noise spectrum, start-up, CMRR against frequency and common mode) |
| `make model-records` | the model's long records (linearity, 50 Hz common-mode sweep, CMRR against frequency) beside the transistors |
| `make plots` | draws `doc/plots/*.png` from the records |
| `make area` | estimates the area of the blocks that are not drawn from their device areas |
| `make test` | builds the model, runs the tcltest cases, `make rules`, then `signoff run` on each configuration in `signoff/`, then prints `signoff/pending` |

CI runs `.ci/run`, which installs the Debian packages it uses and calls `make test`.

| Folder | Contents |
|---|---|
| `circuits/` | one SPICE subcircuit file for each block, and the top level |
| `model/` | the Verilog-A model |
| `benches/` | the ngspice testbenches named by the limits, the model's block testbench, block testbenches in `benches/blocks/` and the datasheet records in `benches/records/` |
| `scripts/` | Tcl measurements that turn each testbench's records into figures, the model's parameter extraction, and the plot scripts in `scripts/plots/` |
| `tests/` | tcltest cases, their inputs in `tests/cases/` and planted faults in `tests/faults/` |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | datasheet, error budget, corners, design review, design failures, and the plots in `doc/plots/` |
