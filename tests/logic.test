# logic bench output tests

source [file join $root scripts logic.tcl]

set logic_output "chop_ctrl_tb: reset, then directed mode changes
chop_ctrl_tb: FAIL at 1501.000 ns: after an input edge: ph 1, model 0
chop_ctrl_tb: 121314 checks
failures = 17
unknowns = 3
../../logic/chop_ctrl_tb.sv:245: \$finish called at 11322149000 (1ps)
"

test logic-1 {the failures count is read} -body {
    logic::count $logic_output failures chop_ctrl_tb
} -result 17

test logic-2 {the unknowns count is read beside it} -body {
    logic::count $logic_output unknowns chop_ctrl_reset_tb
} -result 3

test logic-3 {a missing count line fails} -body {
    logic::count "chop_ctrl_tb: 121314 checks\nchop_ctrl_tb: 4 failures\n" failures chop_ctrl_tb
} -returnCodes error -result {logic: chop_ctrl_tb printed no 'failures = N' line}

test logic-4 {a garbled count fails} -body {
    logic::count "failures = 1x7\n" failures chop_ctrl_tb
} -returnCodes error -result {logic: chop_ctrl_tb gives '1x7' for failures}

test logic-5 {an empty count fails} -body {
    logic::count "failures =\n" failures chop_ctrl_tb
} -returnCodes error -result {logic: chop_ctrl_tb gives '' for failures}

test logic-6 {a negative count fails} -body {
    logic::count "failures = -2\n" failures chop_ctrl_tb
} -returnCodes error -result {logic: chop_ctrl_tb gives '-2' for failures}

test logic-7 {two count lines fail} -body {
    logic::count "failures = 0\nfailures = 5\n" failures chop_ctrl_tb
} -returnCodes error -result {logic: chop_ctrl_tb printed 2 'failures' lines}

test logic-8 {a command that exits non-zero fails} -body {
    set dir [make_run {}]
    logic::run "running chop_ctrl_tb" [file join $dir run.log] tclsh << "puts failures=0; exit 3"
} -returnCodes error -match glob -result {logic: running chop_ctrl_tb failed (*), see *run.log}

test logic-9 {a command's output is returned from its log} -body {
    set dir [make_run {}]
    logic::run "running chop_ctrl_tb" [file join $dir run.log] tclsh << "puts {failures = 0}"
} -result "failures = 0\n"

test logic-10 {Icarus 13 is taken} -body {
    logic::check_icarus "Icarus Verilog version 13.0 (stable) (v13_0)\n"
} -result {}

test logic-11 {Icarus 12 fails, since its gate runs stay unknown} -body {
    logic::check_icarus "Icarus Verilog version 12.0 (stable) ()\n"
} -returnCodes error -result {logic: the gate runs need Icarus 13 or later, found Icarus Verilog version 12.0 (stable) ()}
