#!/usr/bin/env tclsh
# Model sweeps at the corners

source [file join [file dirname [file normalize [info script]]] .. benches lib model.tcl]

namespace eval sweep {
    variable corners {tt {vdd 1.8 temp 27} ss_cold {vdd 1.62 temp -40} ff_hot {vdd 1.98 temp 125}}
    variable modes {linearity trimsweep}
    variable limits [file join $bench::root signoff kavrelaxcco.limits.toml]
    variable results [file join $bench::root doc results]
    variable required {C R_S V_HYST V_SW V_CENTRE N_UT}
    foreach current {1 5 10} {
        lappend required T_D_UP_$current T_D_DOWN_$current RATIO_UP_$current RATIO_DOWN_$current
    }
}

# Read the min and max of one row of the limits file
proc sweep::limit {row} {
    variable limits
    set found [dict create]
    set name ""
    foreach line [split [bench::read_text $limits] \n] {
        set line [string trim $line]
        if {[string match {\[*} $line]} {
            set name ""
        } elseif {[regexp {^name\s*=\s*"([^"]*)"$} $line -> text]} {
            set name $text
        } elseif {$name eq $row && [regexp {^(min|max)\s*=\s*(\S+)$} $line -> key value]} {
            if {![::measure::finite $value]} {
                error "$limits gives $key of $row as '$value', not a number"
            }
            dict set found $key [expr {double($value)}]
        }
    }
    if {![dict size $found]} {
        error "$limits holds no min or max for the row $row"
    }
    return $found
}

# Read the model card that the model bench wrote
proc sweep::card {path} {
    variable required
    if {![file exists $path]} {
        error "the model card $path is missing"
    }
    set lines [split [string trim [bench::read_text $path]] \n]
    if {[string trim [lindex $lines 0]] ne ".model converter kavrelaxcco"} {
        error "$path does not begin with '.model converter kavrelaxcco'"
    }
    set parameters [dict create]
    foreach line [lrange $lines 1 end] {
        if {![regexp {^\+\s*(\w+)\s*=\s*(\S+)\s*$} $line -> name value]} {
            error "$path holds a line that is not a parameter: '$line'"
        }
        if {![::measure::finite $value]} {
            error "$path gives $name as '$value', not a finite number"
        }
        if {[dict exists $parameters $name]} {
            error "$path gives $name twice"
        }
        dict set parameters $name [expr {double($value)}]
    }
    foreach name $required {
        if {![dict exists $parameters $name]} {
            error "$path gives no $name"
        }
    }
    return $parameters
}

# Load the card and conditions of one corner, and open its run folder
proc sweep::corner {mode corner} {
    variable corners
    set source [file join $bench::root build sweeps params-$corner spec model $corner]
    set header [file join $source header.spice]
    if {![file exists $header]} {
        error "the header $header is missing"
    }
    set conditions [bench::conditions $header]
    foreach key {vdd temp} {
        set expected [dict get $corners $corner $key]
        if {abs([dict get $conditions $key] - $expected) > 1e-9} {
            error "$header gives $key [dict get $conditions $key] where the corner $corner has $expected"
        }
    }
    set card [file join $source model.spice]
    set parameters [card $card]
    bench::say [format "%s at %g C and %g V, %d parameters from %s" $corner \
        [dict get $conditions temp] [dict get $conditions vdd] [dict size $parameters] \
        [file join {*}[lrange [file split $card] end-6 end]]]

    set folder [file join $bench::root build sweeps $mode-$corner]
    file delete -force $folder
    file mkdir $folder
    set ::env(SIGNOFF_DIR) $folder
    return [dict merge $conditions [dict create parameters $parameters]]
}

proc sweep::verdict {value low high} {
    return [expr {$value >= $low && $value <= $high ? "pass" : "fail"}]
}

proc sweep::linearity {} {
    variable corners
    set limit [dict get [limit model_nonlinearity] max]
    # Round the grid to its printed values, so the specification's currents match exactly
    set currents {}
    for {set step 0} {$step <= 36} {incr step} {
        lappend currents [expr {double([format %.4g [expr {(1.0 + 0.25 * $step) * 1e-6}]])}]
    }
    set five {}
    foreach current $model::currents {
        set index [lsearch -exact -real $currents $current]
        if {$index < 0} {
            error "the model bench's current $current A is not on the 0.25 uA grid"
        }
        lappend five $index
    }

    set rows {}
    set summary {}
    set titles {}
    foreach corner [dict keys $corners] {
        set conditions [corner linearity $corner]
        set runs [lmap current $currents {list 32 $current}]
        bench::say "$corner: code 32 at [llength $runs] currents"
        set frequencies [model::frequencies linearity [dict get $conditions parameters] \
            [dict get $conditions vdd] $runs]
        set deviations [::measure::deviations_pct $currents $frequencies]

        foreach current $currents frequency $frequencies deviation $deviations {
            lappend rows [format "%s,%.2f,%.7g,%.6g,%.4f" $corner [expr {$current * 1e6}] \
                $frequency [expr {$frequency / $current * 1e-9}] $deviation]
        }

        # Judge the 37 points and the five
        set all [::measure::nonlinearity_pct $currents $frequencies]
        set some [::measure::nonlinearity_pct [lmap index $five {lindex $currents $index}] \
            [lmap index $five {lindex $frequencies $index}]]
        foreach {points value} [list 37 $all 5 $some] {
            set verdict [verdict $value -Inf $limit]
            lappend summary [format "# %s,%g,%g,%d,%.4f,%g,%s" $corner [dict get $conditions vdd] \
                [dict get $conditions temp] $points $value $limit $verdict]
            bench::say [format "%s: nonlinearity over %d points %.4f %% (%s against %g %%)" \
                $corner $points $value $verdict $limit]
        }
        set gains [lmap current $currents frequency $frequencies {expr {$frequency / $current}}]
        bench::say [format "%s: f/I from %.2f to %.2f kHz/uA" $corner \
            [expr {[tcl::mathfunc::min {*}$gains] * 1e-9}] [expr {[tcl::mathfunc::max {*}$gains] * 1e-9}]]
        lappend titles $corner [format "%s, %g V, %g C (%.2f %%)" $corner \
            [dict get $conditions vdd] [dict get $conditions temp] $all]
    }

    set lines [list \
        "# made by make linearity (tclsh tools/model_sweep.tcl linearity) from the Verilog-A model at code 32, with parameters from the block benches (signoff sim model) at each corner" \
        "corner,current_ua,frequency_hz,gain_khz_per_ua,deviation_pct" \
        {*}$rows \
        "# corner,vdd_v,temp_c,points,nonlinearity_pct,limit_pct,verdict" \
        {*}$summary]
    publish linearity $lines $titles [list limit $limit]
}

proc sweep::trimsweep {} {
    variable corners
    set trimmed [limit trimmed_gain]
    set reach [limit function]
    set low $::measure::low_current
    set high $::measure::high_current

    set rows {}
    set summary {}
    set titles {}
    foreach corner [dict keys $corners] {
        set conditions [corner trimsweep $corner]
        set runs {}
        for {set code 0} {$code <= $::trim::last_code} {incr code} {
            lappend runs [list $code $low] [list $code $high]
        }
        bench::say "$corner: [expr {$::trim::last_code + 1}] codes at [format %g $low] and [format %g $high] A"
        set frequencies [model::frequencies trimsweep [dict get $conditions parameters] \
            [dict get $conditions vdd] $runs]

        set slopes {}
        set errors {}
        foreach {f2 f8} $frequencies {
            lappend slopes [::trim::slope $f2 $f8]
            lappend errors [::measure::gain_error_pct $f2 $f8]
        }
        set middle [lindex $slopes $::trim::mid_code]
        set steps [list {}]
        for {set code 1} {$code <= $::trim::last_code} {incr code} {
            lappend steps [expr {([lindex $slopes $code] - [lindex $slopes $code-1]) / $middle * 100.0}]
        }
        set code 0
        foreach {f2 f8} $frequencies error $errors step $steps {
            lappend rows [format "%s,%d,%.7g,%.7g,%.4f,%s" $corner $code $f2 $f8 $error \
                [expr {$step eq "" ? "" : [format %.4f $step]}]]
            incr code
        }

        # Pick the code nearest the target
        set best 0
        for {set code 1} {$code <= $::trim::last_code} {incr code} {
            if {abs([lindex $errors $code]) < abs([lindex $errors $best])} {
                set best $code
            }
        }
        set error [lindex $errors $best]
        set prefix [format "# %s,%g,%g" $corner [dict get $conditions vdd] [dict get $conditions temp]]
        lappend summary [format "%s,best_gain_error,%d,%.4f,%g,%g,%s" $prefix $best $error \
            [dict get $trimmed min] [dict get $trimmed max] \
            [verdict $error [dict get $trimmed min] [dict get $trimmed max]]]
        bench::say [format "%s: code 32 gain error %.4f %%, code %d nearest the target at %.4f %%" \
            $corner [lindex $errors $::trim::mid_code] $best $error]

        # Measure the reach from code 32 both ways
        set lowest [lsearch -exact -real $slopes [tcl::mathfunc::min {*}$slopes]]
        set highest [lsearch -exact -real $slopes [tcl::mathfunc::max {*}$slopes]]
        set below [expr {(1.0 - [lindex $slopes $lowest] / $middle) * 100.0}]
        set above [expr {([lindex $slopes $highest] / $middle - 1.0) * 100.0}]
        lappend summary \
            [format "%s,reach_below,%d,%.4f,%g,,%s" $prefix $lowest $below [expr {-[dict get $reach min]}] \
                [verdict $below [expr {-[dict get $reach min]}] Inf]] \
            [format "%s,reach_above,%d,%.4f,%g,,%s" $prefix $highest $above [dict get $reach max] \
                [verdict $above [dict get $reach max] Inf]]
        bench::say [format "%s: gain reaches %.2f %% below code 32 (code %d) and %.2f %% above (code %d)" \
            $corner $below $lowest $above $highest]

        # Record the smallest and largest steps, to show jumps and reversals
        set inner [lrange $steps 1 end]
        foreach {figure value} [list smallest_step [tcl::mathfunc::min {*}$inner] \
                largest_step [tcl::mathfunc::max {*}$inner]] {
            set code [expr {[lsearch -exact -real $inner $value] + 1}]
            lappend summary [format "%s,%s,%d,%.4f,,," $prefix $figure $code $value]
        }
        bench::say [format "%s: slope steps from %.4f to %.4f %% of code 32" $corner \
            [tcl::mathfunc::min {*}$inner] [tcl::mathfunc::max {*}$inner]]
        lappend titles $corner [format "%s, %g V, %g C (code %d, %+.3f %%)" $corner \
            [dict get $conditions vdd] [dict get $conditions temp] $best $error]
    }

    set lines [list \
        "# made by make trimsweep (tclsh tools/model_sweep.tcl trimsweep) from the Verilog-A model at 2 and 8 uA, with parameters from the block benches (signoff sim model) at each corner" \
        "corner,code,f2_hz,f8_hz,gain_error_pct,slope_step_pct" \
        {*}$rows \
        "# corner,vdd_v,temp_c,figure,code,value_pct,min_pct,max_pct,verdict" \
        {*}$summary]
    publish trimsweep $lines $titles [list low [dict get $trimmed min] high [dict get $trimmed max]]
}

# Write the table and its plot beside the runs, then move both into the documents
proc sweep::publish {mode lines titles settings} {
    variable corners
    variable results
    set folder [file join $bench::root build sweeps]
    set table [file join $folder $mode.csv]
    set picture [file join $folder $mode.png]
    bench::write_text $table "[join $lines \n]\n"

    set arguments [list csv='$table' png='$picture' corners='[dict keys $corners]']
    dict for {corner title} $titles {
        lappend arguments title_$corner='$title'
    }
    dict for {name value} $settings {
        lappend arguments "$name=$value"
    }
    file delete $picture
    # Take any message from gnuplot as a failure, since it warns and goes on over bad data
    if {[catch {exec gnuplot -e [join $arguments {; }] [file join $bench::root tools $mode.gp] 2>@1} message]
            || $message ne ""} {
        error "gnuplot failed on tools/$mode.gp: $message"
    }
    if {![file exists $picture] || [file size $picture] == 0} {
        error "gnuplot wrote no $picture"
    }

    file mkdir $results
    foreach path [list $table $picture] {
        file copy -force $path [file join $results [file tail $path]]
        bench::say "wrote doc/results/[file tail $path] ([file size $path] bytes)"
    }
}

bench::main {
    if {[llength $argv] != 1 || [lindex $argv 0] ni $sweep::modes} {
        error "give one mode of: [join $sweep::modes {, }]"
    }
    sweep::[lindex $argv 0]
}
