#!/usr/bin/env tclsh
# Trim law step and span

source [file join [file dirname [info script]] .. meas measure.tcl]
source [file join [file dirname [info script]] .. meas trimlaw.tcl]

set channel [open [file join $env(SIGNOFF_DIR) run.log]]
set text [read $channel]
close $channel

# Collect both levels of every code
set names {}
for {set code 0} {$code < 64} {incr code} {
    lappend names force_$code sense_$code
}
set figures [measure::figures $text $names]
set forces {}
set senses {}
for {set code 0} {$code < 64} {incr code} {
    lappend forces [dict get $figures force_$code]
    lappend senses [dict get $figures sense_$code]
}

set law [trimlaw::figures $forces $senses]
puts stderr "trimlaw: span below [dict get $law span_below_pct] %, above [dict get $law span_above_pct] %"
puts "step_pct = [dict get $law step_pct]"
puts "span_pct = [dict get $law span_below_pct]"
puts "span_pct = [dict get $law span_above_pct]"
