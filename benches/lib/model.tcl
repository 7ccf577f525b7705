# Model parameters from block benches, and model runs

source [file join [file dirname [file normalize [info script]]] bench.tcl]

namespace eval model {
    variable osdi [file join $bench::root build model kavrelaxcco.osdi]
    variable currents {1e-6 3.25e-6 5.5e-6 7.75e-6 10e-6}
    variable startup 6e-6

    # Shunt of the sensor in every block deck
    variable sensor_shunt 100e6
    variable max_step 1e-10

    # Printed figures of the block benches that the model needs
    variable threshold_figures {upper_v lower_v hyst_v swing_v
        delay_up_1u_ns delay_down_1u_ns delay_up_5u_ns delay_down_5u_ns
        delay_up_10u_ns delay_down_10u_ns}
    variable mirror_figures {ratio_up_1u ratio_down_1u ratio_up_5u ratio_down_5u
        ratio_up_10u ratio_down_10u r_s_ohm cap_pf vr_step_v state_change_pct
        vin_1u_v vin_5u_v vin_10u_v}
    # Run the threshold deck at the corner's temperature alone, since the model needs no drift
    variable threshold_replace {{^foreach temperature } {foreach temperature $temp}}
    variable delay_figures {delay_up_1u_ns delay_down_1u_ns delay_up_5u_ns delay_down_5u_ns
        delay_up_10u_ns delay_down_10u_ns ratio_up_1u ratio_down_1u ratio_up_5u ratio_down_5u
        ratio_up_10u ratio_down_10u}
}

# Tell whether the netlist holds the core flattened from its layout
proc model::flat_core {netlist} {
    set inside 0
    set found 0
    foreach line [split [bench::read_text $netlist] \n] {
        if {[regexp -nocase {^\s*\.subckt\s+core\s} $line]} {
            set inside 1
            incr found
        } elseif {$inside && [regexp -nocase {^\s*\.ends} $line]} {
            set inside 0
        } elseif {$inside && [regexp -nocase {^\s*xthreshold\s} $line]} {
            return 0
        }
    }
    if {$found != 1} {
        error "$netlist defines the core $found times where exactly once was expected"
    }
    return 1
}

# Copy a block deck with the corner's header and netlist in place of its own include
proc model::block_deck {source name {replace {}}} {
    set netlist [bench::setting NETLIST]
    set flat [flat_core $netlist]
    set lines {}
    set dropped 0
    foreach line [split [bench::read_text [file join $bench::root benches $source]] \n] {
        # Probe the nets inside the extracted core by their flattened names
        if {$flat} {
            regsub -all {(xcore\.x\w+)\.(\w+)} $line {\1_\2} line
        }
        if {[regexp {^\s*\.include\s+"?\.\./cells/kavrelaxcco\.spice"?\s*$} $line]} {
            incr dropped
            continue
        }
        dict for {pattern text} $replace {
            if {[regexp $pattern $line]} {
                set line $text
                dict incr replace_count $pattern
            }
        }
        lappend lines $line
    }
    if {$dropped != 1} {
        error "$source holds $dropped includes of the top level where exactly one was expected"
    }
    foreach pattern [dict keys $replace] {
        if {![info exists replace_count] || ![dict exists $replace_count $pattern]
                || [dict get $replace_count $pattern] != 1} {
            error "$source must hold exactly one line matching '$pattern'"
        }
    }

    # Keep the title line first
    set deck [list [lindex $lines 0] \
        ".include \"[file normalize [bench::setting HEADER]]\"" \
        ".include \"[file normalize $netlist]\""]
    set path [file join [bench::setting DIR] $name.sp]
    bench::write_text $path [join [concat $deck [lrange $lines 1 end]] \n]
    return $path
}

# Run one deck and return its printed figures
proc model::simulate {path required} {
    set started [clock milliseconds]
    set figures [::measure::figures [bench::simulate $path] $required]
    bench::say [format "%s: %.1f s" [file tail $path] \
        [expr {([clock milliseconds] - $started) / 1000.0}]]
    return $figures
}

# Solve V_od = 2 n U_T (1 + ln(V_sw / (n U_T))) for n U_T by bisection
proc model::slope_voltage {v_od v_sw} {
    if {$v_od <= 0 || $v_sw <= $v_od} {
        error "model: no n U_T for V_od $v_od V and V_sw $v_sw V"
    }
    set low 1e-4
    set high [expr {$v_sw / 2.0}]
    foreach bound [list $low $high] {
        lappend values [expr {2.0 * $bound * (1.0 + log($v_sw / $bound)) - $v_od}]
    }
    if {[lindex $values 0] * [lindex $values 1] > 0} {
        error "model: V_od $v_od V is out of reach for V_sw $v_sw V"
    }
    for {set step 0} {$step < 60} {incr step} {
        set middle [expr {($low + $high) / 2.0}]
        if {2.0 * $middle * (1.0 + log($v_sw / $middle)) > $v_od} {
            set high $middle
        } else {
            set low $middle
        }
    }
    return [expr {($low + $high) / 2.0}]
}

# Run the threshold, mirror and delay benches and turn their figures into model parameters
proc model::parameters {} {
    variable sensor_shunt
    variable threshold_figures
    variable threshold_replace
    variable mirror_figures
    variable delay_figures

    set threshold [simulate [block_deck threshold.sp threshold $threshold_replace] $threshold_figures]
    report threshold $threshold $threshold_figures
    set upper [dict get $threshold upper_v]
    set lower [dict get $threshold lower_v]

    # Hold the plate 0.15 V beyond each threshold to set the state
    set line [format ".param centre=%.6g low=%.6g high=%.6g" \
        [expr {($upper + $lower) / 2.0}] [expr {$lower - 0.15}] [expr {$upper + 0.15}]]
    set mirror [simulate [block_deck mirror.sp mirror [list {^\.param centre=} $line]] $mirror_figures]
    report mirror $mirror $mirror_figures
    if {[dict get $mirror vr_step_v] < 0.2} {
        error "model: V_r moved [dict get $mirror vr_step_v] V between the two holds, so the state was not set"
    }
    if {abs([dict get $mirror state_change_pct]) > 1.0} {
        error "model: the charging current moved [dict get $mirror state_change_pct]% over the capacitance triangle"
    }

    # Drive the plate at I/C between the levels where the converter would turn, from the static currents and delays
    set capacitance [expr {[dict get $mirror cap_pf] * 1e-12}]
    set r_s [dict get $mirror r_s_ohm]
    set replace [list {^\.param upper=} [format ".param upper=%.6g lower=%.6g cap=%.6g" \
        $upper $lower $capacitance]]
    foreach current {1 5 10} {
        set charge [expr {[dict get $mirror ratio_up_${current}u] * $current * 1e-6}]
        set discharge [expr {[dict get $mirror ratio_down_${current}u] * $current * 1e-6}]
        set rising [expr {$charge / $capacitance}]
        set falling [expr {$discharge / $capacitance}]
        # Turn the plate at least 5 mV of sensed ramp past each static threshold. A one-way
        # delay near or below zero, which the slow triangle can read at 1 uA when hot, would
        # turn the sensed ramp on the threshold itself, and the state might not flip.
        set over_up [expr {max(0.005, $rising * [dict get $threshold delay_up_${current}u_ns] * 1e-9)}]
        set over_down [expr {max(0.005, $falling * [dict get $threshold delay_down_${current}u_ns] * 1e-9)}]
        set top [expr {$upper - $r_s * $charge + $over_up}]
        set bottom [expr {$lower + $r_s * $discharge - $over_down}]
        lappend replace "^\\.param su$current=" [format ".param su%d=%.6g sd%d=%.6g top%d=%.6g bottom%d=%.6g" \
            $current $rising $current $falling $current $top $current $bottom]
    }
    set delay [simulate [block_deck delay.sp delay $replace] $delay_figures]
    report delay $delay $delay_figures

    set v_hyst [dict get $threshold hyst_v]
    set v_sw [dict get $threshold swing_v]
    set parameters [dict create \
        C $capacitance \
        R_S $r_s \
        V_HYST $v_hyst \
        V_SW $v_sw \
        V_CENTRE [expr {($upper + $lower) / 2.0}] \
        N_UT [slope_voltage [expr {$v_sw - $v_hyst}] $v_sw]]
    dict set parameters V_IN [dict get $mirror vin_5u_v]

    # Refer the ratios to the current into the pin, since the sensor's shunt takes V_in/R from the source
    foreach current {1 5 10} {
        set pin [expr {$current * 1e-6 - [dict get $mirror vin_${current}u_v] / $sensor_shunt}]
        set scale [expr {$current * 1e-6 / $pin}]
        dict set parameters T_D_UP_$current [expr {[dict get $delay delay_up_${current}u_ns] * 1e-9}]
        dict set parameters T_D_DOWN_$current [expr {[dict get $delay delay_down_${current}u_ns] * 1e-9}]
        dict set parameters RATIO_UP_$current [expr {[dict get $delay ratio_up_${current}u] * $scale}]
        dict set parameters RATIO_DOWN_$current [expr {[dict get $delay ratio_down_${current}u] * $scale}]
    }
    dict for {name value} $parameters {
        if {![::measure::finite $value] || $value <= 0} {
            error "model: parameter $name came out as $value"
        }
    }
    return $parameters
}

# Print the figures that a block bench gave
proc model::report {bench figures names} {
    foreach name $names {
        bench::say "$bench: $name = [dict get $figures $name]"
    }
}

# Model card for ngspice
proc model::card {parameters} {
    set lines [list ".model converter kavrelaxcco"]
    dict for {name value} $parameters {
        lappend lines [format "+ %s=%.8g" $name $value]
    }
    return [join $lines \n]
}

# Write a model deck that runs every code and current in turn, and return the window of each
# run as {from until}
proc model::deck {path parameters vdd runs} {
    variable osdi
    variable startup
    variable max_step
    if {![file exists $osdi]} {
        error "the compiled model $osdi is missing; run make model"
    }

    set lines [list "* kavrelaxcco model" \
        [card $parameters] \
        {*}[bench::fixture "isens 0 iin dc 1e-6" $vdd] \
        "* trim bits"]
    for {set bit 0} {$bit < 6} {incr bit} {
        lappend lines "vtrim$bit bit$bit 0 dc 0" "rtrim$bit bit$bit trim$bit 1k"
    }
    lappend lines "" \
        "nconverter vdd 0 iin vref trim0 trim1 trim2 trim3 trim4 trim5 out converter" \
        "cload out 0 0.2p" \
        "" \
        ".control" \
        "pre_osdi [file normalize $osdi]" \
        "set num_threads=1" \
        "save v(out)"

    # Measure eight periods after the start-up allowance, stopping after twelve of a part 30% slow
    set level [expr {$vdd / 2.0}]
    set windows {}
    set index 0
    foreach run $runs {
        lassign $run code current
        set code [::trim::code $code]
        for {set bit 0} {$bit < 6} {incr bit} {
            lappend lines [format "alter vtrim%d dc = %g" $bit [expr {(($code >> $bit) & 1) * $vdd}]]
        }
        lappend lines [format "alter isens dc = %g" $current]
        set stop [format %.4g [expr {$startup + 12.0 / (0.7 * $::trim::target * $current)}]]
        lappend windows [list $startup $stop]
        lappend lines \
            [format "tran %g %s 0 %g" [expr {$max_step / 2}] $stop $max_step] \
            [format "meas tran t1_%d when v(out)=%g rise=1 td=%g" $index $level $startup] \
            [format "meas tran t2_%d when v(out)=%g rise=9 td=%g" $index $level $startup]
        incr index
    }
    lappend lines ".endc" ".end" ""
    bench::write_text $path [join $lines \n]
    return $windows
}

# Frequencies of the model at each {code current} run
proc model::frequencies {name parameters vdd runs} {
    set path [file join [bench::setting DIR] $name.sp]
    set windows [deck $path $parameters $vdd $runs]
    set started [clock milliseconds]
    set output [bench::simulate $path]
    set result [bench::crossings $output [lmap run $runs {lindex $run 1}] $windows [file rootname $path].log]
    bench::say [format "%s: %.1f s" [file tail $path] \
        [expr {([clock milliseconds] - $started) / 1000.0}]]
    return $result
}
