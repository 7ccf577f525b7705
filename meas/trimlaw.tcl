# Trim law figures

namespace eval trimlaw {
    variable codes 64
    variable middle 32
}

# Step and span of R_bias from the force and sense levels of every code
proc trimlaw::figures {forces senses} {
    variable codes
    variable middle
    if {[llength $forces] != $codes || [llength $senses] != $codes} {
        error "trimlaw: expected $codes force and sense levels, got [llength $forces] and [llength $senses]"
    }

    # R_bias in units of the fixed string, from I_T = force / R_string
    set resistances {}
    foreach force $forces sense $senses {
        if {![string is double -strict $force] || ![string is double -strict $sense] || $force <= 0 || $sense <= 0} {
            error "trimlaw: levels must be positive numbers, got force $force and sense $sense"
        }
        lappend resistances [expr {double($sense) / $force}]
    }
    set reference [lindex $resistances $middle]

    # Take the largest step either way
    set step 0.0
    for {set code 1} {$code < $codes} {incr code} {
        set change [expr {abs([lindex $resistances $code] - [lindex $resistances $code-1]) / $reference * 100}]
        set step [expr {max($step, $change)}]
    }
    return [dict create \
        step_pct $step \
        span_below_pct [expr {($reference - [lindex $resistances 0]) / $reference * 100}] \
        span_above_pct [expr {([lindex $resistances end] - $reference) / $reference * 100}]]
}
