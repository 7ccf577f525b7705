# Bench deck tests

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
source [file join $here .. benches lib bench.tcl]

# The deck goes to the system's temporary folder, and the included files are only named.
close [file tempfile deck bench_deck.sp]
set ::env(SIGNOFF_NETLIST) [file join [file dirname $deck] cells.spice]

# Write a deck and return its windows and text
proc written {code currents} {
    set windows [bench::deck $::deck "test deck" [file join [file dirname $::deck] header.spice] 1.8 \
        $code $currents]
    return [list $windows [bench::read_text $::deck]]
}

proc lines_like {text pattern} {
    lsearch -all -inline -regexp [split $text \n] $pattern
}

# Crossings printed as ngspice prints them
proc printed {values} {
    set lines {}
    foreach {name value} $values {
        lappend lines [format "%-20s=  %s" $name $value]
    }
    return [join $lines \n]
}

# Deck
test deck-1.1 {a pair gets one window each, ten slow periods long} -body {
    lindex [written 32 {2e-6 8e-6}] 0
} -result {{6e-6 1.6e-05} {1.701e-05 1.951e-05}}

test deck-1.2 {the sensor steps from 2 to 8 uA over one edge at the end of the first window} -body {
    lines_like [lindex [written 32 {2e-6 8e-6}] 1] {^isens}
} -result {{isens 0 iin pwl(0 2e-06 1.6e-05 2e-06 1.601e-05 8e-06)}}

test deck-1.3 {a pair runs one tran to the end of its last window} -body {
    lines_like [lindex [written 32 {2e-6 8e-6}] 1] {^(tran|alter)}
} -result {{tran 1e-09 1.951e-05 0 2e-09}}

test deck-1.4 {each current is counted from its own td} -body {
    lines_like [lindex [written 32 {2e-6 8e-6}] 1] {^meas}
} -result {{meas tran t1_0 when v(out)=0.9 rise=1 td=6e-6} {meas tran t2_0 when v(out)=0.9 rise=9 td=6e-6} {meas tran t1_1 when v(out)=0.9 rise=1 td=1.701e-05} {meas tran t2_1 when v(out)=0.9 rise=9 td=1.701e-05}}

test deck-1.5 {one current holds still and stops after its window} -body {
    lassign [written 28 {5e-6}] windows text
    list $windows [lines_like $text {^(isens|tran)}]
} -result {{{6e-6 1e-05}} {{isens 0 iin pwl(0 5e-06)} {tran 1e-09 1e-05 0 2e-09}}}

test deck-1.6 {the sensor fixture, load and trim bits stay} -body {
    lines_like [lindex [written 33 {2e-6 8e-6}] 1] {^(rsens|csens|cload|vtrim|save)}
} -result {{rsens iin 0 100meg} {csens iin 0 2p} {vtrim0 bit0 0 pwl(0 0 1u {vdd})} {vtrim1 bit1 0 0} {vtrim2 bit2 0 0} {vtrim3 bit3 0 0} {vtrim4 bit4 0 0} {vtrim5 bit5 0 pwl(0 0 1u {vdd})} {cload out 0 0.2p} {save v(out)}}

test deck-1.7 {no currents fail} -body {
    written 32 {}
} -returnCodes error -match glob -result {*no currents were given*}

test deck-1.8 {a current that is not positive fails} -body {
    written 32 {2e-6 0}
} -returnCodes error -match glob -result {*current '0' must be a positive finite number*}

# Crossings
set windows {{6e-6 1.6e-05} {1.701e-05 1.951e-05}}

test crossings-1.1 {crossings inside their windows give frequencies} -body {
    set output [printed {t1_0 6.5e-06 t2_0 1.19e-05 t1_1 1.75e-05 t2_1 1.9e-05}]
    lmap frequency [bench::crossings $output {2e-6 8e-6} $::windows run.log] {format %.6g $frequency}
} -result {1.48148e+06 5.33333e+06}

test crossings-1.2 {a rise 9 after the step fails} -body {
    set output [printed {t1_0 6.5e-06 t2_0 1.65e-05 t1_1 1.75e-05 t2_1 1.9e-05}]
    bench::crossings $output {2e-6 8e-6} $::windows run.log
} -returnCodes error -match glob -result {crossings at 2e-06 A run from *, outside their window 6e-06 to 1.6e-05 s in run.log}

test crossings-1.3 {a rise 1 before the end of the settling allowance fails} -body {
    set output [printed {t1_0 6.5e-06 t2_0 1.19e-05 t1_1 1.65e-05 t2_1 1.9e-05}]
    bench::crossings $output {2e-6 8e-6} $::windows run.log
} -returnCodes error -match glob -result {crossings at 8e-06 A run from *outside their window*}

test crossings-1.7 {a rise 1 that ngspice places 5 ns before td counts} -body {
    set output [printed {t1_0 5.99929e-06 t2_0 1.19e-05 t1_1 1.700498e-05 t2_1 1.847901e-05}]
    lmap frequency [bench::crossings $output {2e-6 8e-6} $::windows run.log] {format %.6g $frequency}
} -result {1.35577e+06 5.4273e+06}

test crossings-1.4 {crossings out of order fail} -body {
    set output [printed {t1_0 6.5e-06 t2_0 1.19e-05 t1_1 2.0e-05 t2_1 1.85e-05}]
    bench::crossings $output {2e-6 8e-6} $::windows run.log
} -returnCodes error -match glob -result {crossings out of order at 8e-06 A*}

test crossings-1.5 {a failed measure fails} -body {
    set output "[printed {t1_0 6.5e-06 t2_0 1.19e-05 t1_1 1.85e-05}]\nmeas tran t2_1 when v(out)=0.9 rise=9 td=1.701e-05 failed!"
    bench::crossings $output {2e-6 8e-6} $::windows run.log
} -returnCodes error -match glob -result {*figure t2_1 has no finite number*}

test crossings-1.6 {a missing window fails} -body {
    set output [printed {t1_0 6.5e-06 t2_0 1.19e-05 t1_1 1.85e-05 t2_1 2.0e-05}]
    bench::crossings $output {2e-6 8e-6} [lrange $::windows 0 0] run.log
} -returnCodes error -match glob -result {*2 currents but 1 windows*}

file delete $deck
cleanupTests
