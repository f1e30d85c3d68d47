# model testbench: block runs, model parameters, Verilog-A model

source [file join [file dirname [info script]] wrdata.tcl]
source [file join [file dirname [info script]] gain.tcl]
source [file join [file dirname [info script]] cmrr.tcl]

namespace eval model {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable f50 50.0

    # Nets of the whole amplifier that the blocks are read at: each input
    # amplifier's inputs and output, the difference stage's summing nodes and out
    variable nets {
        pa v(inp) na v(xdut.xfront_fbp) outa v(xdut.outp)
        pb v(inn) nb v(xdut.xfront_fbn) outb v(xdut.outn)
        np v(xdut.xdiff_np) nn v(xdut.xdiff_nn) out v(out)
    }
}

proc model::net {name} {
    variable nets
    dict get $nets $name
}

# DC gain and dominant pole of a gain read near 50 Hz. A two-pole gain has
# 1/A = 1/A0 + j f / (A0 fp1) well below its second pole.
proc model::dominant_pole {gain50 {frequency ""}} {
    variable f50
    if {$frequency eq ""} {
        set frequency $f50
    }
    lassign [cx::div {1.0 0.0} $gain50] real imaginary
    if {$real <= 0.0} {
        error "model: the gain at 50 Hz ([cx::abs $gain50]) has a non-positive real part, so it is no amplifier's"
    }
    if {$imaginary <= 0.0} {
        error "model: the gain at 50 Hz lags by no phase, so its dominant pole is not below the sweep"
    }
    set a0 [expr {1.0 / $real}]
    return [list $a0 [expr {$frequency / ($a0 * $imaginary)}]]
}

# Gain of the model's two-pole amplifier at frequency f
proc model::two_pole_gain {a0 fp1 fp2 f} {
    set denominator [cx::mul [list 1.0 [expr {$f / $fp1}]] [list 1.0 [expr {$f / $fp2}]]]
    cx::div [list $a0 0.0] $denominator
}

# Second pole from the phase at the unity-gain frequency of a swept gain
proc model::second_pole {frequency gain a0 fp1} {
    set previous_f ""
    foreach f $frequency value $gain {
        set magnitude [cx::abs $value]
        if {$previous_f ne "" && $previous_m >= 1.0 && $magnitude < 1.0} {
            set share [expr {log($previous_m) / log($previous_m / $magnitude)}]
            set unity [expr {exp(log($previous_f) + $share * (log($f) - log($previous_f)))}]
            set phase [expr {[cx::arg $previous_v] + $share * ([cx::arg $value] - [cx::arg $previous_v])}]
            set lag [expr {-$phase - atan($unity / $fp1)}]
            if {$lag <= 0.01} {
                return [expr {100.0 * $unity}]
            }
            if {$lag >= 1.55} {
                error "model: the gain lags by [expr {$lag * 180 / acos(-1)}] deg beyond its dominant pole at unity gain"
            }
            return [expr {$unity / tan($lag)}]
        }
        set previous_f $f
        set previous_m $magnitude
        set previous_v $value
    }
    error "model: the swept gain never falls through unity"
}

# Input error that the model adds at the + input: out/A - (v+ - v-)
proc model::input_error {out plus minus gain} {
    cx::sub [cx::div $out $gain] [cx::sub $plus $minus]
}

# Tap fraction (tap - other) / (input - other) of a divider, complex
proc model::tap_fraction {input tap other} {
    cx::div [cx::sub $tap $other] [cx::sub $input $other]
}

# Shares h and k of a tap driven from two inputs, tap = h x + k y, from two tests
# given as {x y tap}, complex
proc model::two_inputs {first second} {
    lassign $first x1 y1 t1
    lassign $second x2 y2 t2
    set determinant [cx::sub [cx::mul $x1 $y2] [cx::mul $y1 $x2]]
    if {[cx::abs $determinant] < 1e-12 * [cx::abs $x1] * [cx::abs $y2] + 1e-300} {
        error "model: the two divider tests do not tell its inputs apart"
    }
    list [cx::div [cx::sub [cx::mul $t1 $y2] [cx::mul $y1 $t2]] $determinant] \
        [cx::div [cx::sub [cx::mul $x1 $t2] [cx::mul $t1 $x2]] $determinant]
}

# Ratio h / (1 - h) of the two resistors that give the tap fraction h
proc model::ratio {fraction} {
    if {$fraction <= 0.0 || $fraction >= 1.0} {
        error "model: a tap fraction of $fraction belongs to no divider"
    }
    expr {$fraction / (1.0 - $fraction)}
}

# Least-squares polynomial coefficients c0..cN of y against x
proc model::polyfit {xs ys order} {
    if {[llength $xs] != [llength $ys] || [llength $xs] <= $order} {
        error "model: a fit of order $order needs more than $order points, got [llength $xs]"
    }
    set scale 0.0
    foreach x $xs {
        set scale [expr {max($scale, abs($x))}]
    }
    if {$scale == 0.0} {
        error "model: the fit's abscissa does not move"
    }

    # normal equations on x/scale
    set size [expr {$order + 1}]
    for {set i 0} {$i < $size} {incr i} {
        for {set j 0} {$j <= $size} {incr j} {
            set m($i,$j) 0.0
        }
    }
    foreach x $xs y $ys {
        set t [expr {$x / $scale}]
        for {set i 0} {$i < $size} {incr i} {
            for {set j 0} {$j < $size} {incr j} {
                set m($i,$j) [expr {$m($i,$j) + pow($t, $i + $j)}]
            }
            set m($i,$size) [expr {$m($i,$size) + $y * pow($t, $i)}]
        }
    }

    # solve by elimination with partial pivoting
    for {set k 0} {$k < $size} {incr k} {
        set pivot $k
        for {set i [expr {$k + 1}]} {$i < $size} {incr i} {
            if {abs($m($i,$k)) > abs($m($pivot,$k))} {
                set pivot $i
            }
        }
        if {abs($m($pivot,$k)) < 1e-300} {
            error "model: the fit is singular"
        }
        for {set j 0} {$j <= $size} {incr j} {
            set swap $m($k,$j)
            set m($k,$j) $m($pivot,$j)
            set m($pivot,$j) $swap
        }
        for {set i [expr {$k + 1}]} {$i < $size} {incr i} {
            set factor [expr {$m($i,$k) / $m($k,$k)}]
            for {set j $k} {$j <= $size} {incr j} {
                set m($i,$j) [expr {$m($i,$j) - $factor * $m($k,$j)}]
            }
        }
    }
    set coefficients [lrepeat $size 0.0]
    for {set i [expr {$size - 1}]} {$i >= 0} {incr i -1} {
        set sum $m($i,$size)
        for {set j [expr {$i + 1}]} {$j < $size} {incr j} {
            set sum [expr {$sum - $m($i,$j) * [lindex $coefficients $j]}]
        }
        lset coefficients $i [expr {$sum / $m($i,$i)}]
    }

    # undo the scaling
    set result {}
    for {set i 0} {$i < $size} {incr i} {
        lappend result [expr {[lindex $coefficients $i] / pow($scale, $i)}]
    }
    return $result
}

# Value of a single-row record
proc model::point {data name} {
    set values [wrdata::vector $data $name]
    if {[llength $values] != 1} {
        error "model: expected one point of $name, got [llength $values]"
    }
    lindex $values 0
}

# Input errors out/A0 - (v+ - v-) at each point of a DC record
proc model::dc_errors {record plus minus out a0} {
    lmap o [wrdata::vector $record $out] p [wrdata::vector $record $plus] m [wrdata::vector $record $minus] {
        expr {$o / $a0 - ($p - $m)}
    }
}

# Parameters of one input amplifier from its pins: plus, minus and out
proc model::amplifier {suffix plus minus out op cm dm sweep dc levels} {
    variable f50
    set f_dm [model::point $dm [dict get $dm __scale]]
    set gain50 [cx::div [model::point $dm $out] [cx::sub [model::point $dm $plus] [model::point $dm $minus]]]
    lassign [model::dominant_pole $gain50 $f_dm] a0 fp1

    set frequency [wrdata::vector $sweep [dict get $sweep __scale]]
    set gain {}
    foreach o [wrdata::vector $sweep $out] p [wrdata::vector $sweep $plus] m [wrdata::vector $sweep $minus] {
        lappend gain [cx::div $o [cx::sub $p $m]]
    }
    set fp2 [model::second_pole $frequency $gain $a0 $fp1]

    # refit with the second pole divided out, so the model's gain at 50 Hz is the measured one
    lassign [model::dominant_pole [cx::mul $gain50 [list 1.0 [expr {$f_dm / $fp2}]]] $f_dm] a0 fp1
    set model_gain [model::two_pole_gain $a0 $fp1 $fp2 $f50]

    # offset and own common-mode error
    set out0 [model::point $op $out]
    set vos [lindex [model::dc_errors $op $plus $minus $out $a0] 0]
    set error50 [model::input_error [model::point $cm $out] [model::point $cm $plus] [model::point $cm $minus] $model_gain]
    lassign [cx::div $error50 [model::point $cm $plus]] cm_re cm_im

    # input error against output over the DC sweep, and its curvature against the common mode
    set shifts [lmap o [wrdata::vector $dc $out] {expr {$o - $out0}}]
    lassign [model::polyfit $shifts [model::dc_errors $dc $plus $minus $out $a0] 3] - - nl2 nl3
    set cm2 [lindex [model::polyfit [wrdata::vector $levels $plus] [model::dc_errors $levels $plus $minus $out $a0] 2] 2]

    dict create a0_$suffix $a0 fp1_$suffix $fp1 fp2_$suffix $fp2 vos_$suffix $vos \
        cm_$suffix $cm_re cmq_$suffix $cm_im cm2_$suffix $cm2 nl2_$suffix $nl2 nl3_$suffix $nl3 out0_$suffix $out0
}

# Parameters of the difference stage from its inputs (the first-stage
# outputs), its inner nodes np and nn, and out
proc model::difference {op cm dm sweep dc levels swing} {
    set dp [model::net outa]
    set dn [model::net outb]
    set np [model::net np]
    set nn [model::net nn]
    set out [model::net out]
    set tap_p [model::tap_fraction [model::point $cm $dp] [model::point $cm $np] {0.0 0.0}]
    lassign [model::two_inputs [list [model::point $cm $dn] [model::point $cm $out] [model::point $cm $nn]] \
        [list [model::point $dm $dn] [model::point $dm $out] [model::point $dm $nn]]] tap_n share_out

    # opamp_out as in model::amplifier, over np and nn
    set params [model::amplifier d $np $nn $out $op $cm $dm $sweep $dc $levels]

    # swing
    set outs [wrdata::vector $swing $out]
    set vol [tcl::mathfunc::min {*}$outs]
    set voh [tcl::mathfunc::max {*}$outs]
    if {$voh - $vol < 2.0} {
        error "model: the difference stage swings only from $vol to $voh V"
    }

    dict merge $params [dict create r21 [model::ratio [lindex $tap_n 0]] h21q [lindex $tap_n 1] k21q [lindex $share_out 1] \
        r43 [model::ratio [lindex $tap_p 0]] h43q [lindex $tap_p 1] np0 [model::point $op $np] vol $vol voh $voh]
}

# Rf/Rg on each side of the gain network, from the ends of the differential
# DC sweep. At rest no current flows through Rg, so only the change between
# the ends carries the ratio, and it also cancels the offsets.
proc model::network {dc} {
    foreach name {outa na nb outb} {
        set values [wrdata::vector $dc [model::net $name]]
        set first($name) [lindex $values 0]
        set last($name) [lindex $values end]
    }
    set across [expr {($last(na) - $last(nb)) - ($first(na) - $first(nb))}]
    if {abs($across) < 1e-3} {
        error "model: the DC sweep moves the voltage across Rg by only $across V"
    }
    dict create rf_a [expr {(($last(outa) - $last(na)) - ($first(outa) - $first(na))) / $across}] \
        rf_b [expr {(($last(nb) - $last(outb)) - ($first(nb) - $first(outb))) / $across}]
}

# Rows of a record, by index, as a record of their own
proc model::rows {data indices} {
    set result [dict create]
    dict for {name values} $data {
        if {$name eq "__scale"} {
            dict set result $name $values
        } else {
            dict set result $name [lmap index $indices {lindex $values $index}]
        }
    }
    return $result
}

# Row of a record at one value of its scale, failing when no row lies within tolerance
proc model::row_at {data value tolerance} {
    set scale [wrdata::vector $data [dict get $data __scale]]
    set best ""
    set index 0
    foreach point $scale {
        set distance [expr {abs([lindex $point 0] - $value)}]
        if {$best eq "" || $distance < $best} {
            set best $distance
            set nearest $index
        }
        incr index
    }
    if {$best > $tolerance} {
        error "model: the record has no point at $value of its [dict get $data __scale]"
    }
    model::rows $data [list $nearest]
}

# Rows of a record whose scale lies within +-limit
proc model::rows_within {data limit} {
    set indices {}
    set index 0
    foreach point [wrdata::vector $data [dict get $data __scale]] {
        if {abs($point) <= $limit} {
            lappend indices $index
        }
        incr index
    }
    model::rows $data $indices
}

# Every model parameter from the block records in dir. The operating point
# is the middle of the DC sweep, the 50 Hz differential point one of the
# swept points, and the output swing the whole DC sweep.
proc model::parameters {dir vcm} {
    set cm [wrdata::load [file join $dir blocks_cm.dat]]
    set sweep [wrdata::load [file join $dir blocks_dm_sweep.dat]]
    set wide [wrdata::load [file join $dir blocks_dc.dat]]
    set levels [wrdata::load [file join $dir blocks_vcm.dat]]
    set dm [model::row_at $sweep 50.0 0.05]
    set op [model::row_at $wide 0.0 1e-9]
    set dc [model::rows_within $wide 5.000001e-3]

    set params [model::network $dc]
    foreach suffix {a b} {
        set params [dict merge $params [model::amplifier $suffix [model::net p$suffix] [model::net n$suffix] \
            [model::net out$suffix] $op $cm $dm $sweep $dc $levels]]
    }
    set params [dict merge $params [model::difference $op $cm $dm $sweep $dc $levels $wide]]
    dict set params vcm0 $vcm
    dict set params idd [model::point $op idd]
    return $params
}

# Write a file, replacing it
proc model::write {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Run one ngspice deck in dir, failing on any error it reports
proc model::ngspice {dir deck} {
    set log [file rootname $deck].log
    set status [catch {exec ngspice -b $deck >& $log} message]
    set text [wrdata::slurp $log ngspice]
    if {$status || [regexp -line {^(Error|.*[Ee]rror:|.*Simulation interrupted)} $text line]} {
        error "model: ngspice failed on $deck in $dir: [expr {[info exists line] ? $line : $message}]"
    }
}

# Block testbench with this run's header and the drawn whole's netlist in front
proc model::block_deck {dir header netlist} {
    variable root
    set body [wrdata::slurp [file join $root benches model_blocks.sp] model]
    set lines [lrange [split $body \n] 1 end]
    model::write [file join $dir blocks.sp] [join [list "* pace_bridge model block runs" \
        ".include $header" ".include $netlist" {*}$lines] \n]
}

# The model's .model line
proc model::card {params} {
    set text ".model pbmodel pace_bridge_model"
    foreach name [lsort [dict keys $params]] {
        append text [format "\n+ %s=%.12g" $name [dict get $params $name]]
    }
    return "$text\n"
}

# Circuit of the model testbench, fed and loaded as the whole amplifier's benches
proc model::circuit {vdd vcm {common_mode ""}} {
    if {$common_mode eq ""} {
        set common_mode "dc $vcm ac 0"
    }
    string map [list @VDD@ $vdd @CM@ $common_mode] {.include model.card

* supply and enable
Vdd vdd 0 @VDD@
Ven en 0 @VDD@

* bridge model
Vcm cm 0 @CM@
Vdp bp cm dc 0 ac 0.5
Edn bn cm bp cm -1
Rbp bp inp 1.75k
Rbn bn inn 1.75k

* reference and load
Vref refsource 0 1.5
Rref refsource ref 10
Cload out 0 10p
Rload out 0 1Meg

Nmodel vdd 0 inp inn ref en out pbmodel
}
}

# Start of a control section that loads the compiled model
proc model::control {osdi} {
    return ".control\npre_osdi $osdi\nset numdgt=12\nset wr_singlescale\nset wr_vecnames\n"
}

# Testbench of the model for the bench's figures
proc model::model_deck {dir osdi vdd vcm} {
    model::write [file join $dir model.sp] "* pace_bridge model testbench\n[model::circuit $vdd $vcm]\n[model::control $osdi][string trimleft {
* rest
op
let idd = -i(vdd)
let out = v(out)
let ref = v(ref)
wrdata model_op.dat idd out ref

* +-10 mV differential
dc vdp -5m 5m 0.5m
let vdiff = v(bp) - v(bn)
let out = v(out)
wrdata model_dc.dat vdiff out

* differential, then common mode, at 50 Hz
ac lin 1 50 50
let adm = v(out) / (v(bp) - v(bn))
alter @vdp[acmag] = 0
alter @vcm[acmag] = 1
ac lin 1 50 50
let acm = v(out) / v(cm)
let adm = ac1.adm
wrdata model_cmrr.dat adm acm

* bandwidth
alter @vcm[acmag] = 0
alter @vdp[acmag] = 0.5
ac dec 20 10 10Meg
let adm = v(out) / (v(bp) - v(bn))
wrdata model_ac.dat adm
.endc
.end
}]"
}

# Figures of the model run
proc model::figures {dir} {
    set op [wrdata::load [file join $dir model_op.dat]]
    set dc [wrdata::load [file join $dir model_dc.dat]]
    set gain [gain::slope [wrdata::vector $dc vdiff] [wrdata::vector $dc out]]
    set data [wrdata::load [file join $dir model_cmrr.dat]]
    set cm [cmrr::signed_uvv [model::point $data adm] [model::point $data acm]]
    set ac [wrdata::load [file join $dir model_ac.dat]]
    set bandwidth [gain::bandwidth [wrdata::vector $ac [dict get $ac __scale]] [wrdata::vector $ac adm]]
    set offset [expr {([model::point $op out] - [model::point $op ref]) / $gain}]
    dict create cm_uvv $cm gain $gain bw_khz [expr {$bandwidth / 1e3}] vos_mv [expr {$offset * 1e3}] \
        idd_ua [expr {[model::point $op idd] * 1e6}]
}

# Environment value that signoff sets, failing when it is absent
proc model::setting {name} {
    if {![info exists ::env(SIGNOFF_$name)] || $::env(SIGNOFF_$name) eq ""} {
        error "model: SIGNOFF_$name is not set; run this testbench through signoff"
    }
    return $::env(SIGNOFF_$name)
}

proc model::main {} {
    variable root
    set dir [model::setting DIR]
    set header [model::setting HEADER]
    set netlist [model::setting NETLIST]
    set vdd [model::setting VDD]
    set vcm [model::setting VCM]
    set osdi [file join $root build model pace_bridge.osdi]
    if {![file readable $osdi]} {
        error "model: $osdi is missing; build it with make model"
    }

    # run the blocks
    puts "model: block runs at $::env(SIGNOFF_CORNER), vcm $vcm"
    model::block_deck $dir $header $netlist
    cd $dir
    model::ngspice $dir blocks.sp
    set params [model::parameters $dir $vcm]
    model::write model.card [model::card $params]

    # run the model
    puts "model: Verilog-A model"
    model::model_deck $dir $osdi $vdd $vcm
    model::ngspice $dir model.sp
    dict for {name value} [model::figures $dir] {
        puts [format "%s = %.6g" $name $value]
    }
    foreach name {cm_a cm_b cm_d} {
        puts [format "%s_uvv = %.6g" $name [expr {1e6 * [dict get $params $name]}]]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {model::main} message]} {
        puts stderr $message
        exit 1
    }
}
