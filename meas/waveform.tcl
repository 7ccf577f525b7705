# Waveform measurements

namespace eval waveform {}

# Read an ngspice wrdata file into a list of columns, time first
proc waveform::read {path count} {
    if {![file readable $path]} {
        error "waveform: cannot read $path"
    }
    set channel [open $path]
    set text [::read $channel]
    close $channel

    set time {}
    set columns [lrepeat $count {}]
    set lineNumber 0
    foreach line [split [string trim $text] \n] {
        incr lineNumber
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 2 * $count} {
            error "waveform: line $lineNumber of $path has [llength $fields] fields, expected [expr {2 * $count}]"
        }
        foreach field $fields {
            if {![string is double -strict $field] || [string match -nocase *nan* $field] || [string match -nocase *inf* $field]} {
                error "waveform: line $lineNumber of $path is not numeric"
            }
        }
        lappend time [expr {double([lindex $fields 0])}]
        for {set column 0} {$column < $count} {incr column} {
            lset columns $column [concat [lindex $columns $column] [expr {double([lindex $fields [expr {2 * $column + 1}]])}]]
        }
    }
    if {[llength $time] < 2} {
        error "waveform: $path holds fewer than two samples"
    }
    return [linsert $columns 0 $time]
}

# Interpolated times where a signal rises through a level
proc waveform::rising_edges {time values level} {
    if {[llength $time] != [llength $values]} {
        error "waveform: time and values differ in length"
    }
    set edges {}
    set previousTime [lindex $time 0]
    set previousValue [lindex $values 0]
    foreach t [lrange $time 1 end] v [lrange $values 1 end] {
        if {$previousValue < $level && $v >= $level} {
            set fraction [expr {($level - $previousValue) / ($v - $previousValue)}]
            lappend edges [expr {$previousTime + $fraction * ($t - $previousTime)}]
        }
        set previousTime $t
        set previousValue $v
    }
    return $edges
}

# First rising edge from which every period is within tolerance of the last one
proc waveform::first_steady_edge {edges {tolerance 0.02}} {
    if {[llength $edges] < 4} {
        error "waveform: [llength $edges] rising edges are too few to judge steady oscillation"
    }
    set final [expr {[lindex $edges end] - [lindex $edges end-1]}]
    if {$final <= 0} {
        error "waveform: edges are not in time order"
    }

    # Walk back from the end while periods stay within tolerance
    set first [expr {[llength $edges] - 2}]
    for {set index [expr {[llength $edges] - 3}]} {$index >= 0} {incr index -1} {
        set period [expr {[lindex $edges $index+1] - [lindex $edges $index]}]
        if {abs($period - $final) > $tolerance * $final} {
            break
        }
        set first $index
    }
    return [lindex $edges $first]
}

# Time from the end of a supply ramp to the first steady rising edge, from the edges up to windowEnd
proc waveform::start_time {edges rampEnd windowEnd} {
    if {!($windowEnd > $rampEnd)} {
        error "waveform: start_time needs a window that ends after the ramp"
    }
    set inside {}
    foreach edge $edges {
        if {$edge >= $rampEnd && $edge <= $windowEnd} {
            lappend inside $edge
        }
    }
    return [expr {[waveform::first_steady_edge $inside] - $rampEnd}]
}

# Time after which a signal stays within a share of its final value
proc waveform::settle_time {time values {tolerance 0.01}} {
    if {[llength $time] != [llength $values] || [llength $time] < 2} {
        error "waveform: settle_time needs equal time and value lists of two or more samples"
    }
    set final [lindex $values end]
    if {$final == 0} {
        error "waveform: final value is zero, so a relative band is undefined"
    }
    set band [expr {abs($final) * $tolerance}]
    set settled [lindex $time 0]
    foreach t $time v $values {
        if {abs($v - $final) > $band} {
            set settled $t
        }
    }

    # Demand the last tenth of the record inside the band
    set start [lindex $time 0]
    if {$settled > $start + 0.9 * ([lindex $time end] - $start)} {
        error "waveform: signal never settles within the band"
    }
    return $settled
}

# Mean of a signal over a window of the given width centred on each sample, clipped at
# the ends of the record; it takes out short edge glitches before a settling time is read
proc waveform::window_mean {time values width} {
    set count [llength $time]
    if {$count != [llength $values] || $count < 2} {
        error "waveform: window_mean needs equal time and value lists of two or more samples"
    }
    if {!($width > 0)} {
        error "waveform: window_mean needs a positive width"
    }

    # Running integral by trapezoids
    set integral [list 0.0]
    for {set k 1} {$k < $count} {incr k} {
        set dt [expr {[lindex $time $k] - [lindex $time $k-1]}]
        if {$dt < 0} {
            error "waveform: window_mean needs time in increasing order"
        }
        lappend integral [expr {[lindex $integral end] + 0.5 * $dt * ([lindex $values $k] + [lindex $values $k-1])}]
    }

    set first [lindex $time 0]
    set last [lindex $time end]
    set half [expr {0.5 * $width}]
    set low 0
    set high 0
    set means {}
    foreach t $time {
        set a [expr {max($first, $t - $half)}]
        set b [expr {min($last, $t + $half)}]
        while {$low < $count - 2 && [lindex $time $low+1] <= $a} { incr low }
        while {$high < $count - 2 && [lindex $time $high+1] <= $b} { incr high }
        if {$b <= $a} {
            error "waveform: window_mean has an empty window at $t"
        }
        set sum [expr {[waveform::IntegralTo $time $values $integral $high $b] - [waveform::IntegralTo $time $values $integral $low $a]}]
        lappend means [expr {$sum / ($b - $a)}]
    }
    return $means
}

# Integral from the first sample to time tau, which lies in the interval that starts at index k
proc waveform::IntegralTo {time values integral k tau} {
    set t0 [lindex $time $k]
    set v0 [lindex $values $k]
    set t1 [lindex $time $k+1]
    set v1 [lindex $values $k+1]
    set v [expr {$t1 > $t0 ? $v0 + ($v1 - $v0) * ($tau - $t0) / ($t1 - $t0) : $v0}]
    return [expr {[lindex $integral $k] + 0.5 * ($tau - $t0) * ($v0 + $v)}]
}
