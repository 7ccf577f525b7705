# Waveform measurement tests

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
source [file join $here .. meas waveform.tcl]

# Sample a square wave of the given period and high share, 1 ns steps
proc square {period share count} {
    set time {}
    set values {}
    for {set step 0} {$step < int($count * $period / 1e-9)} {incr step} {
        set t [expr {$step * 1e-9}]
        set phase [expr {fmod($t, $period) / $period}]
        lappend time $t
        lappend values [expr {$phase < $share ? 1.8 : 0.0}]
    }
    return [list $time $values]
}

# Reading wrdata files
test read-1.1 {two columns come back with their time} -body {
    lassign [waveform::read [file join $here cases waveform_good.txt] 2] time first second
    list $time $first $second
} -result {{0.0 1e-6 2e-6} {0.0 1.0 2.0} {1.0 2.0 3.0}}

test read-1.2 {a missing file fails} -body {
    waveform::read [file join $here cases no_such_file.txt] 2
} -returnCodes error -match glob -result {waveform: cannot read*}

test read-1.3 {a value that is not a number fails} -body {
    waveform::read [file join $here cases waveform_garbled.txt] 2
} -returnCodes error -match glob -result {*line 2*not numeric}

test read-1.4 {a short line fails} -body {
    waveform::read [file join $here cases waveform_short_line.txt] 2
} -returnCodes error -match glob -result {*line 2 * 3 fields*}

# Rising edges
test edges-1.1 {a ramp crosses at the interpolated time} -body {
    set edges [waveform::rising_edges {0 1e-6 2e-6} {0.0 1.0 2.0} 0.5]
    format %.3e [lindex $edges 0]
} -result {5.000e-07}

test edges-1.2 {falling crossings are not counted} -body {
    waveform::rising_edges {0 1 2 3 4} {1.0 0.0 1.0 0.0 1.0} 0.5
} -result {1.5 3.5}

test edges-1.3 {a 100 ns square wave has one edge a period} -body {
    lassign [square 100e-9 0.5 10] time values
    set edges [waveform::rising_edges $time $values 0.9]
    list [llength $edges] [format %.1f [expr {([lindex $edges end] - [lindex $edges 1]) / ([llength $edges] - 2) * 1e9}]]
} -result {9 100.0}

test edges-1.4 {unequal lists fail} -body {
    waveform::rising_edges {0 1 2} {0 1} 0.5
} -returnCodes error -match glob -result {*differ in length}

# Steady oscillation
test steady-1.1 {a slow first period is skipped} -body {
    waveform::first_steady_edge {1.0 4.0 5.0 6.0 7.0 8.0}
} -result {4.0}

test steady-1.2 {a period twice as long near the end moves the start} -body {
    waveform::first_steady_edge {0.0 1.0 2.0 4.0 5.0 6.0 7.0}
} -result {4.0}

test steady-1.3 {a period half as long is caught too} -body {
    waveform::first_steady_edge {0.0 1.0 2.0 2.5 3.5 4.5 5.5}
} -result {2.5}

test steady-1.4 {periods within 2 percent count as steady} -body {
    waveform::first_steady_edge {0.0 1.01 2.0 3.0 4.0}
} -result {0.0}

test steady-1.5 {three edges are too few} -body {
    waveform::first_steady_edge {0.0 1.0 2.0}
} -returnCodes error -match glob -result {*too few*}

test steady-1.6 {edges out of order fail} -body {
    waveform::first_steady_edge {0.0 1.0 2.0 4.0 3.0}
} -returnCodes error -match glob -result {*not in time order}

# Start after a supply ramp
test start-1.1 {edges before the ramp and after the window are left out} -body {
    waveform::start_time {0.5 1.5 2.0 3.0 4.0 5.0 6.0 9.0 9.5} 1.0 8.0
} -result {1.0}

test start-1.2 {a slow first period inside the window moves the start} -body {
    waveform::start_time {3.0 6.0 7.0 8.0 9.0 10.0} 2.0 12.0
} -result {4.0}

test start-1.3 {the same edges measured from a later ramp give a shorter time} -body {
    waveform::start_time {3.0 6.0 7.0 8.0 9.0 10.0} 2.5 12.0
} -result {3.5}

test start-1.4 {fewer than four edges inside the window fail} -body {
    waveform::start_time {0.5 1.0 1.5 2.0 3.0 4.0 20.0 21.0} 1.8 10.0
} -returnCodes error -match glob -result {*3 rising edges are too few*}

test start-1.5 {a window that ends before the ramp fails} -body {
    waveform::start_time {1.0 2.0 3.0 4.0 5.0} 3.0 2.0
} -returnCodes error -match glob -result {*ends after the ramp}

# Settling
proc exponential {final start tau} {
    set time {}
    set values {}
    for {set step 0} {$step <= 2000} {incr step} {
        set t [expr {$step * 1e-9}]
        lappend time $t
        lappend values [expr {$final + ($start - $final) * exp(-$t / $tau)}]
    }
    return [list $time $values]
}

test settle-1.1 {rising exponential settles at tau times ln 100} -body {
    lassign [exponential 1.0 0.0 100e-9] time values
    format %.0f [expr {[waveform::settle_time $time $values] * 1e9}]
} -result {460}

test settle-1.2 {falling exponential from above gives the same time} -body {
    lassign [exponential 1.0 2.0 100e-9] time values
    format %.0f [expr {[waveform::settle_time $time $values] * 1e9}]
} -result {460}

test settle-1.3 {a tau twice as long doubles the time} -body {
    lassign [exponential 1.0 0.0 200e-9] time values
    format %.0f [expr {[waveform::settle_time $time $values] * 1e9}]
} -result {920}

test settle-1.4 {a late glitch moves the settling time} -body {
    lassign [exponential 1.0 0.0 100e-9] time values
    lset values 1500 1.05
    format %.0f [expr {[waveform::settle_time $time $values] * 1e9}]
} -result {1500}

test settle-1.5 {a signal still moving in the last tenth of the record fails} -body {
    lassign [exponential 1.0 0.0 700e-9] time values
    waveform::settle_time $time $values
} -returnCodes error -match glob -result {*never settles*}

test settle-1.6 {a zero final value fails} -body {
    waveform::settle_time {0 1 2} {1.0 0.5 0.0}
} -returnCodes error -match glob -result {*final value is zero*}

# Window mean
test window-1.1 {a constant comes back unchanged} -body {
    lmap v [waveform::window_mean {0 1e-9 2e-9 3e-9 4e-9} {2.0 2.0 2.0 2.0 2.0} 2e-9] {format %.6f $v}
} -result {2.000000 2.000000 2.000000 2.000000 2.000000}

test window-1.2 {a ramp comes back unchanged where the whole window fits} -body {
    set time {}
    for {set k 0} {$k <= 10} {incr k} { lappend time [expr {$k * 1e-9}] }
    set values [lmap t $time {expr {$t * 1e9}}]
    lmap v [lrange [waveform::window_mean $time $values 4e-9] 2 8] {format %.6f $v}
} -result {2.000000 3.000000 4.000000 5.000000 6.000000 7.000000 8.000000}

test window-1.3 {a 20 ns spike is a fifth as high through a 100 ns window} -body {
    set time {}
    set values {}
    for {set k 0} {$k <= 1000} {incr k} {
        lappend time [expr {$k * 1e-9}]
        lappend values [expr {$k >= 500 && $k < 520 ? 1.05 : 1.0}]
    }
    format %.3f [tcl::mathfunc::max {*}[waveform::window_mean $time $values 100e-9]]
} -result {1.010}

test window-1.4 {a short glitch in the last tenth no longer stops the settling time} -body {
    lassign [exponential 1.0 0.0 100e-9] time values
    foreach k {1850 1851 1852 1853 1854 1855 1856 1857 1858 1859} { lset values $k 0.985 }
    format %.0f [expr {[waveform::settle_time $time [waveform::window_mean $time $values 100e-9]] * 1e9}]
} -result {464}

test window-1.5 {the same glitch without the window fails the settling time} -body {
    lassign [exponential 1.0 0.0 100e-9] time values
    foreach k {1850 1851 1852 1853 1854 1855 1856 1857 1858 1859} { lset values $k 0.985 }
    waveform::settle_time $time $values
} -returnCodes error -match glob -result {*never settles*}

test window-1.6 {unequal lists fail} -body {
    waveform::window_mean {0 1 2} {1 2} 1
} -returnCodes error -match glob -result {*equal time and value lists*}

test window-1.7 {a zero width fails} -body {
    waveform::window_mean {0 1 2} {1 2 3} 0
} -returnCodes error -match glob -result {*positive width*}

cleanupTests
