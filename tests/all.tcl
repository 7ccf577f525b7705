#!/usr/bin/env tclsh
# Test runner

set here [file dirname [file normalize [info script]]]
set passed 0
set failed 0
set files [lsort [glob -nocomplain -directory $here *.test]]
if {![llength $files]} {
    puts "no test files found in $here"
}

# Run each file in its own interpreter
foreach file $files {
    set name [file tail $file]
    puts "running $name"
    flush stdout
    set channel [open |[list [info nameofexecutable] $file -verbose {body pass skip error} 2>@1] r]
    set counted 0
    while {[gets $channel line] >= 0} {
        puts $line
        flush stdout
        if {[regexp {^[^:]+:\tTotal\t(\d+)\tPassed\t(\d+)\tSkipped\t(\d+)\tFailed\t(\d+)} $line -> total pass skip fail]} {
            incr passed $pass
            incr failed $fail
            set counted 1

            # Count skipped tests as failed, since nothing here is allowed to skip.
            if {$skip > 0} {
                puts "$name skipped $skip tests, counted as failed"
                incr failed $skip
            }
        }
    }
    if {[catch {close $channel} message]} {
        puts "$name ended with an error: $message"
        incr failed
    } elseif {!$counted} {
        puts "$name printed no summary"
        incr failed
    }
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0 || $passed == 0}]
