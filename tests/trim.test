# Trim procedure tests

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
source [file join $here .. trim trim.tcl]

# Synthetic converter with C = 2 pF and V_HYST scaled by the law
proc converter_frequency {vhyst delay law code current} {
    set gain [expr {2 * 2e-12 * $vhyst * pow(169.0 / (137 + $code), $law)}]
    return [expr {1.0 / ($gain / $current + $delay)}]
}

proc converter_pair {vhyst delay law code} {
    list [converter_frequency $vhyst $delay $law $code 2e-6] \
        [converter_frequency $vhyst $delay $law $code 8e-6]
}

proc converter_slope {vhyst delay law code} {
    lassign [converter_pair $vhyst $delay $law $code] f2 f8
    return [expr {($f8 - $f2) / 6e-6}]
}

# Try every code of the converter
proc brute_force {vhyst delay law {target 625e9}} {
    set best {}
    for {set code 0} {$code < 64} {incr code} {
        set miss [expr {abs([converter_slope $vhyst $delay $law $code] - $target)}]
        if {$best eq "" || $miss < $smallest} {
            set best $code
            set smallest $miss
        }
    }
    return $best
}

# Run the whole procedure on the converter
proc full_trim {vhyst delay law} {
    lassign [converter_pair $vhyst $delay $law 32] f2 f8
    set predicted [trim::predict $f2 $f8]
    set final [trim::refine $f2 $f8 $predicted {*}[converter_pair $vhyst $delay $law $predicted]]
    set slope [converter_slope $vhyst $delay $law $final]
    set neighbour [trim::neighbour $final $slope]
    set kept [trim::nearer $final $slope $neighbour [converter_slope $vhyst $delay $law $neighbour]]
    return [list $predicted $final $kept]
}

proc read_cases {name} {
    set channel [open [file join $::here cases $name] r]
    set rows {}
    foreach line [split [read $channel] \n] {
        if {[string trim $line] eq "" || [string match #* $line]} {
            continue
        }
        lappend rows $line
    }
    close $channel
    if {![llength $rows]} {
        error "no cases in $name"
    }
    return $rows
}

# Known answers
test synthetic-1.1 {the synthetic converter gives the hand-computed frequencies} -body {
    lassign [converter_pair 0.38 8e-9 1.0 32] f2 f8
    list [format %.2f $f2] [format %.2f $f8]
} -result {1302083.33 5050505.05}

test known-1.1 {code 32 is kept for 0.38 V and 8 ns} -body {
    trim::predict 1302083.33 5050505.05
} -result 32

test known-1.2 {a near-ideal converter takes the code that its K needs} -body {
    # With D near zero the slope is 1/K, so code 45.2 is wanted.
    set gain [expr {(137 + 45.2) / (169 * 625e9)}]
    set delay 1e-15
    trim::predict [expr {1.0 / ($gain / 2e-6 + $delay)}] [expr {1.0 / ($gain / 8e-6 + $delay)}]
} -result 45

test known-1.3 {the fit returns K and D of the converter} -body {
    set fitted [trim::fit {*}[converter_pair 0.38 8e-9 1.0 32]]
    list [format %.6g [dict get $fitted gain]] [format %.6g [dict get $fitted delay]]
} -result {1.52e-12 8e-09}

test known-1.4 {the slope of a pair is in Hz/A} -body {
    format %.6g [trim::slope 1.25e6 5e6]
} -result 6.25e+11

test known-1.5 {the law exponent is recovered between two codes} -body {
    lassign [converter_pair 0.42 8e-9 1.1 32] f2 f8
    format %.9f [trim::exponent $f2 $f8 50 {*}[converter_pair 0.42 8e-9 1.1 50]]
} -result 1.100000000

test known-1.6 {the law exponent stays 1 when the second code is 32} -body {
    lassign [converter_pair 0.42 8e-9 1.1 32] f2 f8
    trim::exponent $f2 $f8 32 $f2 $f8
} -result 1.0

# Synthetic converters against brute force
test sweep-1.1 {every case of converters.txt trims to the brute-force code} -body {
    set misses {}
    foreach row [read_cases converters.txt] {
        lassign $row vhyst delay law
        set best [brute_force $vhyst $delay $law]
        lassign [full_trim $vhyst $delay $law] predicted final kept
        if {$final != $best || $kept != $best} {
            lappend misses "$row: refined $final, kept $kept, best $best"
        }
        if {$law == 1.0 && $predicted != $best} {
            lappend misses "$row: predicted $predicted, best $best"
        }
    }
    set misses
} -result {}

test sweep-1.2 {a law exponent of 1.1 or 0.9 moves the first prediction off the best code} -body {
    set moved 0
    foreach row [read_cases converters.txt] {
        lassign $row vhyst delay law
        if {$law != 1.0 && [lindex [full_trim $vhyst $delay $law] 0] != [brute_force $vhyst $delay $law]} {
            incr moved
        }
    }
    expr {$moved >= 3}
} -result 1

test sweep-1.3 {the refinement is exact from a second code two steps off} -body {
    set results {}
    foreach {vhyst law} {0.42 1.1 0.34 0.9} {
        set best [brute_force $vhyst 8e-9 $law]
        lassign [converter_pair $vhyst 8e-9 $law 32] f2 f8
        set start [expr {$best + 2}]
        lappend results [expr {[trim::refine $f2 $f8 $start {*}[converter_pair $vhyst 8e-9 $law $start]] == $best}]
    }
    set results
} -result {1 1}

test sweep-1.4 {a factor of 2 in both frequencies changes the code or is refused} -body {
    lassign [converter_pair 0.38 8e-9 1.0 32] f2 f8
    catch {trim::predict [expr {2 * $f2}] [expr {2 * $f8}]} result
    expr {$result != 32}
} -result 1

# Refused measured pairs
test refuse-1.1 {each pair of refused_pairs.txt is refused by predict} -body {
    set misses {}
    foreach row [read_cases refused_pairs.txt] {
        lassign $row f2 f8 pattern
        if {![catch {trim::predict $f2 $f8} message]} {
            lappend misses "$row: returned $message"
        } elseif {![string match $pattern $message]} {
            lappend misses "$row: $message"
        }
    }
    set misses
} -result {}

test refuse-1.2 {each pair of refused_pairs.txt is refused as the second pair} -body {
    set misses {}
    foreach row [read_cases refused_pairs.txt] {
        lassign $row f2 f8 pattern
        if {![catch {trim::refine 1302083.33 5050505.05 33 $f2 $f8} message]} {
            lappend misses "$row: returned $message"
        } elseif {![string match $pattern $message]} {
            lappend misses "$row: $message"
        }
    }
    set misses
} -result {}

test refuse-1.3 {swapped inputs give a ratio below 1} -body {
    trim::predict 5050505.05 1302083.33
} -returnCodes error -match glob -result {*f(8 uA)/f(2 uA) is 0.257812*}

test refuse-1.4 {a missing argument is an error} -body {
    trim::predict 1302083.33
} -returnCodes error -match glob -result {wrong # args*}

# Target off the code range
proc target_at {code} {
    converter_slope 0.38 8e-9 1.0 $code
}

test range-1.1 {a target just inside the top of the range gives code 63} -body {
    trim::predict {*}[converter_pair 0.38 8e-9 1.0 32] [target_at 63.4]
} -result 63

test range-1.2 {a target just past the top of the range is refused} -body {
    trim::predict {*}[converter_pair 0.38 8e-9 1.0 32] [target_at 63.6]
} -returnCodes error -match glob -result {*needs code 63.60, off the range 0 to 63*}

test range-1.3 {a target just inside the bottom of the range gives code 0} -body {
    trim::predict {*}[converter_pair 0.38 8e-9 1.0 32] [target_at -0.4]
} -result 0

test range-1.4 {a target just past the bottom of the range is refused} -body {
    trim::predict {*}[converter_pair 0.38 8e-9 1.0 32] [target_at -0.6]
} -returnCodes error -match glob -result {*needs code -0.60, off the range 0 to 63*}

test range-1.5 {a target that no K reaches is refused} -body {
    trim::predict {*}[converter_pair 0.38 8e-9 1.0 32] 1e14
} -returnCodes error -match glob -result {*no K reaches*}

test range-1.6 {the refinement refuses a target off the range} -body {
    lassign [converter_pair 0.38 8e-9 1.0 32] f2 f8
    trim::refine $f2 $f8 40 {*}[converter_pair 0.38 8e-9 1.0 40] [expr {1.3 * 625e9}]
} -returnCodes error -match glob -result {*off the range 0 to 63*}

test range-1.7 {the first prediction assumes a law exponent of 1, so it can refuse a code near the end} -body {
    # The law of 1.1 would reach code 62.6 here, but the first prediction sees 65.9.
    trim::predict {*}[converter_pair 0.45 10e-9 1.1 32]
} -returnCodes error -match glob -result {*needs code 65.94, off the range 0 to 63*}

test range-1.8 {a non-positive target is refused} -body {
    trim::predict 1302083.33 5050505.05 -625e9
} -returnCodes error -match glob -result {*target slope*}

test range-1.9 {a law that moves K the wrong way is refused} -body {
    lassign [converter_pair 0.38 8e-9 1.0 32] f2 f8
    trim::refine $f2 $f8 40 {*}[converter_pair 0.38 8e-9 1.0 24]
} -returnCodes error -match glob -result {*K moved the wrong way*}

# Code arguments
test code-1.1 {codes off 0 to 63 are refused everywhere} -body {
    set misses {}
    foreach code {-1 64 3.5 abc {} 0x40} {
        foreach command [list \
                [list trim::refine 1302083.33 5050505.05 $code 1302083.33 5050505.05] \
                [list trim::neighbour $code 624e9] \
                [list trim::nearer $code 624e9 20 626e9] \
                [list trim::nearer 20 624e9 $code 626e9]] {
            if {![catch $command message]} {
                lappend misses "$command returned $message"
            } elseif {![string match "*is not an integer from 0 to 63*" $message]} {
                lappend misses "$command: $message"
            }
        }
    }
    set misses
} -result {}

test code-1.2 {codes 0 and 63 are accepted} -body {
    list [trim::neighbour 0 624e9] [trim::neighbour 63 626e9]
} -result {1 62}

# Neighbour check
test neighbour-1.1 {a slope below the target looks one code up} -body {
    trim::neighbour 20 624e9
} -result 21

test neighbour-1.2 {a slope above the target looks one code down} -body {
    trim::neighbour 20 626e9
} -result 19

test neighbour-1.3 {there is no neighbour past the ends} -body {
    list [trim::neighbour 63 624e9] [trim::neighbour 0 626e9]
} -result {63 0}

test neighbour-1.4 {a non-finite slope is refused} -body {
    trim::neighbour 20 NaN
} -returnCodes error -match glob -result {*not a finite number*}

test nearer-1.1 {the final code is kept when it is nearer, in both orders} -body {
    list [trim::nearer 20 624e9 21 627e9] [trim::nearer 21 627e9 20 624e9]
} -result {20 20}

test nearer-1.2 {the neighbour is taken when it is nearer, in both orders} -body {
    list [trim::nearer 20 622e9 21 626e9] [trim::nearer 21 626e9 20 622e9]
} -result {21 21}

test nearer-1.3 {a tie keeps the first code} -body {
    list [trim::nearer 20 624e9 21 626e9] [trim::nearer 21 626e9 20 624e9]
} -result {20 21}

test nearer-1.4 {a garbled slope is refused} -body {
    trim::nearer 20 624e9 21 6.2.6e11
} -returnCodes error -match glob -result {*not a finite number*}

cleanupTests
