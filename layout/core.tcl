# Converter core layout

# Transistors of threshold.spice and steering.spice: total width, length, units in parallel, drain, gate, source
set transistors {
    xmtd1    nfet_01v8      1    2    1  itail  itail  vss
    xmtd2    nfet_01v8      1    2    1  itail  itail  vss
    xmtd3    nfet_01v8      1    2    1  itail  itail  vss
    xmtd4    nfet_01v8      1    2    1  itail  itail  vss
    xmtail1  nfet_01v8      1    2    1  tail   itail  vss
    xmtail2  nfet_01v8      1    2    1  tail   itail  vss
    xmtail3  nfet_01v8      1    2    1  tail   itail  vss
    xmtail4  nfet_01v8      1    2    1  tail   itail  vss
    xmbla    nfet_01v8      0.5  4    1  pa     itail  vss
    xmblb    nfet_01v8      0.5  4    1  pb     itail  vss
    xm1      nfet_01v8_lvt  4    0.5  2  pa     ramp   tail
    xm2      nfet_01v8_lvt  4    0.5  2  pb     vr     tail
    xm5      nfet_01v8_lvt  2    0.5  2  ramp   vmid   steer
    xm6      nfet_01v8_lvt  2    0.5  2  chg    vr     steer
    xmpre    nfet_01v8      0.42 0.15 1  cap    flag   vr0
    xm13     pfet_01v8_lvt  2    0.5  1  pa     pa     vdd
    xm3      pfet_01v8_lvt  2    0.5  1  pb     pb     vdd
    xm4a     pfet_01v8_lvt  2    0.5  1  xa     pa     vdd
    xm4b     pfet_01v8_lvt  2    0.5  1  xb     pb     vdd
    xm7      pfet_01v8_lvt  8    1    2  chg    chg    vdd
    xm8      pfet_01v8_lvt  8    1    2  ramp   chg    vdd
    xms1     pfet_01v8_lvt  8    0.5  2  vr     xa     iswing
    xms2     pfet_01v8_lvt  8    0.5  2  vr0    xb     iswing
}

# Transistor rows from bottom to top: body net and order of units, "-" is a dummy
set rows {
    tail    vss     {- xmtd1 xmtail1 xmtail2 xmtd2 xmtd3 xmtail3 xmtail4 xmtd4 -}
    bleed   vss     {- xmbla xmblb -}
    pair    vss     {- xm1 xm2 xm2 xm1 -}
    steer   vss     {- xm5 xm6 xm6 xm5 -}
    pre     vss     {xmpre}
    load    vdd     {- xm4a xm13 xm3 xm4b -}
    mirror  vdd     {- xm7 xm8 xm8 xm7 -}
    swing   iswing  {- xms1 xms2 xms2 xms1 -}
}

# Resistor strings of resistor_array.spice, outermost first: units, first and last net
set unit_resistor {w 1.41 l 9.2}
set strings {
    bias   200  vss   force
    ptat    60  vss   rptat
    eq      13  vr0   vr
    delay    2  ramp  cap
}
set tap_first 137
set tap_count 63
set array_columns 55

# Narrow resistors of the threshold cell, each drawn as equal segments in series
set narrow_resistor {w 0.35 l 75 segments 5}
set narrow_strings {
    xrxa  xa   vr0
    xrxb  vr0  xb
}

# Timing capacitor plates
set capacitor {w 15.81 l 15.81 plates 4 columns 2}

# Routing pitches and widths in um
set track_pitch 0.9
set track_width 0.4
set stub_width 0.28
set spine_pitch 1.6
set spine_width 0.6
set channel_margin 0.7
set block_gap 4.0
# The kit's resistor generator spaces array units by these amounts
set resistor_space_x 0.48
set resistor_space_y 0.52

set ports {vdd vss ramp cap vr vr0 vmid force rptat itail iswing flag steer pa pb}
for {set k 0} {$k < $tap_count} {incr k} { lappend ports tap$k }

puts "core: drawing from [info script]"
snap internal
set unit [magic::i2u 1]

# Paint and via helpers, coordinates in um
proc grid {value} {
    return [expr {round($value / 0.005) * 0.005}]
}

proc setbox {x1 y1 x2 y2} {
    box values [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
}

proc rect {layer x1 y1 x2 y2} {
    setbox [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $layer
}

proc hwire {layer y x1 x2 width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $half}] [expr {$y - $half}] [expr {max($x1, $x2) + $half}] [expr {$y + $half}]
}

proc vwire {layer x y1 y2 width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2) - $half}] [expr {$x + $half}] [expr {max($y1, $y2) + $half}]
}

proc square {x y size} {
    set half [expr {$size / 2.0}]
    setbox [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc mcon {x y} { square $x $y 0.17; sky130::mcon_draw }
proc via1 {x y} { square $x $y 0.26; sky130::via1_draw }

# On a drain or source strip the first metal must grow along the strip, not across it
proc strip_via1 {x y} {
    square $x $y 0.26
    paint via1
    setbox [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    paint metal1
    paint metal2
}
proc via2 {x y} { square $x $y 0.28; sky130::via2_draw }
proc via3 {x y} { square $x $y 0.32; sky130::via3_draw }

proc place {cell x y} {
    setbox $x $y $x $y
    getcell $cell child 0 0
}

proc tag {net x y layer} {
    square $x $y 0.1
    label $net center $layer
}

# Return the bounding box in um of some layers of the loaded cell
proc extent {layers} {
    global unit
    box values -1000000 -1000000 1000000 1000000
    select clear
    select area $layers
    set box [select bbox]
    select clear
    return [lmap value $box {expr {$value * $unit}}]
}

# Make a transistor unit cell and measure its terminals
proc mos_cell {type w l} {
    global mos_cells unit
    set key "$type $w $l"
    if {[info exists mos_cells($key)]} { return $mos_cells($key) }
    set name [magic::gencell_makecell sky130::sky130_fd_pr__$type w $w l $l nf 1 m 1 \
        topc 1 botc 0 guard 1]
    load $name
    set ring [lmap value [property FIXED_BBOX] {expr {$value * $unit}}]
    set all [extent *]
    set contact [expr {[string match n* $type] ? "ndiffc" : "pdiffc"}]
    lassign [extent $contact] cx1 cy1 cx2 cy2
    lassign [extent polycont] gx1 gy1 gx2 gy2
    set sd_y [expr {($cy1 + $cy2) / 2.0}]
    set contact_y [expr {($gy1 + $gy2) / 2.0}]

    # Lift the gate via clear of the drain and source vias on short devices
    set gate_y [expr {max($contact_y, $cy2 + 0.33, $sd_y + 0.5)}]
    set cell [dict create name $name ring $ring all $all \
        left [expr {$cx1 + 0.085}] right [expr {$cx2 - 0.085}] sd_y $sd_y \
        gate_x [expr {($gx1 + $gx2) / 2.0}] contact_y $contact_y gate_y $gate_y]
    set mos_cells($key) $cell
    return $cell
}

# Make a resistor unit cell and measure its end pads
proc resistor_cell {w l} {
    set type res_high_po_[string map {. p} [format %.2f $w]]
    set name [magic::gencell_makecell sky130::sky130_fd_pr__$type w $w l $l m 1 nx 1 guard 0]
    load $name
    lassign [extent xpolycontact] x1 y1 x2 y2
    lassign [extent ppolyres] bx1 by1 bx2 by2
    return [dict create name $name width [expr {$x2 - $x1}] height [expr {$y2 - $y1}] \
        pad [expr {($by2 + $y2) / 2.0}] body [expr {$by2 - 0.5}]]
}

# Every horizontal track ends on its net's spine: {net y x_min}
set tracks {}
proc track {net y x} {
    global tracks
    lappend tracks [list $net $y $x]
}

# Generate every cell first, then draw the top cell
puts "core: generating device cells"
foreach {name type w l units drain gate source} $transistors {
    set device($name) [list $type [expr {double($w) / $units}] $l $units $drain $gate $source]
}
foreach {row body order} $rows {
    set first [lsearch -inline -not $order -]
    lassign $device($first) type w l
    foreach name $order {
        if {$name eq "-"} { continue }
        lassign $device($name) other_type other_w other_l units
        if {$other_type ne $type || $other_w != $w || $other_l != $l} {
            error "row $row mixes unit sizes at $name"
        }
        if {[llength [lsearch -all $order $name]] != $units} {
            error "row $row places $name a different number of times than its $units units"
        }
    }
    set row_cell($row) [mos_cell $type $w $l]
}
dict with unit_resistor {
    set unit_cell [resistor_cell $w $l]
}
dict with narrow_resistor {
    set narrow_cell [resistor_cell $w [expr {double($l) / $segments}]]
}
dict with capacitor {
    set plate_cell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $w l $l nx 1 ny 1]
    load $plate_cell
    set plate_all [extent metal3]
    set plate_top [extent mimcapcontact]
}

cellname create core
load core
box values 0 0 0 0

# Transistor rows with a channel of tracks below each row for drains, sources and
# body, and one above it for gates
puts "core: placing transistor rows"
set y 0.0
set right_edge 0.0
set previous_gates {}
set row_centres {}
foreach {row body order} $rows {
    set cell $row_cell($row)
    lassign [dict get $cell ring] rx1 ry1 rx2 ry2
    lassign [dict get $cell all] ax1 ay1 ax2 ay2
    set pitch [expr {$rx2 - $rx1}]

    # Collect terminals: {net x y} for sources and drains, gates and body
    set terminals {}
    set gates {}
    set x [expr {-$rx1}]
    foreach name $order {
        if {$name eq "-"} {
            set nets [list $body $body $body]
        } else {
            lassign $device($name) type w l units drain gate source
            set nets [list $drain $gate $source]
        }
        lappend terminals [list [lindex $nets 0] [expr {$x + [dict get $cell left]}] d]
        lappend terminals [list [lindex $nets 2] [expr {$x + [dict get $cell right]}] d]
        lappend gates [list [lindex $nets 1] [expr {$x + [dict get $cell gate_x]}] g]
        lappend placed($row) $x
        set x [expr {$x + $pitch}]
    }
    lappend terminals [list $body 0.0 b]
    set right_edge [expr {max($right_edge, $x + $rx1 + ($ax2 - $rx2))}]

    # Stack the tracks: gates of the row below, then this row's drains, sources and body
    set below {}
    foreach terminal $terminals {
        set net [lindex $terminal 0]
        if {$net ni $below} { lappend below $net }
    }
    set gate_nets {}
    foreach terminal $previous_gates {
        set net [lindex $terminal 0]
        if {$net ni $gate_nets} { lappend gate_nets $net }
    }
    set y [expr {$y + $channel_margin}]
    foreach net $gate_nets {
        set track_y($net,gate) $y
        set y [expr {$y + $track_pitch}]
    }
    foreach net $below {
        set track_y($net,sd) $y
        set y [expr {$y + $track_pitch}]
    }
    set y [expr {$y - $track_pitch + $channel_margin}]

    # Gate stubs of the row below
    foreach terminal $previous_gates {
        lassign $terminal net gx gy
        set ty $track_y($net,gate)
        via1 $gx $gy
        vwire metal2 $gx $gy $ty $stub_width
        via2 $gx $ty
        track $net $ty $gx
    }

    # Place the cells of this row
    set origin_y [expr {$y - $ay1}]
    foreach x $placed($row) {
        place [dict get $cell name] $x $origin_y
    }
    lappend row_centres [expr {$origin_y + ([dict get $cell sd_y])}]

    # Drain, source and body stubs
    set sd_y [expr {$origin_y + [dict get $cell sd_y]}]
    foreach terminal $terminals {
        lassign $terminal net tx kind
        set ty $track_y($net,sd)
        if {$kind eq "b"} {
            set by [expr {$origin_y + $ry1}]
            mcon $tx $by
            via1 $tx $by
            vwire metal2 $tx $by $ty $stub_width
        } else {
            strip_via1 $tx $sd_y
            vwire metal2 $tx $sd_y $ty $stub_width
        }
        via2 $tx $ty
        track $net $ty $tx
    }
    set previous_gates {}
    foreach gate $gates {
        lassign $gate net gx
        set gy [expr {$origin_y + [dict get $cell gate_y]}]
        vwire metal1 $gx [expr {$origin_y + [dict get $cell contact_y]}] $gy 0.26
        lappend previous_gates [list $net $gx $gy]
    }
    unset track_y
    set y [expr {$origin_y + $ay2}]
}

# Gate channel above the top row
set gate_nets {}
foreach terminal $previous_gates {
    set net [lindex $terminal 0]
    if {$net ni $gate_nets} { lappend gate_nets $net }
}
set y [expr {$y + $channel_margin}]
foreach net $gate_nets {
    set gate_track($net) $y
    set y [expr {$y + $track_pitch}]
}
foreach terminal $previous_gates {
    lassign $terminal net gx gy
    set ty $gate_track($net)
    via1 $gx $gy
    vwire metal2 $gx $gy $ty $stub_width
    via2 $gx $ty
    track $net $ty $gx
}
set y [expr {$y + $block_gap}]

# Draw a serpentine resistor block: chain of segments {string first count entry exit},
# units in rows of an odd number of columns, dummies in a frame
proc resistor_block {cell columns segments y0 frame_rows node_name} {
    global track_pitch stub_width resistor_space_x resistor_space_y right_edge
    set pitch_x [expr {[dict get $cell width] + $resistor_space_x}]
    set pitch_y [expr {[dict get $cell height] + $resistor_space_y}]
    set pad [dict get $cell pad]
    set body [dict get $cell body]
    set jumper [expr {min(0.5, [dict get $cell width])}]
    set total 0
    foreach segment $segments { incr total [lindex $segment 2] }
    set row_count [expr {($total + $columns - 1) / $columns}]
    if {$row_count > 1 && $columns % 2 == 0} { error "a serpentine of several rows needs an odd column count" }
    set frame [expr {$frame_rows ? 1 : 0}]
    set first_row [expr {-$frame}]

    # Unit centres, frame columns at -1 and columns
    set x_of {apply {{column pitch_x} {expr {($column + 1.5) * $pitch_x}}}}
    set centre_y {}
    for {set row $first_row} {$row < $row_count + $frame} {incr row} {
        dict set centre_y $row [expr {$y0 + ($row + $frame + 0.5) * $pitch_y}]
    }

    # Dummies around the units, all tied to vss
    set name [dict get $cell name]
    for {set row $first_row} {$row < $row_count + $frame} {incr row} {
        set cy [dict get $centre_y $row]
        set dummy_columns [list -1 $columns]
        if {$row < 0 || $row >= $row_count} {
            for {set column 0} {$column < $columns} {incr column} { lappend dummy_columns $column }
        }
        foreach column $dummy_columns {
            place $name [{*}$x_of $column $pitch_x] $cy
        }
    }
    set bottom [expr {[dict get $centre_y $first_row] - $pad}]
    set top [expr {[dict get $centre_y [expr {$row_count - 1 + $frame}]] + $pad}]
    foreach column [list -1 $columns] {
        vwire metal1 [{*}$x_of $column $pitch_x] $bottom $top $jumper
    }
    if {$frame_rows} {
        foreach row [list -1 $row_count] {
            foreach end {-1 1} {
                hwire metal1 [expr {[dict get $centre_y $row] + $end * $pad}] \
                    [{*}$x_of -1 $pitch_x] [{*}$x_of $columns $pitch_x] $jumper
            }
        }
    }

    # Units along the chain, alternating direction in each row
    set index 0
    set terminals {}
    foreach segment $segments {
        lassign $segment string first count entry exit
        for {set k 0} {$k < $count} {incr k} {
            set row [expr {$index / $columns}]
            set step [expr {$index % $columns}]
            set column [expr {$row % 2 == 0 ? $step : $columns - 1 - $step}]
            set cx [{*}$x_of $column $pitch_x]
            set cy [dict get $centre_y $row]
            place $name $cx $cy
            set in_end [expr {$step % 2 == 0 ? -1 : 1}]
            if {$k == 0} {
                lappend terminals [list $entry $cx [expr {$cy + $in_end * $pad}] $in_end $row]
            }
            if {$k == $count - 1} {
                lappend terminals [list $exit $cx [expr {$cy - $in_end * $pad}] [expr {-$in_end}] $row]
            } else {
                # Join to the next unit of the chain
                set next [expr {$index + 1}]
                set next_row [expr {$next / $columns}]
                set node [{*}$node_name $string [expr {$first + $k}]]
                if {$next_row == $row} {
                    set next_step [expr {$next % $columns}]
                    set next_column [expr {$row % 2 == 0 ? $next_step : $columns - 1 - $next_step}]
                    set jy [expr {$cy - $in_end * $pad}]
                    set nx [{*}$x_of $next_column $pitch_x]
                    hwire metal1 $jy $cx $nx $jumper
                    if {$node ne ""} { tag $node [expr {($cx + $nx) / 2.0}] $jy metal1 }
                } else {
                    set ny [dict get $centre_y $next_row]
                    vwire metal1 $cx [expr {$cy + $pad}] [expr {$ny - $pad}] $jumper
                    if {$node ne ""} { tag $node $cx [expr {($cy + $ny) / 2.0}] metal1 }
                }
            }
            incr index
        }
    }
    lappend terminals [list vss [{*}$x_of $columns $pitch_x] [expr {[dict get $centre_y 0] - $pad}] -1 0]

    # Take every end of a string to its own track across the row, top ends from the
    # top down and bottom ends from the bottom up
    foreach terminal $terminals {
        set key "[lindex $terminal 4],[lindex $terminal 3]"
        if {![info exists ends($key)]} { set ends($key) 0 }
        incr ends($key)
    }
    for {set row 0} {$row < $row_count} {incr row} {
        foreach end {-1 1} { if {![info exists ends($row,$end)]} { set ends($row,$end) 0 } }
        if {($ends($row,-1) + $ends($row,1) - 1) * $track_pitch > 2 * $body} {
            error "too many string ends in resistor row $row"
        }
    }
    foreach terminal $terminals {
        lassign $terminal net tx ty end row
        set key "$row,$end"
        if {![info exists used($key)]} { set used($key) 0 }
        set ty_track [expr {[dict get $centre_y $row] + $end * ($body - $used($key) * $track_pitch)}]
        incr used($key)
        via1 $tx $ty
        vwire metal2 $tx $ty $ty_track $stub_width
        via2 $tx $ty_track
        track $net $ty_track $tx
    }
    set right_edge [expr {max($right_edge, [{*}$x_of $columns $pitch_x] + $pitch_x)}]
    return [expr {[dict get $centre_y [expr {$row_count - 1 + $frame}]] + $pitch_y / 2.0}]
}

# Name the node after unit k of a string, or nothing for an unlabelled inner node
proc array_node {string k} {
    global tap_first tap_count
    if {$string eq "bias" && $k >= $tap_first && $k < $tap_first + $tap_count} {
        return tap[expr {$k - $tap_first}]
    }
    return ""
}
proc narrow_node {string k} { return "" }

# Main array: outer strings split in halves around the innermost one
puts "core: placing resistor arrays"
set inner [lindex $strings end-3]
set head {}
set tail {}
foreach {string units first last} [lrange $strings 0 end-4] {
    set half [expr {$units / 2}]
    set middle [expr {[array_node $string $half] ne "" ? [array_node $string $half] : "${string}_$half"}]
    lappend head [list $string 1 $half $first $middle]
    set tail [linsert $tail 0 [list $string [expr {$half + 1}] [expr {$units - $half}] $middle $last]]
}
lassign [lrange $strings end-3 end] string units first last
set segments [concat $head [list [list $string 1 $units $first $last]] $tail]

set narrow_segments {}
foreach {string first last} $narrow_strings {
    lappend narrow_segments [list $string 1 [dict get $narrow_resistor segments] $first $last]
}
set narrow_columns [expr {[llength $narrow_segments] * [dict get $narrow_resistor segments]}]

set y [resistor_block $narrow_cell $narrow_columns $narrow_segments $y 0 narrow_node]
set y [expr {$y + $block_gap}]
set y [resistor_block $unit_cell $array_columns $segments $y 1 array_node]

# Spines, one vertical wire a net right of the blocks
puts "core: wiring spines"
set spine_nets {}
foreach entry $tracks {
    set net [lindex $entry 0]
    if {$net ni $spine_nets && $net ni {cap vss}} { lappend spine_nets $net }
}
lappend spine_nets cap vss
set x [expr {$right_edge + $block_gap}]
foreach net $spine_nets {
    set spine_x($net) $x
    set spine_low($net) 1e9
    set spine_high($net) -1e9
    set x [expr {$x + $spine_pitch}]
}
foreach entry $tracks {
    lassign $entry net ty tx
    hwire metal3 $ty $tx $spine_x($net) $track_width
    via2 $spine_x($net) $ty
    set spine_low($net) [expr {min($spine_low($net), $ty)}]
    set spine_high($net) [expr {max($spine_high($net), $ty)}]
}
set mim_x [expr {$x + $block_gap}]

# Timing capacitor right of the spines, bottom plates joined on metal3 and
# top plates joined on metal4 outside the plates
puts "core: placing the timing capacitor"
lassign $plate_all px1 py1 px2 py2
lassign $plate_top tx1 ty1 tx2 ty2
set plate_w [expr {$px2 - $px1}]
set plate_h [expr {$py2 - $py1}]
set plate_gap 1.2
set columns [dict get $capacitor columns]
set plate_rows [expr {[dict get $capacitor plates] / $columns}]
set mim_y [lindex $row_centres 0]
set base_y [expr {$mim_y - $plate_h - $plate_gap}]
set strap 1.0
for {set row 0} {$row < $plate_rows} {incr row} {
    for {set column 0} {$column < $columns} {incr column} {
        set ox [expr {$mim_x + 3.0 + $column * ($plate_w + $plate_gap) - $px1}]
        set oy [expr {$base_y + $row * ($plate_h + $plate_gap) - $py1}]
        place $plate_cell $ox $oy
        set cx [expr {$ox + ($tx1 + $tx2) / 2.0}]
        if {$row < $plate_rows / 2} {
            vwire metal4 $cx [expr {$oy + $ty1 + 1.0}] [expr {$base_y - 1.0}] $strap
        } else {
            vwire metal4 $cx [expr {$oy + $ty2 - 1.0}] [expr {$base_y + $plate_rows * ($plate_h + $plate_gap) + 1.0 - $plate_gap}] $strap
        }
    }
}
set mim_right [expr {$mim_x + 3.0 + $columns * ($plate_w + $plate_gap) - $plate_gap}]
set mim_top [expr {$base_y + $plate_rows * ($plate_h + $plate_gap) - $plate_gap}]
rect metal3 [expr {$mim_x + 3.0}] $base_y $mim_right $mim_top
hwire metal4 [expr {$base_y - 1.0}] [expr {$mim_x + 1.0}] [expr {$mim_right - 1.0}] $strap
hwire metal4 [expr {$mim_top + 1.0}] [expr {$mim_x + 1.0}] [expr {$mim_right - 1.0}] $strap
vwire metal4 [expr {$mim_x + 1.0}] [expr {$base_y - 1.0}] [expr {$mim_top + 1.0}] $strap

# Capacitor plate to its spine through a transistor row, where no track runs
hwire metal4 $mim_y $spine_x(cap) [expr {$mim_x + 1.0}] $strap
via3 $spine_x(cap) $mim_y
via2 $spine_x(cap) $mim_y
square $spine_x(cap) $mim_y 0.6
paint metal3
set spine_low(cap) [expr {min($spine_low(cap), $mim_y)}]
set spine_high(cap) [expr {max($spine_high(cap), $mim_y)}]
set vss_y [expr {$base_y + 2.0}]
hwire metal3 $vss_y $spine_x(vss) [expr {$mim_x + 4.0}] $strap
via2 $spine_x(vss) $vss_y
set spine_low(vss) [expr {min($spine_low(vss), $vss_y)}]

foreach net $spine_nets {
    vwire metal2 $spine_x($net) $spine_low($net) $spine_high($net) $spine_width
    if {$net in $ports} {
        tag $net $spine_x($net) [expr {($spine_low($net) + $spine_high($net)) / 2.0}] metal2
    }
}

# Write the layout
select top cell
puts "core: bounding box [lmap value [box values] {expr {$value * $unit}}] um"
set output [expr {[info exists env(CORE_GDS)] ? $env(CORE_GDS) : "core.gds"}]
gds write $output
puts "core: wrote $output"
quit -noprompt
