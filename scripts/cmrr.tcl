# cmrr figure from the 50 Hz runs

source [file join [file dirname [info script]] wrdata.tcl]

namespace eval cmrr {}

# Signed common-mode gain referred to the input, in uV/V
proc cmrr::signed_uvv {adm acm} {
    if {[cx::abs $adm] == 0.0} {
        error "cmrr: differential gain is zero"
    }
    set ratio [cx::div $acm $adm]
    set sign [expr {[lindex $ratio 0] < 0.0 ? -1.0 : 1.0}]
    expr {1e6 * $sign * [cx::abs $ratio]}
}

proc cmrr::main {dir} {
    set params [wrdata::guarded_params $dir cmrr]
    if {[dict size $params] == 0} {
        return
    }
    set data [wrdata::load [file join $dir cmrr.dat]]
    set adm [wrdata::vector $data adm]
    set acm [wrdata::vector $data acm]
    if {[llength $adm] != 1 || [llength [lindex $adm 0]] != 2} {
        error "cmrr: expected one complex point at 50 Hz"
    }
    set adm [lindex $adm 0]
    set acm [lindex $acm 0]
    puts [format "adm_50hz = %.6g" [cx::abs $adm]]
    puts [format "cm_uvv = %.6g" [cmrr::signed_uvv $adm $acm]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {cmrr::main [wrdata::rundir $argv]} message]} {
        puts stderr $message
        exit 1
    }
}
