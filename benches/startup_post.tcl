#!/usr/bin/env tclsh
# Start-up times

source [file join [file dirname [info script]] .. meas waveform.tcl]

set rampEnd 1e-6
lassign [waveform::read [file join $env(SIGNOFF_DIR) startup_1u.txt] 3] time out force ptat

# Find the first edge of steady oscillation
set level [expr {0.5 * $env(SIGNOFF_VDD)}]
set edges [waveform::rising_edges $time $out $level]
puts stderr "startup: [llength $edges] rising edges"
puts "start_us = [expr {[waveform::start_time $edges $rampEnd [lindex $time end]] * 1e6}]"

# Settle the loop current and the PTAT source
# Each converter edge couples a glitch of about 1.5% and 30 ns into rptat (extracted core),
# so both are read through a 100 ns window mean; the bias settles over microseconds.
# Count a source settled within the ramp as settled at its end
set window 100e-9
set forceMean [waveform::window_mean $time $force $window]
set ptatMean [waveform::window_mean $time $ptat $window]
set settle [expr {max($rampEnd, [waveform::settle_time $time $forceMean], [waveform::settle_time $time $ptatMean])}]
puts "bias_settle_us = [expr {($settle - $rampEnd) * 1e6}]"
