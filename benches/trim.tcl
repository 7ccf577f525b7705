#!/usr/bin/env tclsh
# Trim bench

source [file join [file dirname [file normalize [info script]]] lib bench.tcl]

bench::main {
    set header [bench::setting HEADER]
    set conditions [bench::corner $header]

    set result [bench::trim_code trim $header [dict get $conditions vdd]]
    bench::figure gain_error_pct [format %.4f [dict get $result gain_error_pct]]
    bench::figure code [dict get $result code]
}
