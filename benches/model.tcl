#!/usr/bin/env tclsh
# Model bench

source [file join [file dirname [file normalize [info script]]] lib model.tcl]

bench::main {
    set header [bench::setting HEADER]
    set conditions [bench::corner $header]
    set vdd [dict get $conditions vdd]

    # Parameters from the block benches at this corner
    set parameters [model::parameters]
    bench::write_text [file join [bench::setting DIR] model.spice] "[model::card $parameters]\n"

    # Model and transistors at 5 uA, code 32
    set model_5u [lindex [model::frequencies model_5u $parameters $vdd {{32 5e-6}}] 0]
    set transistors_5u [lindex [bench::frequencies transistors_5u $header $vdd 32 {5e-6}] 0]
    bench::say [format "f(5 uA): model %.7g Hz, transistors %.7g Hz" $model_5u $transistors_5u]

    # Model at the five currents of the nonlinearity row, then at 2 and 8 uA for its untrimmed gain
    set runs {}
    foreach current [concat $model::currents {2e-6 8e-6}] {
        lappend runs [list 32 $current]
    }
    set frequencies [model::frequencies model_sweep $parameters $vdd $runs]
    set sweep [lrange $frequencies 0 end-2]
    bench::say "model frequencies [join $frequencies {, }] Hz"

    bench::figure agreement_pct [format %.4f [expr {($model_5u / $transistors_5u - 1.0) * 100.0}]]
    bench::figure nonlinearity_pct [format %.4f [::measure::nonlinearity_pct $model::currents $sweep]]
    bench::figure gain_error_pct [format %.4f [::measure::gain_error_pct {*}[lrange $frequencies end-1 end]]]
    bench::figure model_5u_hz [format %.7g $model_5u]
    bench::figure transistors_5u_hz [format %.7g $transistors_5u]
    foreach name {C R_S V_HYST V_SW V_CENTRE N_UT V_IN T_D_UP_5 T_D_DOWN_5 RATIO_UP_5 RATIO_DOWN_5} {
        set value [dict get $parameters $name]
        switch -glob $name {
            C {bench::figure cap_pf [format %.5g [expr {$value * 1e12}]]}
            R_S {bench::figure r_s_ohm [format %.5g $value]}
            T_D_* {bench::figure [string tolower $name]_ns [format %.4g [expr {$value * 1e9}]]}
            RATIO_* {bench::figure [string tolower $name] [format %.5g $value]}
            default {bench::figure [string tolower $name]_v [format %.5g $value]}
        }
    }
}
