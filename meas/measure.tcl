# Converter measurements

package provide measure 1.0

namespace eval measure {
    variable target 625e9
    variable low_current 2e-6
    variable high_current 8e-6
}

proc measure::finite {value} {
    if {![string is double -strict $value]} {
        return 0
    }
    if {[catch {expr {abs(double($value)) < Inf}} result]} {
        return 0
    }
    return $result
}

proc measure::numbers {name values} {
    foreach value $values {
        if {![finite $value]} {
            error "measure: $name holds '$value', which is not a finite number"
        }
    }
}

# Read name = number lines from ngspice output
proc measure::figures {text {required {}}} {
    set found [dict create]
    set failed [dict create]
    foreach line [split $text \n] {
        # A measure that failed once is never trusted, since ngspice keeps its old value.
        if {[regexp -nocase {^\s*\.?meas\w*\s+\w+\s+(\w+)\s.*failed!} $line -> name]
                || [regexp -nocase {^\s*error:\s+measure\s+(\w+)} $line -> name]} {
            dict set failed [string tolower $name] failed
            continue
        }
        if {![regexp {^\s*([A-Za-z_]\w*)\s*=\s*(\S*)} $line -> name value]} {
            continue
        }
        set name [string tolower $name]
        if {[finite $value]} {
            dict set found $name [expr {double($value)}]
        } else {
            dict set failed $name $value
        }
    }

    # Check the required names
    foreach name $required {
        set name [string tolower $name]
        if {[dict exists $failed $name]} {
            set value [dict get $failed $name]
            if {$value eq ""} {
                set value "nothing"
            }
            error "measure: figure $name has no finite number (it read $value)"
        }
        if {![dict exists $found $name]} {
            error "measure: figure $name is missing"
        }
    }

    dict for {name value} $failed {
        dict unset found $name
    }
    return $found
}

# Gain error of the 2 to 8 uA slope in percent
proc measure::gain_error_pct {f2 f8} {
    variable target
    variable low_current
    variable high_current
    numbers "f(2 uA) and f(8 uA)" [list $f2 $f8]
    if {$f2 <= 0 || $f8 <= 0} {
        error "measure: frequencies must be positive (f(2 uA) $f2, f(8 uA) $f8)"
    }
    set slope [expr {($f8 - $f2) / ($high_current - $low_current)}]
    return [expr {($slope / $target - 1.0) * 100.0}]
}

# Deviation of each point from the best-fit line, share of full scale in percent
proc measure::deviations_pct {currents frequencies} {
    set count [llength $currents]
    if {$count != [llength $frequencies]} {
        error "measure: $count currents but [llength $frequencies] frequencies"
    }
    if {$count < 3} {
        error "measure: a straight-line fit needs at least three points, not $count"
    }
    numbers currents $currents
    numbers frequencies $frequencies

    # Fit the line by least squares
    set current_sum 0.0
    set frequency_sum 0.0
    foreach current $currents frequency $frequencies {
        set current_sum [expr {$current_sum + $current}]
        set frequency_sum [expr {$frequency_sum + $frequency}]
    }
    set current_mean [expr {$current_sum / $count}]
    set frequency_mean [expr {$frequency_sum / $count}]
    set spread 0.0
    set product 0.0
    foreach current $currents frequency $frequencies {
        set spread [expr {$spread + ($current - $current_mean) ** 2}]
        set product [expr {$product + ($current - $current_mean) * ($frequency - $frequency_mean)}]
    }
    if {$spread == 0} {
        error "measure: every current is the same, so no line can be fitted"
    }
    set slope [expr {$product / $spread}]
    set offset [expr {$frequency_mean - $slope * $current_mean}]

    # Take the full scale at the largest current
    set full_scale [expr {$offset + $slope * [tcl::mathfunc::max {*}$currents]}]
    if {$full_scale <= 0} {
        error "measure: the fitted line is not positive at full scale ($full_scale)"
    }

    set result {}
    foreach current $currents frequency $frequencies {
        lappend result [expr {($frequency - $offset - $slope * $current) / $full_scale * 100.0}]
    }
    return $result
}

# Largest deviation from the best-fit line, share of full scale in percent
proc measure::nonlinearity_pct {currents frequencies} {
    return [tcl::mathfunc::max {*}[lmap deviation [deviations_pct $currents $frequencies] {
        expr {abs($deviation)}
    }]]
}

# Value farthest from a target, or from an interval {low high}
proc measure::worst {values reference} {
    if {[llength $values] == 0} {
        error "measure: no values to judge"
    }
    numbers values $values
    numbers reference $reference
    switch [llength $reference] {
        1 {
            set low $reference
            set high $reference
        }
        2 {
            lassign $reference low high
            if {$low >= $high} {
                error "measure: interval '$reference' must be given as low and high"
            }
        }
        default {
            error "measure: reference '$reference' must be a target or an interval of two values"
        }
    }

    # An interval deviation is the distance past the nearer bound, negative inside.
    set chosen {}
    foreach value $values {
        set deviation [expr {max($low - $value, $value - $high)}]
        if {$chosen eq "" || $deviation > $largest} {
            set chosen $value
            set largest $deviation
        }
    }
    return $chosen
}
