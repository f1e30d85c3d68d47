# error budget group tests

source [file join $root scripts budget.tcl]

set budget_cells {* test cells
.subckt amp vdd vss inp inn out ib
* pair
XM1 a inn s s sg13_hv_pmos w=10u l=5u ng=1 ; pair
XM2 b inp s s sg13_hv_pmos
+ w=10u l=5u ng=1
XM3 a a vss vss sg13_hv_nmos w=1u
* between the lines
+ l=2u ; load
XR1 a b vss rppd w=1u l=10u b=0
XC1 a out cap_cmim w=5u l=5u
XCW a vss cparasitic c=10f
.ends
.subckt top vdd vss
XA vdd vss i1 i2 o b amp
XM1 o o vss vss sg13_hv_nmos w=1u l=1u
.ends top
}

set budget_edited {* test cells
.subckt amp vdd vss inp inn out ib
* pair
XM1 a inn s s sg13_hv_pmos w=10u l=5u ng=1 ; pair
XM2 b inp s s sg13_hv_pmos
+ w=10u l=5u ng=1
XM3 a a vss vss sg13_hv_nmos w=1u
* between the lines
+ l=2u mm_ok=0 ; load
XR1 a b vss rppd w=1u l=10u b=0 mm_ok=0
XC1 a out cap_cmim w=5u l=5u mm_ok=0
XCW a vss cparasitic c=10f
.ends
.subckt top vdd vss
XA vdd vss i1 i2 o b amp
XM1 o o vss vss sg13_hv_nmos w=1u l=1u mm_ok=0
.ends top
}

set budget_config {# pace_bridge sign-off
include = "signoff/pace_bridge.limits.toml"

[library]
cells = ["amp", "top"]
schematic = "circuits/{cell}.spice"

[spice]
options = "method=gear"

[[bench]]
name = "cmrr"
deck = "benches/cmrr.sp"

[[fault]]
patch = "tests/faults/a.patch"
fails = "spec:startup"

# drawn block
[[cell]]
name = "amp"
layout = "build/gds/amp.gds"
parasitics = "c"

[[fault]]
patch = "tests/faults/b.patch"
build = "make layout"
fails = "spec:cmrr_tt"
}

# Write files under a fresh project root: relative path, then text
proc budget_root {files} {
    set dir [tcltest::makeDirectory budget[incr ::budget_count]]
    foreach {name text} $files {
        set path [file join $dir $name]
        file mkdir [file dirname $path]
        set channel [open $path w]
        puts -nonewline $channel $text
        close $channel
    }
    return $dir
}
set budget_count 0

proc budget_project {cells} {
    set files [list signoff/pace_bridge.toml $::budget_config]
    foreach {name text} $cells {
        lappend files circuits/$name.spice $text
    }
    budget_root $files
}

proc budget_values {rows} {
    set text "row,where,value,unit,netlist\n"
    foreach row $rows {
        append text [join $row ,] "\n"
    }
    return $text
}

set budget_rows {
    {cmrr_tt {"tt vcm=0.7, 3sigma of 30 samples"} -20.0 uV/V schematic}
    {cmrr_tt {"tt vcm=0.7, 3sigma of 30 samples"} 40.0 uV/V schematic}
    {cmrr_tt {"tt vcm=1.3, 3sigma of 30 samples"} 12.0 uV/V schematic}
    {cmrr_tt {"tt vcm=1.3, 3sigma of 30 samples"} -8.0 uV/V schematic}
    {cmrr_ss_cold {"tt vcm=0.7, 3sigma of 30 samples"} -90.0 uV/V schematic}
    {cmrr_ss_cold {"tt vcm=0.7, 3sigma of 30 samples"} 90.0 uV/V schematic}
    {offset {"tt, 3sigma of 30 samples"} -1.5 mV schematic}
    {offset {"tt, 3sigma of 30 samples"} 0.9 mV schematic}
}

set budget_groups $budget::groups

proc budget_run {name rows} {
    budget_root [list build/budget/$name/run/spec/values.csv [budget_values $rows]]
}

test budget-1 {the group keeps its mismatch and every other device is switched off} -body {
    lindex [budget::edit $budget_cells {amp {XM1 XM2}} {amp top}] 0
} -result $budget_edited

test budget-2 {counts of kept and switched devices} -body {
    lrange [budget::edit $budget_cells {amp {XM1 XM2}} {amp top}] 1 2
} -result {2 4}

test budget-3 {a device of the same name in another cell is switched off} -body {
    set text [lindex [budget::edit $budget_cells {top XM1} {amp top}] 0]
    list [regexp -line {^XM1 o o .* l=1u$} $text] [regexp -line {^XM1 a inn .* mm_ok=0 ; pair$} $text]
} -result {1 1}

test budget-4 {every switched device gets the switch exactly once} -body {
    set text [lindex [budget::edit $budget_cells {top XA} {amp top}] 0]
    list [regexp -all {mm_ok=0} $text] [regexp -all -line {mm_ok=0.*mm_ok} $text]
} -result {6 0}

test budget-5 {comment, subcircuit and plain lines are untouched} -body {
    set text [lindex [budget::edit $budget_cells {amp {XM1 XM2}} {amp top}] 0]
    set changed {}
    foreach before [split $budget_cells \n] after [split $text \n] {
        if {$before ne $after} {
            lappend changed [lindex $before 0]
        }
    }
    return $changed
} -result {+ XR1 XC1 XM1}

test budget-6 {a device that already sets mm_ok fails} -body {
    budget::edit ".subckt a x\nXM1 x x 0 0 sg13_hv_nmos w=1u mm_ok=1\n.ends\n" {a XM9} {a}
} -returnCodes error -match glob -result {*already sets mm_ok*}

test budget-7 {a device of unknown model fails} -body {
    budget::edit ".subckt a x\nXM1 x x 0 0 sg13_lv_nmos w=1u\n.ends\n" {a XM9} {a}
} -returnCodes error -match glob -result {*sg13_lv_nmos*not a known kit device*}

test budget-8 {an unknown group fails} -body {
    budget::group input_pair
} -returnCodes error -match glob -result {*unknown group 'input_pair'*}

test budget-9 {every group is a list of cells and patterns} -body {
    set bad {}
    dict for {name group} $budget::groups {
        if {[llength $group] % 2 != 0 || [llength $group] == 0} {
            lappend bad $name
        }
    }
    return $bad
} -result {}

test budget-10 {prepare writes the copies and a configuration without layouts or faults} -body {
    set budget::groups [dict create trial {amp {XM1 XM2}}]
    set dir [budget_project [list amp $budget_cells top ""]]
    set config [budget::prepare trial $dir]
    set channel [open [file join $dir $config] r]
    set text [read $channel]
    close $channel
    set channel [open [file join $dir build budget trial amp.spice] r]
    set copy [read $channel]
    close $channel
    list $config [expr {$copy eq $budget_edited}] $text
} -cleanup {
    set budget::groups $budget_groups
} -output "budget: trial keeps mismatch on 2 devices, 4 turned off\n" -result [list build/budget/trial/trial.toml 1 {# error budget run, mismatch on trial only
include = "signoff/pace_bridge.limits.toml"

[library]
cells = ["amp", "top"]
schematic = "build/budget/trial/{cell}.spice"

[spice]
options = "method=gear"

[[bench]]
name = "cmrr"
deck = "benches/cmrr.sp"

}]

test budget-11 {a missing cell file fails} -body {
    set budget::groups [dict create trial {amp {XM1 XM2}}]
    set dir [budget_project [list amp $budget_cells]]
    budget::prepare trial $dir
} -cleanup {
    set budget::groups $budget_groups
} -returnCodes error -match glob -result {*cannot read*top.spice}

test budget-12 {a group that matches no device fails} -body {
    set budget::groups [dict create trial {amp {XM7}}]
    set dir [budget_project [list amp $budget_cells top ""]]
    budget::prepare trial $dir
} -cleanup {
    set budget::groups $budget_groups
} -returnCodes error -match glob -result {*trial matches no device*}

test budget-13 {a group naming a cell that is not there fails} -body {
    set budget::groups [dict create trial {opamp_in {XM1}}]
    set dir [budget_project [list amp $budget_cells top ""]]
    budget::prepare trial $dir
} -cleanup {
    set budget::groups $budget_groups
} -returnCodes error -match glob -result {*names 'opamp_in', which no cell defines*}

test budget-16 {a cell whose [[cell]] entry lists its files gets one joined copy} -body {
    set budget::groups [dict create trial {amp {XM1 XM2}}]
    set config [string map [list {[[fault]]
patch = "tests/faults/a.patch"} {[[cell]]
name = "top"
schematic = ["circuits/top.spice", "circuits/amp.spice"]

[[fault]]
patch = "tests/faults/a.patch"}] $::budget_config]
    set top ".subckt top vdd vss\nXA vdd vss i1 i2 o b amp\n.ends top\n"
    set dir [budget_root [list signoff/pace_bridge.toml $config circuits/amp.spice $budget_cells \
        circuits/top.spice $top]]
    budget::prepare trial $dir
    set channel [open [file join $dir build budget trial top.spice] r]
    set copy [read $channel]
    close $channel
    list [string first ".subckt top" $copy] [regexp -all {mm_ok=0} $copy] [regexp -all {(?n)^\.subckt amp} $copy]
} -cleanup {
    set budget::groups $budget_groups
} -output "budget: trial keeps mismatch on 4 devices, 8 turned off\n" -result {0 4 1}

test budget-17 {a [[cell]] schematic before its name fails} -body {
    budget::library "\[library\]\ncells = \[\"a\"\]\nschematic = \"c/{cell}.spice\"\n\[\[cell\]\]\nschematic = \"x.spice\"\n"
} -returnCodes error -match glob -result {*gives a schematic before its name*}

test budget-17a {a [[cell]] schematic list over several lines keeps every file} -body {
    lindex [budget::library "\[library\]\ncells = \[\"a\"\]\nschematic = \"c/{cell}.spice\"\n\[\[cell\]\]\nname = \"a\"\nschematic = \[\"c/a.spice\", \"c/b.spice\",\n    \"c/d.spice\"\]\nlayout = \"a.gds\"\n"] 2
} -result {a {c/a.spice c/b.spice c/d.spice}}

test budget-17b {a [[cell]] schematic list that never closes fails} -body {
    budget::library "\[library\]\ncells = \[\"a\"\]\nschematic = \"c/{cell}.spice\"\n\[\[cell\]\]\nname = \"a\"\nschematic = \[\"c/a.spice\",\n    \"c/d.spice\"\n"
} -returnCodes error -match glob -result {*schematic list is never closed*}

test budget-17c {a table header inside an open schematic list fails} -body {
    budget::library "\[library\]\ncells = \[\"a\"\]\nschematic = \"c/{cell}.spice\"\n\[\[cell\]\]\nname = \"a\"\nschematic = \[\"c/a.spice\",\n\[\[bench\]\]\nname = \"x\"\n"
} -returnCodes error -match glob -result {*schematic list is never closed*}

test budget-14 {a configuration without the locked limits fails} -body {
    budget::configuration "\[library\]\ncells = \[\"a\"\]\n" x title
} -returnCodes error -match glob -result {*does not include signoff/pace_bridge.limits.toml*}

test budget-15 {mean and 3 sigma from the two bounds, in both orders} -body {
    set first [budget_run input_pairs $budget_rows]
    set second [budget_run input_pairs [lreverse $budget_rows]]
    set path {build budget input_pairs run spec values.csv}
    list [budget::bounds [file join $first {*}$path] cmrr_tt "tt vcm=0.7, 3sigma of * samples"] \
        [budget::bounds [file join $second {*}$path] cmrr_tt "tt vcm=0.7, 3sigma of * samples"] \
        [budget::bounds [file join $first {*}$path] cmrr_tt "tt vcm=1.3, 3sigma of * samples"]
} -result {{10.0 30.0} {10.0 30.0} {2.0 10.0}}

test budget-16 {the report line of one group} -body {
    budget::report input_pairs [budget_run input_pairs $budget_rows]
} -result [list "input_pairs            cmrr 3sigma   30.00 uV/V at vcm 0.7,   10.00 uV/V at vcm 1.3; offset 3sigma  1.200 mV"]

test budget-17 {a run without values fails} -body {
    budget::report input_pairs [budget_root {}]
} -returnCodes error -match glob -result {*cannot read*values.csv}

test budget-18 {a garbled value fails} -body {
    set rows [lreplace $budget_rows 1 1 {cmrr_tt {"tt vcm=0.7, 3sigma of 30 samples"} 4o.0 uV/V schematic}]
    budget::report input_pairs [budget_run input_pairs $rows]
} -returnCodes error -match glob -result {*gives '4o.0'*}

test budget-19 {a row with one bound fails} -body {
    budget::report input_pairs [budget_run input_pairs [lrange $budget_rows 1 end]]
} -returnCodes error -match glob -result {*holds 1 bounds for cmrr_tt*}

test budget-20 {a figure from an extracted netlist fails} -body {
    set rows [lreplace $budget_rows 6 6 {offset {"tt, 3sigma of 30 samples"} -1.5 mV extracted}]
    budget::report input_pairs [budget_run input_pairs $rows]
} -returnCodes error -match glob -result {*from the extracted, not the schematic*}

test budget-21 {the script refuses an unknown group} -body {
    run_script budget.tcl prepare input_pair
} -match glob -result {1 *unknown group 'input_pair'*}

# Run folder of a group whose offset row is missing, with the given sample figures
proc budget_flat_run {offsets} {
    set dir [budget_run gain_network [lrange $::budget_rows 0 5]]
    set index 0
    foreach offset $offsets {
        set folder [file join $dir build budget gain_network run spec offset tt_sample_[incr index]]
        file mkdir $folder
        set channel [open [file join $folder post.log] w]
        puts $channel "idd_ua = 21.15\nvos_mv = $offset"
        close $channel
    }
    return $dir
}

test budget-22 {a row that signoff leaves out because every sample is equal reads zero} -body {
    budget::report gain_network [budget_flat_run {-0.0021779 -0.0021779 -0.0021779}]
} -result [list "gain_network           cmrr 3sigma   30.00 uV/V at vcm 0.7,   10.00 uV/V at vcm 1.3; offset 3sigma  0.000 mV (all 3 samples equal)"]

test budget-23 {a missing row with samples that differ fails} -body {
    budget::report gain_network [budget_flat_run {-0.0021779 -0.0021779 0.0021779}]
} -returnCodes error -match glob -result {*no offset row*although its 3 samples differ}

test budget-24 {a missing row without samples fails} -body {
    budget::report gain_network [budget_flat_run {}]
} -returnCodes error -match glob -result {*no runs in*offset}
