# Trim and drift bench procedures

namespace eval bench {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
    variable name [file rootname [file tail $::argv0]]
    variable figures {}
    variable measured [dict create]
    variable runs 0

    # Deck settings
    variable startup 6e-6
    variable settle 1e-6
    variable edge 10e-9
    variable slowest 0.8
    variable periods 10
    variable max_step 2e-9
    variable run_limit 20
}

source [file join $bench::root trim trim.tcl]
source [file join $bench::root meas measure.tcl]

# Report progress on stderr
proc bench::say {text} {
    variable name
    puts stderr "$name: $text"
    flush stderr
}

proc bench::setting {key} {
    if {![info exists ::env(SIGNOFF_$key)] || $::env(SIGNOFF_$key) eq ""} {
        error "SIGNOFF_$key is not set"
    }
    return $::env(SIGNOFF_$key)
}

proc bench::figure {key value} {
    variable figures
    lappend figures $key $value
}

proc bench::read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc bench::write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Read temperature and supply from a header
proc bench::conditions {header} {
    set text [read_text $header]
    set result [dict create]
    foreach {key pattern} {
        temp {^\s*\.temp\s+(\S+)\s*$}
        vdd {^\s*\.param\s+vdd\s*=\s*(\S+)\s*$}
    } {
        set found [regexp -all -inline -line -nocase $pattern $text]
        if {[llength $found] != 2} {
            error "$header must hold exactly one line for $key"
        }
        set value [lindex $found 1]
        if {![::measure::finite $value]} {
            error "$header gives $key as '$value', not a number"
        }
        dict set result $key [expr {double($value)}]
    }
    if {[dict get $result vdd] <= 0} {
        error "$header gives a supply of [dict get $result vdd] V"
    }
    return $result
}

# Check the header against the corner's settings
proc bench::corner {header} {
    set conditions [conditions $header]
    foreach key {temp vdd} {
        set given [setting [string toupper $key]]
        if {![::measure::finite $given] || abs($given - [dict get $conditions $key]) > 1e-9} {
            error "SIGNOFF_[string toupper $key] is $given but $header gives [dict get $conditions $key]"
        }
    }
    set seed [expr {[info exists ::env(SIGNOFF_SEED)] ? $::env(SIGNOFF_SEED) : ""}]
    say [format "corner %s at %g C and %g V, seed '%s'" [setting CORNER] \
        [dict get $conditions temp] [dict get $conditions vdd] $seed]
    return $conditions
}

# Copy a header at another temperature and supply
proc bench::retarget {header file temperature vdd} {
    set lines {}
    set replaced {temperature 0 vdd 0}
    foreach line [split [read_text $header] \n] {
        if {[regexp -nocase {^\s*\.temp\s} $line]} {
            set line ".temp $temperature"
            dict incr replaced temperature
        } elseif {[regexp -nocase {^\s*\.param\s+vdd\s*=} $line]} {
            set line ".param vdd=$vdd"
            dict incr replaced vdd
        }
        lappend lines $line
    }
    dict for {key count} $replaced {
        if {$count != 1} {
            error "$header holds $count lines for $key where exactly one was expected"
        }
    }
    set path [file join [setting DIR] $file]
    write_text $path [join $lines \n]
    return $path
}

# Write one deck that steps through the currents of a code in one run, and return the
# window of each current as {from until}
proc bench::deck {path title header vdd code currents} {
    variable root
    variable startup
    variable settle
    variable edge
    variable slowest
    variable periods
    variable max_step
    set code [::trim::code $code]
    if {![llength $currents]} {
        error "no currents were given for $path"
    }
    foreach current $currents {
        if {![::measure::finite $current] || $current <= 0} {
            error "current '$current' must be a positive finite number"
        }
    }
    set top [file join $root cells kavrelaxcco.spice]
    if {![file exists $top]} {
        error "the top level $top is missing"
    }
    set level [expr {$vdd / 2.0}]

    # The first current is counted after the start-up allowance, and each later one after the
    # settling allowance from the end of its step. Each lasts ten periods of a part 20% slow:
    # up to one to reach its first rising edge, then the nine from rise 1 to rise 9. Times
    # are rounded once, so the deck and the windows hold the same numbers.
    set points [list 0 [format %g [lindex $currents 0]]]
    set windows {}
    set from $startup
    set index 0
    foreach current $currents {
        if {$index > 0} {
            set step [lindex $windows end end]
            set from [format %.6g [expr {$step + $edge + $settle}]]
            lappend points $step [format %g [lindex $currents $index-1]] \
                [format %.6g [expr {$step + $edge}]] [format %g $current]
        }
        set until [format %.6g [expr {$from + $periods / ($slowest * $::trim::target * $current)}]]
        lappend windows [list $from $until]
        incr index
    }

    set lines [list "* $title" \
        ".include \"[file normalize $header]\"" \
        ".include \"[file normalize [setting NETLIST]]\"" \
        ".include \"$top\"" \
        {*}[fixture "isens 0 iin pwl([join $points])"] \
        "* trim bits"]
    for {set bit 0} {$bit < 6} {incr bit} {
        if {($code >> $bit) & 1} {
            lappend lines "vtrim$bit bit$bit 0 pwl(0 0 1u {vdd})"
        } else {
            lappend lines "vtrim$bit bit$bit 0 0"
        }
        lappend lines "rtrim$bit bit$bit trim$bit 1k"
    }
    lappend lines "" \
        "xdut vdd 0 iin vref trim0 trim1 trim2 trim3 trim4 trim5 out kavrelaxcco" \
        "cload out 0 0.2p" \
        "" \
        ".control" \
        "set num_threads=1" \
        "save v(out)"

    # One run; rise 1 to rise 9 of each current are counted from its own td
    lappend lines [format "tran %g %s 0 %g" [expr {$max_step / 2}] [lindex $windows end end] $max_step]
    set index 0
    foreach window $windows {
        set from [lindex $window 0]
        lappend lines \
            [format "meas tran t1_%d when v(out)=%g rise=1 td=%s" $index $level $from] \
            [format "meas tran t2_%d when v(out)=%g rise=9 td=%s" $index $level $from]
        incr index
    }
    lappend lines ".endc" ".end" ""
    write_text $path [join $lines \n]
    return $windows
}

# Supply, sensor and reference of every converter deck, around the sensor's source line
proc bench::fixture {sensor {vdd "{vdd}"}} {
    return [list "" \
        "* supply" \
        "vsup vdd 0 pwl(0 0 1u $vdd)" \
        "" \
        "* sensor" \
        $sensor \
        "rsens iin 0 100meg" \
        "csens iin 0 2p" \
        "" \
        "* reference" \
        "vref vrefs 0 0.2" \
        "rref vrefs vref 1k" \
        "cref vref 0 10p" \
        ""]
}

# Run one deck in batch and return what it printed, refusing a run that ngspice spoiled
proc bench::simulate {path} {
    set base [file rootname $path]

    # Keep the streams apart, since a message on stderr can split a printed number.
    if {[catch {exec ngspice -b $path > $base.log 2> $base.err} message]} {
        error "ngspice failed on $path ($message); see $base.log"
    }
    set output [read_text $base.log]
    set faults [faults "$output\n[read_text $base.err]"]
    if {[llength $faults]} {
        error "ngspice reported '[lindex $faults 0]' in $path; see $base.log and $base.err"
    }
    return $output
}

# Lines that make a run worthless
proc bench::faults {text} {
    set pattern {^\s*(error|fatal)\y|simulation\(s\) aborted|timestep too small|unable to open|undefined parameter|no such command|is not a valid .* line|too (few|many) parameters for subcircuit}
    set found {}
    foreach line [split $text \n] {
        if {[regexp -nocase $pattern $line]} {
            lappend found [string trim $line]
        }
    }
    return $found
}

# Simulate one code at its currents and return the frequencies
proc bench::frequencies {label header vdd code currents} {
    variable runs
    variable run_limit
    if {[incr runs] > $run_limit} {
        error "more than $run_limit simulations were asked for"
    }
    set base [file join [setting DIR] $label]
    set windows [deck $base.sp "kavrelaxcco $label, code $code" $header $vdd $code $currents]

    set started [clock milliseconds]
    set output [simulate $base.sp]
    set result [crossings $output $currents $windows $base.log]
    say [format "%s: code %d, %s, %.1f s" $label $code [describe $currents $result] \
        [expr {([clock milliseconds] - $started) / 1000.0}]]
    return $result
}

# Turn the crossings of each current into its frequency
proc bench::crossings {output currents windows log} {
    if {[llength $windows] != [llength $currents]} {
        error "[llength $currents] currents but [llength $windows] windows for $log"
    }
    set names {}
    for {set index 0} {$index < [llength $currents]} {incr index} {
        lappend names t1_$index t2_$index
    }
    set values [::measure::figures $output $names]
    set result {}
    set index 0
    foreach current $currents window $windows {
        lassign $window from until
        set first [dict get $values t1_$index]
        set last [dict get $values t2_$index]
        if {$last <= $first} {
            error "crossings out of order at [format %g $current] A in $log"
        }

        # A crossing outside the window belongs to the start-up, the step or the next current.
        # ngspice can place a rise that straddles td a few ns before it, so the window opens
        # 0.1 us early here, still 0.9 us after the step.
        if {$first < $from - 0.1e-6 || $last > $until} {
            error [format "crossings at %g A run from %g to %g s, outside their window %g to %g s in %s" \
                $current $first $last $from $until $log]
        }
        lappend result [expr {8.0 / ($last - $first)}]
        incr index
    }
    return $result
}

proc bench::describe {currents frequencies} {
    set parts {}
    foreach current $currents frequency $frequencies {
        lappend parts [format "f(%g uA) %.7g Hz" [expr {$current * 1e6}] $frequency]
    }
    return [join $parts ", "]
}

# Measure the 2 and 8 uA pair of a code once per trim
proc bench::pair {label header vdd code} {
    variable measured
    set key [list $header $code]
    if {![dict exists $measured $key]} {
        dict set measured $key [frequencies ${label}_code$code $header $vdd $code {2e-6 8e-6}]
    }
    return [dict get $measured $key]
}

# Trim at the header's conditions
proc bench::trim_code {label header vdd} {
    lassign [pair $label $header $vdd 32] f2 f8
    set predicted [::trim::predict $f2 $f8]
    say "code $predicted predicted from code 32"

    lassign [pair $label $header $vdd $predicted] f2_predicted f8_predicted
    set exponent [::trim::exponent $f2 $f8 $predicted $f2_predicted $f8_predicted]
    set final [::trim::refine $f2 $f8 $predicted $f2_predicted $f8_predicted]
    say [format "code %d refined with law exponent %.4f" $final $exponent]

    # Confirm against the neighbour across the target
    set slope [::trim::slope {*}[pair $label $header $vdd $final]]
    set neighbour [::trim::neighbour $final $slope]
    if {$neighbour != $final} {
        set other_slope [::trim::slope {*}[pair $label $header $vdd $neighbour]]
        set final [::trim::nearer $final $slope $neighbour $other_slope]
    }
    set gain_error [::measure::gain_error_pct {*}[pair $label $header $vdd $final]]
    say [format "code %d kept, gain error %.4f %%" $final $gain_error]
    return [dict create code $final gain_error_pct $gain_error]
}

# Run a bench body and print its figures only when every step passed
proc bench::main {body} {
    variable figures
    variable name
    set started [clock milliseconds]
    if {[catch {uplevel #0 $body} message]} {
        puts stderr "$name: failed: $message"
        exit 1
    }
    foreach {key value} $figures {
        puts "$key = $value"
    }
    say [format "done in %.1f s" [expr {([clock milliseconds] - $started) / 1000.0}]]
    exit 0
}
