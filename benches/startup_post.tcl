#!/usr/bin/env tclsh
# Start-up times

source [file join [file dirname [info script]] .. meas waveform.tcl]

set rampEnd 1e-6
lassign [waveform::read [file join $env(SIGNOFF_DIR) startup_1u.txt] 3] time out force ptat

# Find the first edge of steady oscillation
set level [expr {0.5 * $env(SIGNOFF_VDD)}]
set edges [waveform::rising_edges $time $out $level]
puts stderr "startup: [llength $edges] rising edges"
set start [waveform::first_steady_edge $edges]
puts "start_us = [expr {($start - $rampEnd) * 1e6}]"

# Settle the loop current and the PTAT source
# Count a source settled within the ramp as settled at its end
set settle [expr {max($rampEnd, [waveform::settle_time $time $force], [waveform::settle_time $time $ptat])}]
puts "bias_settle_us = [expr {($settle - $rampEnd) * 1e6}]"
