#!/usr/bin/env tclsh
# Converter area estimate

# Usage: tclsh tools/area_estimate.tcl CORE_AREA_UM2
# Sums the width times length of every MOSFET, resistor and MIM capacitor of each block's
# schematic, each grown by 1 um on both sides for contacts and spacing, and scales the
# undrawn blocks by the ratio of the core's drawn area to its own device area.

set root [file normalize [file join [file dirname [info script]] ..]]
if {[llength $argv] != 1 || ![string is double -strict [lindex $argv 0]] || [lindex $argv 0] <= 0} {
    puts stderr "usage: tclsh tools/area_estimate.tcl CORE_AREA_UM2"
    exit 1
}
set core_area [lindex $argv 0]

set blocks {
    core {core.spice threshold.spice steering.spice resistor_array.spice}
    bias {bias.spice}
    level {level.spice}
    tap_selector {tap_selector.spice}
    input_mirror {input_mirror.spice}
    output_buffer {output_buffer.spice}
}

# Sum the grown w*l of the kit's devices in one file
proc device_area {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    set area 0.0
    set count 0
    foreach line [split $text \n] {
        if {![regexp -nocase {^\s*x\S*\s.*\ysky130_fd_pr__(\w+)} $line -> device]} {
            continue
        }
        if {![regexp -nocase {\yw=([0-9.eE+-]+)} $line -> width]
                || ![regexp -nocase {\yl=([0-9.eE+-]+)} $line -> length]} {
            error "$path: no w and l in '$line'"
        }
        set area [expr {$area + ($width + 1.0) * ($length + 1.0)}]
        incr count
    }
    return [list $area $count]
}

# Add up each block
set totals {}
dict for {block files} $blocks {
    set area 0.0
    set count 0
    foreach file $files {
        lassign [device_area [file join $root cells $file]] part devices
        set area [expr {$area + $part}]
        incr count $devices
    }
    if {$count == 0} {
        error "block $block has no devices"
    }
    dict set totals $block $area
    puts stderr [format "area: %-14s %4d devices, %9.1f um2 of devices" $block $count $area]
}

# Scale the undrawn blocks like the core
set factor [expr {$core_area / [dict get $totals core]}]
set estimate $core_area
dict for {block area} $totals {
    if {$block ne "core"} {
        set estimate [expr {$estimate + $factor * $area}]
    }
}
puts [format "core_device_area_um2 = %.0f" [dict get $totals core]]
puts [format "packing_factor = %.3f" $factor]
puts [format "converter_area_um2 = %.0f" $estimate]
