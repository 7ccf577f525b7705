#!/usr/bin/env tclsh
# Sweep nonlinearity

source [file join [file dirname [info script]] .. meas measure.tcl]

set log [file join $env(SIGNOFF_DIR) run.log]
set channel [open $log]
set text [read $channel]
close $channel

# Collect the five frequencies
set names {freq_1u freq_3u25 freq_5u5 freq_7u75 freq_10u}
set currents {1e-6 3.25e-6 5.5e-6 7.75e-6 10e-6}
set figures [measure::figures $text $names]
set frequencies {}
foreach name $names {
    lappend frequencies [dict get $figures $name]
}
puts stderr "sweep: frequencies $frequencies"

puts "nonlinearity_pct = [measure::nonlinearity_pct $currents $frequencies]"
