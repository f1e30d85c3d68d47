# Supply-current working window by corner

namespace eval window {
    # Each window is the typical sample's current within 15 %. Losing one input
    # amplifier takes a quarter of the total, so a dead block falls outside.
    variable limits {
        tt      {18.0e-6 24.3e-6}
        ss_cold {13.1e-6 17.7e-6}
        ff_hot  {25.6e-6 34.7e-6}
    }
}

# Window of the corner that signoff names in SIGNOFF_CORNER, as {low high} in A
proc window::current {} {
    variable limits
    if {![info exists ::env(SIGNOFF_CORNER)]} {
        error "window: SIGNOFF_CORNER is not set"
    }
    set corner $::env(SIGNOFF_CORNER)
    if {![dict exists $limits $corner]} {
        error "window: no supply-current window for corner '$corner'"
    }
    return [dict get $limits $corner]
}
