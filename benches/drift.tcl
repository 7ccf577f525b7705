#!/usr/bin/env tclsh
# Drift bench

source [file join [file dirname [file normalize [info script]]] lib bench.tcl]

bench::main {
    set header [bench::setting HEADER]
    set conditions [bench::corner $header]

    # Trim at 27 C and 1.8 V on a copy of the header, because a second .param vdd can be lost.
    set reference [bench::retarget $header header_27c_1v8.spice 27 1.8]
    set code [dict get [bench::trim_code trim27 $reference 1.8] code]

    # Compare 5 uA at the corner with 27 C and 1.8 V
    set f27 [lindex [bench::frequencies drift27_code$code $reference 1.8 $code {5e-6}] 0]
    set vdd [dict get $conditions vdd]
    set frequency [lindex [bench::frequencies drift_code$code $header $vdd $code {5e-6}] 0]
    bench::figure drift_pct [format %.4f [expr {($frequency / $f27 - 1.0) * 100.0}]]
    bench::figure code $code
}
