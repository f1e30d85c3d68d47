# Latch-up tie distance and wide-line spacing

source [file join [file dirname [info script]] gds.tcl]

namespace eval rules {
    variable layers {
        activ 1/0 psd 14/0 nsd_block 7/21 nwell 31/0 pwell_block 46/21 ind 27/0
        metal1 8/0 metal2 10/0 metal3 30/0 metal4 50/0 metal5 67/0 topmetal2 134/0
    }

    # rule, layer, width, run and space in um, and the layer whose area
    # is left out of the wide part
    variable spacing {
        {M1.e metal1 0.3 1.0 0.22 {}}
        {M1.f metal1 10.0 10.0 0.6 {}}
        {M2.e metal2 0.39 1.0 0.24 {}}
        {M2.f metal2 10.0 10.0 0.6 {}}
        {M3.e metal3 0.39 1.0 0.24 {}}
        {M3.f metal3 10.0 10.0 0.6 {}}
        {M4.e metal4 0.39 1.0 0.24 {}}
        {M4.f metal4 10.0 10.0 0.6 {}}
        {M5.e metal5 0.39 1.0 0.24 {}}
        {M5.f metal5 10.0 10.0 0.6 {}}
        {TM2.bR topmetal2 5.0 50.0 5.0 ind}
    }

    variable tolerance_um 0.005
    variable bin_um 5.0
    variable no_tie_um 1000000
    variable shown 5
}

# A region is a list of bands {y1 y2 {x1 x2 x3 x4 ...}}. Bands are sorted
# and disjoint, and the intervals of a band are sorted, disjoint and never
# touch, so touching or overlapping shapes end up as one merged area.
namespace eval region {}

# Append a band, joining it to the one below when it continues it
proc region::push {varname y1 y2 intervals} {
    upvar 1 $varname bands
    if {[llength $intervals] == 0 || $y2 <= $y1} {
        return
    }
    if {[llength $bands] > 0} {
        lassign [lindex $bands end] below_y1 below_y2 below
        if {$below_y2 == $y1 && $below eq $intervals} {
            lset bands end 1 $y2
            return
        }
    }
    lappend bands [list $y1 $y2 $intervals]
}

# Merge rectangles into a region. Coordinates become doubles, so that
# equal values always print alike and can serve as dict keys.
proc region::from_rects {rects} {
    set live {}
    set ys {}
    foreach rect $rects {
        lassign $rect x1 y1 x2 y2
        if {$x2 > $x1 && $y2 > $y1} {
            lappend live [list [expr {double($x1)}] [expr {double($y1)}] \
                [expr {double($x2)}] [expr {double($y2)}]]
            lappend ys [expr {double($y1)}] [expr {double($y2)}]
        }
    }
    set bands {}
    if {[llength $live] == 0} {
        return $bands
    }
    set ys [lsort -real -unique $ys]
    set sorted [lsort -real -index 1 $live]
    set count [llength $sorted]
    set next 0
    set active {}
    for {set k 0} {$k < [llength $ys] - 1} {incr k} {
        set bottom [lindex $ys $k]
        set top [lindex $ys [expr {$k + 1}]]

        # update the rectangles crossing this band
        set keep {}
        foreach rect $active {
            if {[lindex $rect 3] > $bottom} {
                lappend keep $rect
            }
        }
        set active $keep
        while {$next < $count && [lindex $sorted $next 1] <= $bottom} {
            lappend active [lindex $sorted $next]
            incr next
        }
        if {[llength $active] == 0} {
            continue
        }

        # merge their x intervals
        set intervals {}
        set open 0
        foreach rect [lsort -real -index 0 $active] {
            set a [lindex $rect 0]
            set b [lindex $rect 2]
            if {!$open} {
                set lo $a
                set hi $b
                set open 1
            } elseif {$a <= $hi} {
                set hi [expr {max($hi, $b)}]
            } else {
                lappend intervals $lo $hi
                set lo $a
                set hi $b
            }
        }
        lappend intervals $lo $hi
        region::push bands $bottom $top $intervals
    }
    return $bands
}

# Split a region into rectangles, joining equal intervals of touching bands
proc region::rects {region} {
    gds::band_rects $region
}

# Swap x and y
proc region::transpose {region} {
    set rects {}
    foreach rect [region::rects $region] {
        lassign $rect x1 y1 x2 y2
        lappend rects [list $y1 $x1 $y2 $x2]
    }
    return [region::from_rects $rects]
}

# Combine two interval lists with and, or or not
proc region::interval_op {op a b} {
    if {[llength $b] == 0} {
        if {$op eq "and"} {
            return {}
        }
        return $a
    }
    if {[llength $a] == 0} {
        if {$op eq "or"} {
            return $b
        }
        return {}
    }
    set cuts [lsort -real -unique [concat $a $b]]
    set count_a [llength $a]
    set count_b [llength $b]
    set ia 0
    set ib 0
    set out {}
    set start ""
    for {set i 0} {$i < [llength $cuts] - 1} {incr i} {
        set c [lindex $cuts $i]
        while {$ia < $count_a && [lindex $a [expr {$ia + 1}]] <= $c} {
            incr ia 2
        }
        while {$ib < $count_b && [lindex $b [expr {$ib + 1}]] <= $c} {
            incr ib 2
        }
        set in_a [expr {$ia < $count_a && [lindex $a $ia] <= $c}]
        set in_b [expr {$ib < $count_b && [lindex $b $ib] <= $c}]
        switch -- $op {
            and { set inside [expr {$in_a && $in_b}] }
            or { set inside [expr {$in_a || $in_b}] }
            not { set inside [expr {$in_a && !$in_b}] }
        }
        if {$inside && $start eq ""} {
            set start $c
        } elseif {!$inside && $start ne ""} {
            lappend out $start $c
            set start ""
        }
    }
    if {$start ne ""} {
        lappend out $start [lindex $cuts end]
    }
    return $out
}

# Combine two regions with and, or or not
proc region::combine {op a b} {
    set levels {}
    foreach band [concat $a $b] {
        lappend levels [lindex $band 0] [lindex $band 1]
    }
    set levels [lsort -real -unique $levels]
    set count_a [llength $a]
    set count_b [llength $b]
    set ia 0
    set ib 0
    set bands {}
    for {set k 0} {$k < [llength $levels] - 1} {incr k} {
        set y1 [lindex $levels $k]
        set y2 [lindex $levels [expr {$k + 1}]]
        while {$ia < $count_a && [lindex $a $ia 1] <= $y1} {
            incr ia
        }
        while {$ib < $count_b && [lindex $b $ib 1] <= $y1} {
            incr ib
        }
        set in_a {}
        if {$ia < $count_a && [lindex $a $ia 0] <= $y1} {
            set in_a [lindex $a $ia 2]
        }
        set in_b {}
        if {$ib < $count_b && [lindex $b $ib 0] <= $y1} {
            set in_b [lindex $b $ib 2]
        }
        region::push bands $y1 $y2 [region::interval_op $op $in_a $in_b]
    }
    return $bands
}

# Shrink every interval by h at both ends
proc region::shrink_x {region h} {
    set bands {}
    foreach band $region {
        lassign $band y1 y2 intervals
        set out {}
        foreach {a b} $intervals {
            if {$b - $a > 2 * $h} {
                lappend out [expr {$a + $h}] [expr {$b - $h}]
            }
        }
        region::push bands $y1 $y2 $out
    }
    return $bands
}

# Keep the parts wider than 2h in both directions, the union of every
# square of side 2h inside the region (the deck's sized(-w/2).sized(w/2))
proc region::wide {region h} {
    set eroded [region::transpose [region::shrink_x [region::transpose [region::shrink_x $region $h]] $h]]
    set rects {}
    foreach rect [region::rects $eroded] {
        lassign $rect x1 y1 x2 y2
        lappend rects [list [expr {$x1 - $h}] [expr {$y1 - $h}] [expr {$x2 + $h}] [expr {$y2 + $h}]]
    }
    return [region::from_rects $rects]
}

# Find the edges parallel to x, as {up down} dicts level -> intervals.
# An up edge has the outside above it.
proc region::edges {region} {
    set up [dict create]
    set down [dict create]
    set previous ""
    foreach band $region {
        lassign $band y1 y2 intervals
        if {$previous ne "" && [lindex $previous 1] == $y1} {
            set below [lindex $previous 2]
            set rise [region::interval_op not $below $intervals]
            set fall [region::interval_op not $intervals $below]
        } else {
            if {$previous ne ""} {
                dict set up [lindex $previous 1] [lindex $previous 2]
            }
            set rise {}
            set fall $intervals
        }
        if {[llength $rise] > 0} {
            dict set up $y1 $rise
        }
        if {[llength $fall] > 0} {
            dict set down $y1 $fall
        }
        set previous $band
    }
    if {$previous ne ""} {
        dict set up [lindex $previous 1] [lindex $previous 2]
    }
    return [list $up $down]
}

# Collect the intervals of the bands overlapping the open band y1 to y2
proc region::cover {region tops y1 y2} {
    set out {}
    for {set i [expr {[lsearch -sorted -real -bisect $tops $y1] + 1}]} {$i < [llength $region]} {incr i} {
        lassign [lindex $region $i] band_y1 band_y2 intervals
        if {$band_y1 >= $y2} {
            break
        }
        set out [region::interval_op or $out $intervals]
    }
    return $out
}

# Wide-line spacing follows the deck. A rule is broken where an edge of
# the layer faces an edge of the layer's wide part closer than the space,
# and the two run side by side over more than the run (the deck's
# projection limit). Only edges that face each other straight across are
# paired, which the projection limit implies, and where other metal lies
# in the gap that stretch is dropped from the run, in place of the deck's
# shielding. The deck, as KLayout runs it, also lets a wide line shield
# itself, so it misses two wide lines facing each other. The rule's own
# wording ("at least one line is wider") counts them, and so does this
# script. A notch of one polygon facing its own wide part counts as well.
# Each pair of facing edges counts once per rule.

# Find facing edge pairs along y, as {lo lo_edge hi hi_edge from to}
proc rules::facing {metal wide space run} {
    lassign [region::edges $metal] metal_up metal_down
    lassign [region::edges $wide] wide_up wide_down
    set tops {}
    foreach band $metal {
        lappend tops [lindex $band 1]
    }
    set down_levels [lsort -real [dict keys $metal_down]]
    set up_levels [lsort -real [dict keys $metal_up]]
    set found {}

    # pair wide up edges with metal down edges above, and the reverse
    foreach {side wide_edges same_edges other_edges levels} [list \
            1 $wide_up $metal_up $metal_down $down_levels \
            -1 $wide_down $metal_down $metal_up $up_levels] {
        dict for {y0 intervals} $wide_edges {
            if {![dict exists $same_edges $y0]} {
                continue
            }

            # keep the wide edge only where it is a metal edge as well
            set own [dict get $same_edges $y0]
            set real [region::interval_op and $intervals $own]
            if {[llength $real] == 0} {
                continue
            }

            # walk the metal edges within the space
            if {$side > 0} {
                set index [expr {[lsearch -sorted -real -bisect $levels $y0] + 1}]
            } else {
                set index [lsearch -sorted -real -bisect $levels $y0]
                if {$index >= 0 && [lindex $levels $index] == $y0} {
                    incr index -1
                }
            }
            for {set i $index} {$i >= 0 && $i < [llength $levels]} {incr i $side} {
                set y1 [lindex $levels $i]
                set gap [expr {$side * ($y1 - $y0)}]
                if {$gap >= $space} {
                    break
                }
                if {$gap <= 0} {
                    continue
                }
                set lo [expr {min($y0, $y1)}]
                set hi [expr {max($y0, $y1)}]
                set blocked [region::cover $metal $tops $lo $hi]
                foreach {c d} [dict get $other_edges $y1] {
                    foreach {a b} $real {
                        set from [expr {max($a, $c)}]
                        set to [expr {min($b, $d)}]
                        if {$to - $from <= $run} {
                            continue
                        }

                        # take the longest stretch with an empty gap
                        set best_from 0
                        set best_to 0
                        foreach {u v} [region::interval_op not [list $from $to] $blocked] {
                            if {$v - $u > $best_to - $best_from} {
                                set best_from $u
                                set best_to $v
                            }
                        }
                        if {$best_to - $best_from <= $run} {
                            continue
                        }

                        # name the pair by the two whole metal edges
                        foreach {p q} $own {
                            if {$p <= $a && $b <= $q} {
                                break
                            }
                        }
                        if {$side > 0} {
                            lappend found [list $y0 [list $p $q] $y1 [list $c $d] $best_from $best_to]
                        } else {
                            lappend found [list $y1 [list $c $d] $y0 [list $p $q] $best_from $best_to]
                        }
                    }
                }
            }
        }
    }
    return $found
}

# Find the violations of one rule, as {distance run x1 y1 x2 y2} in dbu
proc rules::spacing_rule {metal wide_source width run space} {
    set wide [region::wide $wide_source [expr {$width / 2.0}]]
    if {[llength $wide] == 0} {
        return {}
    }
    set places [dict create]
    foreach {axis along_metal along_wide} [list h $metal $wide \
            v [region::transpose $metal] [region::transpose $wide]] {
        foreach pair [rules::facing $along_metal $along_wide $space $run] {
            lassign $pair lo lo_edge hi hi_edge from to
            set key [list $axis $lo $lo_edge $hi $hi_edge]
            if {[dict exists $places $key]} {
                continue
            }
            if {$axis eq "h"} {
                set box [list $from $lo $to $hi]
            } else {
                set box [list $lo $from $hi $to]
            }
            dict set places $key [list [expr {$hi - $lo}] [expr {$to - $from}] {*}$box]
        }
    }
    return [dict values $places]
}

proc rules::rect_distance {x y rect} {
    lassign $rect x1 y1 x2 y2
    set dx [expr {$x < $x1 ? $x1 - $x : ($x > $x2 ? $x - $x2 : 0.0)}]
    set dy [expr {$y < $y1 ? $y1 - $y : ($y > $y2 ? $y - $y2 : 0.0)}]
    expr {hypot($dx, $dy)}
}

# Sort the tie rectangles into square bins
proc rules::tie_index {rects bin} {
    set bins [dict create]
    set imin Inf
    set imax -Inf
    set jmin Inf
    set jmax -Inf
    set index 0
    foreach rect $rects {
        lassign $rect x1 y1 x2 y2
        set i1 [expr {int(floor($x1 / $bin))}]
        set i2 [expr {int(floor($x2 / $bin))}]
        set j1 [expr {int(floor($y1 / $bin))}]
        set j2 [expr {int(floor($y2 / $bin))}]
        for {set i $i1} {$i <= $i2} {incr i} {
            for {set j $j1} {$j <= $j2} {incr j} {
                dict lappend bins "$i $j" $index
            }
        }
        set imin [expr {min($imin, $i1)}]
        set imax [expr {max($imax, $i2)}]
        set jmin [expr {min($jmin, $j1)}]
        set jmax [expr {max($jmax, $j2)}]
        incr index
    }
    return [dict create rects $rects bin $bin bins $bins range [list $imin $imax $jmin $jmax]]
}

# Find the nearest tie to a point, as {distance rectangle}
proc rules::nearest {index x y} {
    set rects [dict get $index rects]
    set best Inf
    set hit ""
    if {[llength $rects] <= 16} {
        foreach rect $rects {
            set d [rules::rect_distance $x $y $rect]
            if {$d < $best} {
                set best $d
                set hit $rect
            }
        }
        return [list $best $hit]
    }

    # search rings of bins outwards from the point's bin
    set bin [dict get $index bin]
    set bins [dict get $index bins]
    lassign [dict get $index range] imin imax jmin jmax
    set ci [expr {min(max(int(floor($x / $bin)), $imin), $imax)}]
    set cj [expr {min(max(int(floor($y / $bin)), $jmin), $jmax)}]
    for {set ring 0} {1} {incr ring} {
        for {set i [expr {max($ci - $ring, $imin)}]} {$i <= min($ci + $ring, $imax)} {incr i} {
            set side [expr {abs($i - $ci) == $ring}]
            for {set j [expr {max($cj - $ring, $jmin)}]} {$j <= min($cj + $ring, $jmax)} {incr j} {
                if {(!$side && abs($j - $cj) != $ring) || ![dict exists $bins "$i $j"]} {
                    continue
                }
                foreach k [dict get $bins "$i $j"] {
                    set rect [lindex $rects $k]
                    set d [rules::rect_distance $x $y $rect]
                    if {$d < $best} {
                        set best $d
                        set hit $rect
                    }
                }
            }
        }
        if {$ci - $ring <= $imin && $ci + $ring >= $imax && $cj - $ring <= $jmin && $cj + $ring >= $jmax} {
            break
        }

        # stop once nothing outside the searched square can be nearer
        set margin [expr {min($x - ($ci - $ring) * $bin, ($ci + $ring + 1) * $bin - $x,
            $y - ($cj - $ring) * $bin, ($cj + $ring + 1) * $bin - $y)}]
        if {$best <= $margin} {
            break
        }
    }
    return [list $best $hit]
}

# Find the N+ point farthest from every tie, as {distance {x y}} in dbu.
# Cells of the N+ area are split until their bounds meet. The distance at
# the centre is the lower bound, and the largest corner distance to the
# tie nearest the centre is the upper one, because the distance to one
# rectangle is convex. Every corner is evaluated exactly, and the result
# lies at most the tolerance (0.005 um) below the true largest distance.
proc rules::lu_b {nplus ties tolerance bin} {
    set index [rules::tie_index $ties $bin]
    set best -1.0
    set where {}
    foreach rect $nplus {
        lassign $rect x1 y1 x2 y2
        foreach {x y} [list $x1 $y1 $x2 $y1 $x1 $y2 $x2 $y2] {
            set d [lindex [rules::nearest $index $x $y] 0]
            if {$d > $best} {
                set best $d
                set where [list $x $y]
            }
        }
    }
    set stack $nplus
    while {[llength $stack] > 0} {
        set cell [lindex $stack end]
        set stack [lreplace $stack end end]
        lassign $cell x1 y1 x2 y2
        set cx [expr {($x1 + $x2) / 2.0}]
        set cy [expr {($y1 + $y2) / 2.0}]
        lassign [rules::nearest $index $cx $cy] d tie
        if {$d > $best} {
            set best $d
            set where [list $cx $cy]
        }
        set upper 0.0
        foreach {x y} [list $x1 $y1 $x2 $y1 $x1 $y2 $x2 $y2] {
            set upper [expr {max($upper, [rules::rect_distance $x $y $tie])}]
        }
        if {$upper <= $best + $tolerance} {
            continue
        }
        if {$x2 - $x1 >= $y2 - $y1} {
            lappend stack [list $x1 $y1 $cx $y2] [list $cx $y1 $x2 $y2]
        } else {
            lappend stack [list $x1 $y1 $x2 $cy] [list $x1 $cy $x2 $y2]
        }
    }
    return [list $best $where]
}

proc rules::say {text} {
    if {[string first " = " $text] >= 0} {
        error "rules: progress line '$text' would read as a figure"
    }
    puts "rules: $text"
    flush stdout
}

proc rules::main {argv} {
    variable layers
    variable spacing
    variable tolerance_um
    variable bin_um
    variable no_tie_um
    variable shown
    if {[llength $argv] < 1 || [llength $argv] > 2} {
        error "usage: tclsh rules.tcl FILE.gds ?TOPCELL?"
    }
    lassign $argv path top
    set started [clock milliseconds]

    # read and merge the layers
    set layout [gds::layout $path $top [dict values $layers]]
    set dbu [dict get $layout dbu_um]
    rules::say "read [dict get $layout count] shapes on the measured layers from $path, cell [dict get $layout top]"
    set region [dict create]
    dict for {name key} $layers {
        set rects {}
        if {[dict exists $layout dbu $key]} {
            set rects [dict get $layout dbu $key]
        }
        dict set region $name [region::from_rects $rects]
    }
    set figures {}

    # derive N+ and ties as the deck's common derivations do. pwell is
    # the layout not PWell.block not NWell, N+ is Activ not (pSD or
    # nSD.block) and pwell (nact_fet), and a tie is Activ and pSD and
    # pwell (ptap, which needs no contact). The deck's 1 nm ring along the
    # DigiSub border is left out of the pwell derivation. The deck itself
    # flags only N+ that no tie reaches at all, while every point of the
    # N+ area is measured here, as the rule is worded.
    set outside [region::combine or [dict get $region nwell] [dict get $region pwell_block]]
    set nactiv [region::combine not [dict get $region activ] \
        [region::combine or [dict get $region psd] [dict get $region nsd_block]]]
    set nplus [region::rects [region::combine not $nactiv $outside]]
    set ties [region::rects [region::combine not \
        [region::combine and [dict get $region activ] [dict get $region psd]] $outside]]
    rules::say "LU.b: [llength $nplus] N+ rectangles outside a well, [llength $ties] tie rectangles"

    # measure LU.b
    if {[llength $nplus] == 0} {
        rules::say "LU.b: no N+ active outside a well, so the distance is 0"
        lappend figures lu_b_max_um 0
    } elseif {[llength $ties] == 0} {
        rules::say "LU.b: N+ active outside a well but no substrate tie, printing $no_tie_um um so that the row fails"
        lappend figures lu_b_max_um $no_tie_um
    } else {
        lassign [rules::lu_b $nplus $ties [expr {$tolerance_um / $dbu}] [expr {$bin_um / $dbu}]] far point
        lassign $point x y
        rules::say [format "LU.b: farthest N+ point (%.3f, %.3f) um lies %.3f um from a tie" \
            [expr {$x * $dbu}] [expr {$y * $dbu}] [expr {$far * $dbu}]]
        lappend figures lu_b_max_um [format %.6g [expr {round($far * $dbu * 1000.0) / 1000.0}]]
    }

    # count wide-line spacing violations
    set total 0
    set per_layer [dict create]
    foreach rule $spacing {
        lassign $rule name layer width run space exclude
        set metal [dict get $region $layer]
        set source $metal
        if {$exclude ne ""} {
            set source [region::combine not $metal [dict get $region $exclude]]
        }
        set places [rules::spacing_rule $metal $source [expr {round($width / $dbu)}] \
            [expr {round($run / $dbu)}] [expr {round($space / $dbu)}]]
        dict incr per_layer $layer [llength $places]
        incr total [llength $places]
        foreach place [lrange $places 0 [expr {$shown - 1}]] {
            lassign $place distance length x1 y1 x2 y2
            rules::say [format "%s: space %.3f um (below %.3f) over a run of %.3f um, gap x %.3f to %.3f, y %.3f to %.3f" \
                $name [expr {$distance * $dbu}] $space [expr {$length * $dbu}] \
                [expr {$x1 * $dbu}] [expr {$x2 * $dbu}] [expr {$y1 * $dbu}] [expr {$y2 * $dbu}]]
        }
    }
    foreach layer {metal1 metal2 metal3 metal4 metal5 topmetal2} {
        lappend figures spacing_violations_$layer [dict get $per_layer $layer]
    }
    lappend figures spacing_violations $total

    # print the figures only once everything has run, also under the cell's name when given
    rules::say "done in [expr {([clock milliseconds] - $started) / 1000.0}] s"
    foreach {name value} $figures {
        puts "$name = $value"
    }
    if {$top ne ""} {
        foreach {name value} $figures {
            puts "${top}_$name = $value"
        }
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {rules::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
