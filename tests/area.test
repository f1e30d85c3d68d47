# area estimate tests

source [file join $root scripts area.tcl]

# Write a circuits folder with the four blocks; text overrides a block's netlist
proc area_folder {overrides} {
    set files {}
    foreach {cell device} {
        bias_ref {XM1 a b c c sg13_hv_nmos w=1u l=1u}
        opamp_in {XM1 a b c c sg13_hv_pmos w=2u l=5u}
        gain_net {XR1 a b c rppd w=2u l=50u b=0}
        diff_stage {XC1 a b cap_cmim w=10u l=10u}
    } {
        set text ".subckt $cell a b c\n$device\n.ends\n"
        if {[dict exists $overrides $cell]} {
            set text [dict get $overrides $cell]
        }
        lappend files $cell.spice $text
    }
    make_run $files
}

test area-1 {numbers take their scale suffix} -body {
    lmap text {77.1u 2e-6 1Meg 30f} {format %.4g [area::number $text here]}
} -result {7.71e-05 2e-06 1e+06 3e-14}

test area-2 {a garbled number fails} -body {
    area::number 4x at_test
} -returnCodes error -result {area: '4x' is not a number at_test}

test area-3 {w times l, ng left out, m counted} -body {
    list [area::device_um2 {w 2u l 3u ng 2} here] [area::device_um2 {w 2u l 3u ng 2 m 2} here]
} -result {6.0 12.0}

test area-4 {device areas of the test block by kind, through its own subcircuits} -body {
    set circuits [area::read_netlist [file join $cases area_block.spice]]
    lmap {kind value} [area::sums $circuits area_block] {format "%s %.3f" $kind $value}
} -result {{mos 18.000} {resistor 20.000} {capacitor 25.000}}

test area-5 {each kind takes its own factor} -body {
    format %.2f [area::estimate {mos 18.0 resistor 20.0 capacitor 25.0}]
} -result 246.70

test area-6 {an unknown model fails} -body {
    area::sums [area::parse ".subckt t a b\nXQ a b npn13g2 le=1u\n.ends\n" t.spice] t
} -returnCodes error -match glob -result {area: unknown model npn13g2 at t.spice line 2*}

test area-7 {a device without l fails} -body {
    area::sums [area::parse ".subckt t a b\nXM a b b b sg13_hv_nmos w=1u\n.ends\n" t.spice] t
} -returnCodes error -match glob -result {area: no l at t.spice line 2*}

test area-8 {a subcircuit without .ends fails} -body {
    area::parse ".subckt t a b\nXM a b b b sg13_hv_nmos w=1u l=1u\n" t.spice
} -returnCodes error -result {area: .subckt t in t.spice has no .ends}

test area-9 {an included file fails rather than being left out} -body {
    area::parse ".include other.spice\n" t.spice
} -returnCodes error -match glob -result {area: .include is not followed*at t.spice line 1}

test area-10 {the script prints each block, opamp_in twice, and the totals} -body {
    run_script area.tcl [area_folder {}]
} -match glob -result [list 0 "*diff_stage check: 100 um2 of devices, 270 um2 from the factors, 125200 um2 drawn
layout factors: MOS 7.4, rppd 2.3, cap_cmim 2.7

| Block | Count | Device area (um2) | Estimated area (um2) |
|---|---|---|---|
| bias_ref | 1 | 1 | 7 |
| opamp_in | 2 | 20 | 148 |
| gain_net | 1 | 100 | 230 |
| blocks not drawn, estimate | | 121 | 385 |
| diff_stage, drawn | 1 | 100 | 125200 |
| pace_bridge, estimate | | | 125585 |"]

test area-11 {a missing netlist fails} -body {
    set dir [area_folder {}]
    file delete [file join $dir gain_net.spice]
    run_script area.tcl $dir
} -match glob -result {1 *area: cannot read *gain_net.spice*}

test area-12 {a garbled netlist fails} -body {
    run_script area.tcl [area_folder {opamp_in ".subckt opamp_in a b c\nXM1 a b c c sg13_hv_pmos w=2u l=five\n.ends\n"}]
} -match glob -result {1 *area: 'five' is not a number at *opamp_in.spice line 2*}

test area-13 {a device outside a subcircuit fails} -body {
    run_script area.tcl [area_folder {bias_ref "XM1 a b c c sg13_hv_nmos w=1u l=1u\n"}]
} -match glob -result {1 *area: XM1 lies outside a subcircuit at *bias_ref.spice line 1*}
