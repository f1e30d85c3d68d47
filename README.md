# pace_bridge

pace_bridge is a microwatt three-op-amp instrumentation amplifier for the bridge input of a
loop-powered pressure or strain transmitter, on IHP SG13G2 with sg13_hv devices only. It
amplifies up to ±10 mV from a 3.5 kohm bridge by 100, on a common mode of 0.7 to 1.3 V,
and rejects 50 Hz common mode by at least 74 dB after mismatch at every corner. It runs
from 3.0 to 3.6 V over -40 to 125 C and draws about 26 uA at 3.3 V.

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
tail node through a PMOS level shift, so the tail device keeps about 0.3 V and the
amplifier's own common-mode rejection rises towards 2 gm Rtail. The first stage has a
differential gain of 10 and a common-mode gain of exactly 1. The difference stage uses
the same op-amp topology, sized for the output load, with a matched array of 200 kohm
rppd units.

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

Every figure below comes from the schematic (transistors with junction areas and
estimated wire loads, no extracted layout), from `signoff run signoff/pace_bridge.toml`
at the corners tt (3.3 V, 27 C), ss_cold (3.0 V, -40 C, wcs passives) and ff_hot
(3.6 V, 125 C, bcs passives). Where a row has two common-mode points the worse one is
given. CMRR and offset are mean ± 3 sigma of 30 fixed-seed mismatch samples.

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Gain, transient (function) | 99 to 101 V/V | 99.94 | 99.95 | 99.85 |
| Gain, DC sweep | 99 to 101 V/V | 99.93 | 99.94 | 99.85 |
| -3 dB bandwidth | ≥ 10 kHz | 40.2 | 33.6 | 47.4 |
| CMRR at 50 Hz, signed | ±199.5 uV/V (74 dB) | 26.5 | 27.8 | -37.5 |
| Offset before trim | ±9 mV | 1.42 | | |
| Input noise at 1 kHz | ≤ 80 nV/rtHz | 69.8 | 62.5 | 79.9 |
| Phase margin, input amplifiers | ≥ 55 deg | 63.2 | 66.0 | 58.4 |
| Phase margin, difference stage | ≥ 55 deg | 75.8 | 75.1 | 75.6 |
| Start-up | ≤ 100 us | 24.5 | 31.5 | 19.5 |
| Power at 3.3 V | ≤ 130 uW | 85.6 | | |

The stretch rows are printed as well: CMRR meets 86 dB (50.1 uV/V) at every corner, and
noise misses 50 nV/rtHz at every corner. The Verilog-A model and the drawn difference
stage are not built yet, so the model rows are open and no figure here comes from an
extracted layout. `signoff/pending` lists every open item with its reason.

## Using the repository

The project needs these tools, all on the IHP SG13G2 PDK under `$PDK_ROOT`: ngspice 45,
tclsh 8.6, GNU make and `signoff`, the project's sign-off command. Only a run whose last
line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is on
the pending list.

| Command | What it does |
|---|---|
| `make` | runs the function testbench at tt and prints its figures |
| `make sim BENCH=cmrr CORNER=ss_cold` | runs one testbench at one corner |
| `make blocks CORNER=tt` | runs the block testbenches in `benches/blocks/` |
| `make test` | runs the tcltest cases, then `signoff run` on each configuration in `signoff/`, then prints `signoff/pending` |

CI runs `.ci/run`, which installs the Debian packages it uses and calls `make test`.

| Folder | Contents |
|---|---|
| `circuits/` | one SPICE subcircuit file for each block, and the top level |
| `benches/` | the ngspice testbenches named by the limits, and block testbenches in `benches/blocks/` |
| `scripts/` | Tcl measurements that turn each testbench's records into figures |
| `tests/` | tcltest cases, their inputs in `tests/cases/` and planted faults in `tests/faults/` |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | error budget, design review, design failures |
