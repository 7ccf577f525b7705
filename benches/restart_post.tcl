#!/usr/bin/env tclsh
# Restart times

source [file join [file dirname [info script]] .. meas waveform.tcl]

# Ramp ends and the next fall, as the deck's supply steps them
set restarts {short 10.2e-6 23.2e-6 long 34.4e-6 47.4e-6}

lassign [waveform::read [file join $env(SIGNOFF_DIR) restart_1u.txt] 2] time out detector
set edges [waveform::rising_edges $time $out [expr {0.5 * $env(SIGNOFF_VDD)}]]
puts stderr "restart: [llength $edges] rising edges"

# Report each restart and the detector node at its ramp's start
set missing 0
foreach {name rampEnd windowEnd} $restarts {
    set index [lsearch -sorted -real -bisect $time [expr {$rampEnd - 1e-6}]]
    puts stderr "restart $name: detector at [format %.3f [lindex $detector $index]] V when the supply returns"
    if {[catch {waveform::start_time $edges $rampEnd $windowEnd} start]} {
        puts stderr "restart $name: no steady oscillation within [format %.1f [expr {($windowEnd - $rampEnd) * 1e6}]] us of the ramp's end: $start"
        set missing 1
        continue
    }
    puts "${name}_start_us = [expr {$start * 1e6}]"
}
exit $missing
