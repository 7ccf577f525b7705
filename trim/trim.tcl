# Trim code selection

package provide trim 1.0

namespace eval trim {
    variable target 625e9
    variable low_current 2e-6
    variable high_current 8e-6
    variable base_units 137
    variable mid_code 32
    variable last_code 63
}

proc trim::refuse {message} {
    return -code error -errorcode {TRIM REFUSED} "trim refused: $message"
}

proc trim::finite {value} {
    if {![string is double -strict $value]} {
        return 0
    }
    if {[catch {expr {abs(double($value)) < Inf}} result]} {
        return 0
    }
    return $result
}

proc trim::frequency {name value} {
    if {$value eq ""} {
        refuse "$name is missing"
    }
    if {![finite $value]} {
        refuse "$name is not a finite number ($value)"
    }
    if {$value <= 0} {
        refuse "$name must be positive ($value)"
    }
    return [expr {double($value)}]
}

proc trim::code {value} {
    variable last_code
    if {![string is integer -strict $value] || $value < 0 || $value > $last_code} {
        refuse "code '$value' is not an integer from 0 to $last_code"
    }
    return [expr {int($value)}]
}

proc trim::target_slope {value} {
    if {![finite $value] || $value <= 0} {
        refuse "target slope '$value' must be a positive finite number"
    }
    return [expr {double($value)}]
}

# Slope of one measured pair in Hz/A
proc trim::slope {f2 f8} {
    variable low_current
    variable high_current
    set f2 [frequency "f(2 uA)" $f2]
    set f8 [frequency "f(8 uA)" $f8]
    return [expr {($f8 - $f2) / ($high_current - $low_current)}]
}

# Fit 1/f = K/I + D through one pair
proc trim::fit {f2 f8} {
    variable low_current
    variable high_current
    set f2 [frequency "f(2 uA)" $f2]
    set f8 [frequency "f(8 uA)" $f8]

    # A ratio of 1 or less means no gain or swapped inputs, and 4 or more a negative delay.
    set ratio [expr {$f8 / $f2}]
    if {$ratio <= 1.0 || $ratio >= 4.0} {
        refuse [format "f(8 uA)/f(2 uA) is %.6g, outside the open interval 1 to 4" $ratio]
    }

    set gain [expr {(1.0 / $f2 - 1.0 / $f8) / (1.0 / $low_current - 1.0 / $high_current)}]
    set delay [expr {1.0 / $f8 - $gain / $high_current}]
    return [dict create gain $gain delay $delay]
}

# Predicted slope for one K and D
proc trim::model_slope {gain delay} {
    variable low_current
    variable high_current
    set f2 [expr {1.0 / ($gain / $low_current + $delay)}]
    set f8 [expr {1.0 / ($gain / $high_current + $delay)}]
    return [expr {($f8 - $f2) / ($high_current - $low_current)}]
}

# K at a code from K at a reference code
proc trim::law {gain reference code exponent} {
    variable base_units
    return [expr {$gain * pow(double($base_units + $reference) / ($base_units + $code), $exponent)}]
}

# Fit the law exponent between code 32 and another code
proc trim::exponent {f2 f8 code f2_code f8_code} {
    variable base_units
    variable mid_code
    set code [code $code]
    set mid [dict get [fit $f2 $f8] gain]
    set other [dict get [fit $f2_code $f8_code] gain]
    if {$code == $mid_code} {
        return 1.0
    }

    set exponent [expr {log($mid / $other) / log(double($base_units + $code) / ($base_units + $mid_code))}]
    if {![finite $exponent] || $exponent <= 0} {
        refuse [format "K moved the wrong way between codes %d and %d (law exponent %.4g)" $mid_code $code $exponent]
    }
    return $exponent
}

# Pick the code whose predicted slope is nearest the target
proc trim::best {gain reference exponent delay target} {
    variable low_current
    variable high_current
    variable base_units
    variable last_code

    # Solve for the K that meets the target on the branch where the slope falls with K.
    set a [expr {1.0 / $high_current}]
    set b [expr {1.0 / $low_current}]
    set c [expr {$target * ($high_current - $low_current)}]
    set linear [expr {($b - $a) - $c * ($a + $b) * $delay}]
    set discriminant [expr {$linear * $linear - 4.0 * $c * $c * $a * $b * $delay * $delay}]
    if {$discriminant < 0 || $linear <= 0} {
        refuse [format "no K reaches %.6g Hz/A with a delay of %.4g s" $target $delay]
    }
    set needed [expr {($linear + sqrt($discriminant)) / (2.0 * $c * $a * $b)}]

    # Refuse a target off the code range
    set continuous [expr {($base_units + $reference) * pow($gain / $needed, 1.0 / $exponent) - $base_units}]
    if {![finite $continuous] || $continuous < -0.5 || $continuous > $last_code + 0.5} {
        refuse [format "the target needs code %.2f, off the range 0 to %d" $continuous $last_code]
    }

    # Search every code
    set chosen -1
    for {set code 0} {$code <= $last_code} {incr code} {
        set miss [expr {abs([model_slope [law $gain $reference $code $exponent] $delay] - $target)}]
        if {$chosen < 0 || $miss < $nearest} {
            set chosen $code
            set nearest $miss
        }
    }
    return $chosen
}

# First prediction from the pair at code 32
proc trim::predict {f2 f8 {target {}}} {
    variable mid_code
    if {$target eq ""} {
        set target $::trim::target
    }
    set target [target_slope $target]
    set fitted [fit $f2 $f8]
    return [best [dict get $fitted gain] $mid_code 1.0 [dict get $fitted delay] $target]
}

# Final code from the pairs at code 32 and at the predicted code
proc trim::refine {f2 f8 code f2_code f8_code {target {}}} {
    if {$target eq ""} {
        set target $::trim::target
    }
    set target [target_slope $target]
    set code [code $code]
    set exponent [exponent $f2 $f8 $code $f2_code $f8_code]
    set fitted [fit $f2_code $f8_code]
    return [best [dict get $fitted gain] $code $exponent [dict get $fitted delay] $target]
}

# Neighbour across the target, or the code itself at the ends
proc trim::neighbour {code slope {target {}}} {
    variable last_code
    if {$target eq ""} {
        set target $::trim::target
    }
    set target [target_slope $target]
    set code [code $code]
    if {![finite $slope]} {
        refuse "slope at code $code is not a finite number ($slope)"
    }
    if {$slope < $target && $code < $last_code} {
        return [expr {$code + 1}]
    }
    if {$slope > $target && $code > 0} {
        return [expr {$code - 1}]
    }
    return $code
}

# Keep the code whose measured slope is nearer the target
proc trim::nearer {code slope other other_slope {target {}}} {
    if {$target eq ""} {
        set target $::trim::target
    }
    set target [target_slope $target]
    set code [code $code]
    set other [code $other]
    foreach {name value} [list $code $slope $other $other_slope] {
        if {![finite $value]} {
            refuse "slope at code $name is not a finite number ($value)"
        }
    }
    if {abs($other_slope - $target) < abs($slope - $target)} {
        return $other
    }
    return $code
}
