# Flat extractions of the top level and of each leaf, for the wire loads

# Magic's hierarchical extraction of the top cell leaves out most of its own
# wires' capacitance to substrate (ib_a reads 4.5 fF there, against about
# 27 fF from the kit's area and fringe values), so the loads are taken as
# the flat whole less each leaf extracted flat on its own.
gds readonly true
gds read build/gds/pace_bridge.gds
file mkdir build/wire_loads
extract path build/wire_loads
foreach cell {pace_bridge bias_ref front_end diff_stage} {
    load $cell
    select top cell
    flatten ${cell}_flat
    load ${cell}_flat
    extract all
    puts "wire_loads: extracted $cell flat into build/wire_loads/${cell}_flat.ext"
}
quit -noprompt
