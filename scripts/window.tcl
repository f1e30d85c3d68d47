# Supply-current working window by corner

namespace eval window {
    # Each window is the typical sample's current within 15 %. Losing one input
    # amplifier takes a quarter of the total, so a dead block falls outside.
    variable limits {
        tt      {21.1e-6 28.6e-6}
        ss_cold {15.3e-6 20.7e-6}
        ff_hot  {30.1e-6 40.7e-6}
    }

    # Temperature of each corner, and the windows of the rows that run a
    # corner's devices and passives at another temperature, the same way.
    # The current follows the temperature, so the corner's own window does not
    # apply there.
    variable temperatures {tt 27 ss_cold -40 ff_hot 125}
    variable crossings {
        {tt -40}      {17.3e-6 23.4e-6}
        {tt 125}      {26.6e-6 36.0e-6}
        {ss_cold 125} {23.8e-6 32.2e-6}
    }
}

# Window of a corner's devices and passives at a temperature, as {low high} in A
proc window::at {corner temperature} {
    variable limits
    variable temperatures
    variable crossings
    if {![dict exists $limits $corner]} {
        error "window: no supply-current window for corner '$corner'"
    }
    if {![string is double -strict $temperature]} {
        error "window: temperature '$temperature' is not a number"
    }
    if {$temperature == [dict get $temperatures $corner]} {
        return [dict get $limits $corner]
    }
    foreach {key window} $crossings {
        lassign $key name degrees
        if {$name eq $corner && $temperature == $degrees} {
            return $window
        }
    }
    error "window: no supply-current window for corner '$corner' at $temperature C"
}

# Window of the corner that signoff names in SIGNOFF_CORNER, at the temperature
# in SIGNOFF_TEMP where that is set, as {low high} in A
proc window::current {} {
    variable temperatures
    if {![info exists ::env(SIGNOFF_CORNER)]} {
        error "window: SIGNOFF_CORNER is not set"
    }
    set corner $::env(SIGNOFF_CORNER)
    if {![dict exists $temperatures $corner]} {
        error "window: no supply-current window for corner '$corner'"
    }
    set temperature [dict get $temperatures $corner]
    if {[info exists ::env(SIGNOFF_TEMP)]} {
        set temperature $::env(SIGNOFF_TEMP)
    }
    window::at $corner $temperature
}
