# Small flat extractions in the form Magic writes, for the wire-load tests

set folder [lindex $argv 0]
file mkdir $folder

set extractions {
    bias_ref {timestamp 0
version 8.3
tech ihp-sg13g2
style ngspice()
scale 1000 1 0.5
node "ib_a" 0 4000 0 0 m3 0 0
node "ib_b" 0 5000 0 0 m3 0 0
node "ib_d" 0 3000 0 0 m3 0 0
node "vss" 0 20000 0 0 m1 0 0
cap "ib_a" "ib_b" 500
}
    front_end {timestamp 0
version 8.3
tech ihp-sg13g2
style ngspice()
scale 1000 1 0.5
node "outp" 0 10000 0 0 m3 0 0
node "senp" 0 2000 0 0 m3 0 0
node "outn" 0 10000 0 0 m3 0 0
node "senn" 0 2500 0 0 m3 0 0
node "ib_a" 0 7000 0 0 m3 0 0
node "ib_b" 0 8000 0 0 m3 0 0
node "vss" 0 50000 0 0 m1 0 0
cap "outp" "senp" 1000
cap "outp" "vss" 3000
cap "senn" "outn" 1000
cap "vss" "outn" 2000
}
    diff_stage {timestamp 0
version 8.3
tech ihp-sg13g2
style ngspice()
scale 1000 1 0.5
node "inp" 0 1000 0 0 m4 0 0
node "inn" 0 1500 0 0 m4 0 0
node "out" 0 5000 0 0 m4 0 0
node "fb" 0 1000 0 0 m3 0 0
node "ib" 0 6000 0 0 m3 0 0
node "vss" 0 40000 0 0 m1 0 0
cap "out" "fb" 700
cap "ib" "vss" 400
}
    pace_bridge {timestamp 0
version 8.3
tech ihp-sg13g2
style ngspice()
scale 1000 1 0.5
node "outp" 0 30000 0 0 m5 0 0
equiv "outp" "Xfront.outp"
equiv "outp" "Xfront.senp"
equiv "outp" "Xdiff.inp"
node "outn" 0 31000 0 0 m5 0 0
equiv "outn" "Xfront.outn"
equiv "outn" "Xfront.senn"
equiv "outn" "Xdiff.inn"
node "ib_a" 0 20000 0 0 m5 0 0
equiv "ib_a" "Xbias.ib_a"
node "ib_b" 0 15000 0 0 m5 0 0
node "ib_d" 0 12000 0 0 m5 0 0
equiv "ib_d" "Xdiff.ib"
node "out" 0 9000 0 0 m5 0 0
equiv "out" "Xdiff.fb"
node "ref" 0 2000 0 0 m4 0 0
node "vss" 0 100000 0 0 m1 0 0
cap "outp" "vss" 4000
cap "Xdiff.inp" "vss" 500
cap "outn" "outp" 1500
cap "vss" "outn" 3000
cap "ib_a" "ib_b" 2000
cap "out" "ref" 1000
}
}

# write each cell's file
foreach {cell text} $extractions {
    set channel [open [file join $folder ${cell}_flat.ext] w]
    puts -nonewline $channel $text
    close $channel
}
