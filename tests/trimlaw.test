# Trim law tests

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
source [file join $here .. meas trimlaw.tcl]

# Ideal Kelvin taps, 137 + k units, at 0.2 V sensed
proc ideal_levels {} {
    set forces {}
    set senses {}
    for {set code 0} {$code < 64} {incr code} {
        set current [expr {0.2 / (137 + $code)}]
        lappend forces [expr {$current * 200}]
        lappend senses 0.2
    }
    return [list $forces $senses]
}

proc rounded {law} {
    lmap key {step_pct span_below_pct span_above_pct} {format %.3f [dict get $law $key]}
}

test law-1.1 {ideal taps give one unit a step and the planned span} -body {
    rounded [trimlaw::figures {*}[ideal_levels]]
} -result {0.592 18.935 18.343}

test law-1.2 {a large step up at the carry is caught} -body {
    lassign [ideal_levels] forces senses
    lset senses 32 0.202
    lindex [rounded [trimlaw::figures $forces $senses]] 0
} -result {1.576}

test law-1.3 {a step down is caught the same way} -body {
    lassign [ideal_levels] forces senses
    lset senses 31 0.198
    lindex [rounded [trimlaw::figures $forces $senses]] 0
} -result {1.586}

test law-1.4 {a reversed law gives negative spans} -body {
    lassign [ideal_levels] forces senses
    lrange [rounded [trimlaw::figures [lreverse $forces] $senses]] 1 2
} -result {-19.048 -18.452}

test law-1.5 {a missing code fails} -body {
    lassign [ideal_levels] forces senses
    trimlaw::figures [lrange $forces 1 end] $senses
} -returnCodes error -match glob -result {*expected 64*}

test law-1.6 {a zero level fails} -body {
    lassign [ideal_levels] forces senses
    lset forces 10 0
    trimlaw::figures $forces $senses
} -returnCodes error -match glob -result {*positive numbers*}

test law-1.7 {a garbled level fails} -body {
    lassign [ideal_levels] forces senses
    lset senses 5 failed
    trimlaw::figures $forces $senses
} -returnCodes error -match glob -result {*positive numbers*}

cleanupTests
