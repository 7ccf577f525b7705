# Converter core layout

# Transistors of threshold.spice and steering.spice: total width, length, units in parallel,
# drain, gate, source. Parallel devices of one cell file (xmtail1..4, xmfd1..4, xmfo1..16)
# are one entry here with their total width.
set transistors {
    xmtd     nfet_01v8      2    2    1  itail  itail  vss
    xmtail   nfet_01v8      8    2    4  tail   itail  vss
    xm1      nfet_01v8_lvt  4    0.25 2  pa     ramp   tail
    xm2      nfet_01v8_lvt  4    0.25 2  pb     vr     tail
    xm9      nfet_01v8      2    0.15 2  vr     pb     sw
    xm10     nfet_01v8      2    0.15 2  dummy  pa     sw
    xmfd     nfet_01v8      16   8    4  fx     fgate  vss
    xmfo     nfet_01v8      64   8    16 fy     fgate  vss
    xmfc     nfet_01v8      2    0.5  1  fgate  iswing fx
    xmfco    nfet_01v8      8    0.5  4  sw     iswing fy
    xm5      nfet_01v8_lvt  4    0.5  2  ramp   vmid   steer
    xm6      nfet_01v8_lvt  4    0.5  2  chg    vr     steer
    xm7      pfet_01v8_lvt  8    2    2  chg    chg    vdd
    xm8      pfet_01v8_lvt  8    2    2  ramp   chg    vdd
    xmpre    nfet_01v8      0.42 0.15 1  cap    flag   vlow
}

# Transistor rows from bottom to top: body net and order of units, "-" is a dummy.
# A device may spread over several rows, as the fold mirror does over four.
set rows {
    fold_1     vss  {- xmfo xmfo xmfd xmfo xmfo -}
    fold_2     vss  {- xmfo xmfo xmfd xmfo xmfo -}
    fold_3     vss  {- xmfo xmfo xmfd xmfo xmfo -}
    fold_4     vss  {- xmfo xmfo xmfd xmfo xmfo -}
    pre        vss  {xmpre}
    cascode    vss  {- xmfco xmfco xmfc xmfco xmfco -}
    tail       vss  {- xmtail xmtail xmtd xmtail xmtail -}
    mirror     vdd  {- xm7 xm8 xm8 xm7 -}
    steer      vss  {- xm5 xm6 xm6 xm5 -}
    switch     vss  {- xm9 xm10 xm10 xm9 -}
    pair       vss  {- xm1 xm2 xm2 xm1 -}
}

# Resistor strings of resistor_array.spice, outermost first: units, first and last net.
# The main array holds the 1.41 um units, the narrow array the 0.35 um ones.
set unit_resistor {w 1.41 l 9.2}
set strings {
    bias   200  vss   force
    ptat    60  vss   rptat
    eq      11  vr    vrt
    dummy   11  dummy vrt
    top      3  vload vrt
}
# R_s sets an absolute delay, not a ratio, so it stays out of the centroid and takes the
# first places of the chain, nearest the ramp and capacitor spines
set edge_strings {
    delay    1  ramp  cap
}
set array_rows 5
set tap_first 137
set tap_count 63

# Narrow strings, the first two matched to each other
set narrow_resistor {w 0.35 l 9.2}
set narrow_strings {
    loada    7  pa     vload
    loadb    7  pb     vload
    fold     5  iswing fgate
}
set narrow_rows 1

# Timing capacitor plates
set capacitor {w 15.81 l 15.81 plates 4 columns 2}

# Routing in um
set track_pitch 1.0
set track_width 0.4
set stub_width 0.28
set spine_pitch 1.6
set spine_width 0.4
set strap_width 0.6
set channel_margin 0.7
set block_gap 4.0
set spine_gap 2.0
set ring_clearance 1.5
set quiet {vss vdd}
# Their capacitance sets the switching delay, so their spines lie nearest the blocks and
# a vss shield parts their tracks from any other signal but a steady bias net
set critical {vr pa pb}
# Nets of the threshold loop and the steering reversal, whose spines come next
set fast {dummy chg sw tail ramp}
set steady {vrt vload iswing fgate itail vmid vlow flag}
# The kit's resistor generator spaces array units by these amounts
set resistor_space_x 0.48
set resistor_space_y 0.52

set ports {vdd vss ramp cap vr vrt vload vmid vlow force rptat itail iswing flag steer pa pb}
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
proc via2 {x y} { square $x $y 0.28; sky130::via2_draw }
proc via3 {x y} { square $x $y 0.32; sky130::via3_draw }

# On a drain or source strip the first metal must grow along the strip, not across it
proc strip_via1 {x y} {
    square $x $y 0.26
    paint via1
    setbox [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    paint metal1
    paint metal2
}

# Land a fourth-metal strap on a spine
proc landing {x y} {
    via3 $x $y
    via2 $x $y
    square $x $y 0.6
    paint metal3
}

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

# Horizontal tracks, kept until the spines are placed: {net y x}
set tracks {}
proc track {net y x} {
    global tracks
    lappend tracks [list $net $y $x]
}

# Order the nets of a channel with a quiet net between signals where one is at hand
proc channel_order {terminals} {
    global quiet
    set signals {}
    set supplies {}
    foreach terminal $terminals {
        set net [lindex $terminal 0]
        if {$net in $signals || $net in $supplies} { continue }
        if {$net in $quiet} { lappend supplies $net } else { lappend signals $net }
    }
    set half [expr {([llength $signals] + 1) / 2}]
    return [shielded [concat [lrange $signals 0 $half-1] $supplies [lrange $signals $half end]]]
}

# Put a shield, written "", between a critical net and any other signal beside it
proc shielded {order} {
    global quiet steady critical
    set result {}
    foreach net $order {
        set previous [lindex $result end]
        if {$previous ne "" && $previous ni [concat $quiet $steady] && $net ni [concat $quiet $steady] &&
            ($previous in $critical || $net in $critical)} {
            lappend result ""
        }
        lappend result $net
    }
    return $result
}

# Lay the tracks of a channel from y up and return the track of each net. A shield is a
# vss track from the rightmost terminal to the vss spine.
proc channel {order right} {
    global y track_pitch
    set tracks_of {}
    foreach net $order {
        if {$net eq ""} {
            track vss $y $right
        } else {
            dict set tracks_of $net $y
        }
        set y [expr {$y + $track_pitch}]
    }
    return $tracks_of
}

# Return the rightmost x of some terminals {net x ...}
proc reach {terminals} {
    return [tcl::mathfunc::max 0.0 {*}[lmap terminal $terminals { lindex $terminal 1 }]]
}

# Take terminals {net x y} on second metal to their tracks and record the tracks
proc stubs {terminals track_y} {
    global stub_width
    foreach terminal $terminals {
        lassign $terminal net x y
        set ty [dict get $track_y $net]
        vwire metal2 $x $y $ty $stub_width
        via2 $x $ty
        track $net $ty $x
    }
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
        lassign $device($name) other_type other_w other_l
        if {$other_type ne $type || $other_w != $w || $other_l != $l} {
            error "row $row mixes unit sizes at $name"
        }
        incr placed_units($name)
    }
    set row_cell($row) [mos_cell $type $w $l]
}
foreach {name type w l units drain gate source} $transistors {
    if {![info exists placed_units($name)] || $placed_units($name) != $units} {
        error "the rows place $name a different number of times than its $units units"
    }
}
dict with unit_resistor {
    set unit_cell [resistor_cell $w $l]
}
dict with narrow_resistor {
    set narrow_cell [resistor_cell $w $l]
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

# Transistor rows, each with a channel of tracks below it for drains, sources and body,
# and one above it for gates; the spines run left of every block
puts "core: placing transistor rows"
set y 0.0
set mos_right 0.0
set gates {}
set row_centres {}
foreach {row body order} [concat $rows {{} {} {}}] {
    set y [expr {$y + $channel_margin}]
    set gate_tracks [channel [channel_order $gates] [reach $gates]]
    if {$row eq ""} {
        stubs $gates $gate_tracks
        break
    }

    # Drains and sources of the units, left strip first, and the body at the ring corner
    set cell $row_cell($row)
    lassign [dict get $cell ring] rx1 ry1 rx2 ry2
    lassign [dict get $cell all] ax1 ay1 ax2 ay2
    set pitch [expr {$rx2 - $rx1}]
    set terminals {}
    set placed {}
    set x [expr {-$rx1}]
    foreach name $order {
        if {$name eq "-"} {
            set nets [list $body $body $body]
        } else {
            lassign $device($name) type w l count drain gate source
            set nets [list $drain $gate $source]
        }
        lappend terminals [list [lindex $nets 0] [expr {$x + [dict get $cell left]}] strip]
        lappend terminals [list [lindex $nets 2] [expr {$x + [dict get $cell right]}] strip]
        lappend placed [list $x [lindex $nets 1]]
        set x [expr {$x + $pitch}]
    }
    lappend terminals [list $body 0.0 ring]
    set mos_right [expr {max($mos_right, $x + $rx1 + ($ax2 - $rx2))}]

    # Lay a track of the body between a signal gate below and a signal drain or source
    set strip_order [channel_order $terminals]
    set last_gate [lindex [channel_order $gates] end]
    if {$last_gate ne "" && $last_gate ni $quiet && [lindex $strip_order 0] ni $quiet} {
        track $body $y [reach [concat $gates $terminals]]
        set y [expr {$y + $track_pitch}]
    }

    set strip_tracks [channel $strip_order [reach $terminals]]
    set y [expr {$y - $track_pitch + $channel_margin}]
    stubs $gates $gate_tracks

    # Place the units and bring their terminals to second metal
    set origin_y [expr {$y - $ay1}]
    set sd_y [expr {$origin_y + [dict get $cell sd_y]}]
    set contact_y [expr {$origin_y + [dict get $cell contact_y]}]
    set gate_y [expr {$origin_y + [dict get $cell gate_y]}]
    set body_y [expr {$origin_y + $ry1}]
    lappend row_centres $sd_y
    set stubbed {}
    foreach terminal $terminals {
        lassign $terminal net x kind
        if {$kind eq "ring"} {
            mcon $x $body_y
            via1 $x $body_y
            lappend stubbed [list $net $x $body_y]
        } else {
            strip_via1 $x $sd_y
            lappend stubbed [list $net $x $sd_y]
        }
    }
    stubs $stubbed $strip_tracks
    set gates {}
    foreach entry $placed {
        lassign $entry x net
        place [dict get $cell name] $x $origin_y
        set gx [expr {$x + [dict get $cell gate_x]}]
        vwire metal1 $gx $contact_y $gate_y 0.26
        via1 $gx $gate_y
        lappend gates [list $net $gx $gate_y]
    }
    set y [expr {$origin_y + $ay2}]
}
set mos_top $y

# Timing capacitor right of the transistor rows: bottom plates joined on third metal,
# top plates on fourth metal around them. Both straps cross the rows at their diffusion,
# where no track runs, so their landings on the spines are clear.
puts "core: placing the timing capacitor"
lassign $plate_all px1 py1 px2 py2
lassign $plate_top tx1 ty1 tx2 ty2
set plate_w [expr {$px2 - $px1}]
set plate_h [expr {$py2 - $py1}]
set plate_gap 1.2
set plate_columns [dict get $capacitor columns]
set plate_rows [expr {[dict get $capacitor plates] / $plate_columns}]
set vss_y [lindex $row_centres 0]
set cap_y [lindex $row_centres 1]
set mim_x [expr {$mos_right + $block_gap}]
set plates_x [expr {$mim_x + 3.0}]
set base_y [expr {$vss_y - 3.0}]
set mim_right [expr {$plates_x + $plate_columns * ($plate_w + $plate_gap) - $plate_gap}]
set mim_top [expr {$base_y + $plate_rows * ($plate_h + $plate_gap) - $plate_gap}]
set north_y [expr {$mim_top + 1.0}]
set south_y [expr {$base_y - 1.0}]
for {set row 0} {$row < $plate_rows} {incr row} {
    for {set column 0} {$column < $plate_columns} {incr column} {
        set ox [expr {$plates_x + $column * ($plate_w + $plate_gap) - $px1}]
        set oy [expr {$base_y + $row * ($plate_h + $plate_gap) - $py1}]
        place $plate_cell $ox $oy
        set cx [expr {$ox + ($tx1 + $tx2) / 2.0}]
        if {$row < $plate_rows / 2} {
            vwire metal4 $cx [expr {$oy + $ty1 + 1.0}] $south_y $strap_width
        } else {
            vwire metal4 $cx [expr {$oy + $ty2 - 1.0}] $north_y $strap_width
        }
    }
}
rect metal3 $mim_x $base_y $mim_right $mim_top
set bar_x [expr {$mim_x - 1.5}]
hwire metal4 $north_y $bar_x [expr {$mim_right + 1.0}] $strap_width
hwire metal4 $south_y $plates_x [expr {$mim_right + 1.0}] $strap_width
vwire metal4 [expr {$mim_right + 1.0}] $south_y $north_y $strap_width
vwire metal4 $bar_x $north_y $cap_y $strap_width
via3 [expr {$mim_x + 1.0}] $vss_y
if {$cap_y - $vss_y < 2.0 || $cap_y > $mim_top} { error "the capacitor straps do not fit the transistor rows" }
set y [expr {max($mos_top, $north_y + $strap_width) + $block_gap}]

# Return the row, the step along the row and the column of place index of a serpentine
proc serpentine {index columns} {
    set row [expr {$index / $columns}]
    set step [expr {$index % $columns}]
    return [list $row $step [expr {$row % 2 == 0 ? $step : $columns - 1 - $step}]]
}

# Draw a serpentine resistor block: chain of segments {string first count entry exit},
# units in rows of an odd number of columns after start dummies, dummies around them and
# a substrate ring
proc resistor_block {cell columns segments y0 start} {
    global track_pitch track_width stub_width resistor_space_x resistor_space_y ring_clearance ports
    set pitch_x [expr {[dict get $cell width] + $resistor_space_x}]
    set pitch_y [expr {[dict get $cell height] + $resistor_space_y}]
    set pad [dict get $cell pad]
    set body [dict get $cell body]
    set half_width [expr {[dict get $cell width] / 2.0}]
    set half_height [expr {[dict get $cell height] / 2.0}]
    set jumper [expr {min(0.5, [dict get $cell width])}]
    set total 0
    foreach segment $segments { incr total [lindex $segment 2] }
    set row_count [expr {($start + $total + $columns - 1) / $columns}]
    if {$row_count > 1 && $columns % 2 == 0} { error "a serpentine of several rows needs an odd column count" }
    set filled [expr {$start + $total - ($row_count - 1) * $columns}]
    set first_row -1
    set last_row $row_count

    # Unit centres, with the frame columns at -1 and columns
    set x0 [expr {$ring_clearance + 0.5 + $pitch_x / 2.0}]
    set y0 [expr {$y0 + $ring_clearance + 0.5}]
    set x_of [list apply {{x0 pitch column} {expr {$x0 + ($column + 1) * $pitch}}} $x0 $pitch_x]
    set centre_y {}
    for {set row $first_row} {$row <= $last_row} {incr row} {
        dict set centre_y $row [expr {$y0 + ($row + 1.5) * $pitch_y}]
    }

    # Dummies around the units, all tied to vss
    set name [dict get $cell name]
    for {set row $first_row} {$row <= $last_row} {incr row} {
        set cy [dict get $centre_y $row]
        set dummy_columns [list -1 $columns]
        if {$row < 0 || $row >= $row_count} {
            for {set column 0} {$column < $columns} {incr column} { lappend dummy_columns $column }
        }
        foreach column $dummy_columns {
            place $name [{*}$x_of $column] $cy
        }
    }
    set bottom [expr {[dict get $centre_y $first_row] - $pad}]
    set top [expr {[dict get $centre_y $last_row] + $pad}]
    foreach column [list -1 $columns] {
        vwire metal1 [{*}$x_of $column] $bottom $top $jumper
    }
    foreach row [list -1 $row_count] {
        foreach end {-1 1} {
            hwire metal1 [expr {[dict get $centre_y $row] + $end * $pad}] \
                [{*}$x_of -1] [{*}$x_of $columns] $jumper
        }
    }

    # Fill the start of the first row and the end of the last row with dummies, joined to
    # the frame column beside them
    if {$start > 0} {
        set cy [dict get $centre_y 0]
        for {set column 0} {$column < $start} {incr column} {
            place $name [{*}$x_of $column] $cy
        }
        foreach end {-1 1} {
            hwire metal1 [expr {$cy + $end * $pad}] [{*}$x_of -1] [{*}$x_of [expr {$start - 1}]] $jumper
        }
    }
    if {$filled < $columns} {
        set row [expr {$row_count - 1}]
        set cy [dict get $centre_y $row]
        set fill_columns {}
        for {set step $filled} {$step < $columns} {incr step} {
            set column [expr {$row % 2 == 0 ? $step : $columns - 1 - $step}]
            place $name [{*}$x_of $column] $cy
            lappend fill_columns $column
        }
        set frame_column [expr {$row % 2 == 0 ? $columns : -1}]
        foreach end {-1 1} {
            hwire metal1 [expr {$cy + $end * $pad}] [{*}$x_of [lindex $fill_columns 0]] \
                [{*}$x_of $frame_column] $jumper
        }
    }

    # Substrate ring on first metal, joined to the frame
    set ring_x1 [expr {[{*}$x_of -1] - $half_width - $ring_clearance}]
    set ring_x2 [expr {[{*}$x_of $columns] + $half_width + $ring_clearance}]
    set ring_y1 [expr {[dict get $centre_y $first_row] - $half_height - $ring_clearance}]
    set ring_y2 [expr {[dict get $centre_y $last_row] + $half_height + $ring_clearance}]
    # The sides stop short of the corners, where only first metal joins them, so that
    # no two contact strips overlap
    set inner_y1 [expr {$ring_y1 + 0.6}]
    set inner_y2 [expr {$ring_y2 - 0.6}]
    foreach side [list [list $ring_x1 $ring_y1 $ring_x2 $ring_y1] [list $ring_x1 $ring_y2 $ring_x2 $ring_y2] \
                      [list $ring_x1 $inner_y1 $ring_x1 $inner_y2] [list $ring_x2 $inner_y1 $ring_x2 $inner_y2]] {
        lassign $side x1 y1 x2 y2
        setbox [expr {$x1 - 0.085}] [expr {$y1 - 0.085}] [expr {$x2 + 0.085}] [expr {$y2 + 0.085}]
        sky130::subconn_draw
        sky130::mcon_draw
    }
    foreach x [list $ring_x1 $ring_x2] {
        vwire metal1 $x $ring_y1 $inner_y1 0.23
        vwire metal1 $x $inner_y2 $ring_y2 0.23
    }
    foreach column [list -1 $columns] {
        set x [{*}$x_of $column]
        set edge [expr {$column < 0 ? $ring_x1 : $ring_x2}]
        hwire metal1 [dict get $centre_y 0] $x $edge $jumper
    }

    # Units along the chain, alternating direction in each row
    set index $start
    set terminals {}
    foreach segment $segments {
        lassign $segment string first count entry exit
        for {set k 0} {$k < $count} {incr k} {
            lassign [serpentine $index $columns] row step column
            set cx [{*}$x_of $column]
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
                set node [array_node $string [expr {$first + $k}]]
                if {$next_row == $row} {
                    set next_step [expr {$next % $columns}]
                    set next_column [expr {$row % 2 == 0 ? $next_step : $columns - 1 - $next_step}]
                    set jy [expr {$cy - $in_end * $pad}]
                    set nx [{*}$x_of $next_column]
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
    # Take the frame to vss over the bottom row of dummies, where no string end has a track
    lappend terminals [list vss [{*}$x_of -1] [expr {[dict get $centre_y -1] + $pad}] 1 -1]

    # Give the ends of one net in one row a single track, so that the middle node of a
    # string runs along no other net to the spines. An end on the far side of the row
    # reaches that track by a stub across its unit.
    set groups {}
    foreach terminal $terminals {
        lassign $terminal net x y end row
        dict lappend groups "$net $row" $terminal
    }
    set local {}
    foreach terminal $terminals {
        lassign $terminal net x y end row
        dict lappend rows_of $net $row
    }
    dict for {net list} $rows_of {
        if {$net ni $ports && [llength $list] > 1 && [llength [lsort -unique $list]] == 1} { lappend local $net }
    }

    # Lay the tracks across the row, the local ones nearest the pads, top ends from the
    # top down and bottom ends from the bottom up
    set joined {}
    set others {}
    foreach key [dict keys $groups] {
        if {[lindex $key 0] in $local} { lappend joined $key } else { lappend others $key }
    }
    set order [concat $joined $others]
    set sides {}
    foreach key $order {
        lassign [lindex [dict get $groups $key] 0] net x y end row
        if {[crossing_blocked $terminals [dict get $groups $key] $end]} { set end [expr {-$end}] }
        dict lappend sides "$row $end" $key
    }
    dict for {side keys} $sides {
        lassign $side row end
        set used($row,$end) 0
        set previous {}
        foreach net [shielded [lmap key $keys { lindex $key 0 }]] {
            set ty [expr {[dict get $centre_y $row] + $end * ($body - $used($row,$end) * $track_pitch)}]
            incr used($row,$end)
            if {$net eq ""} {
                set shield_y $ty
                continue
            }
            set key [list $net $row]
            set slot($key) $ty
            set slot_end($key) $end
            set far [tcl::mathfunc::max {*}[lmap terminal [dict get $groups $key] { lindex $terminal 1 }]]
            if {[crossing_blocked $terminals [dict get $groups $key] $end]} {
                error "a stub of $net across resistor row $row meets another end"
            }
            if {[info exists shield_y]} {
                track vss $shield_y [expr {max($far, $previous)}]
                unset shield_y
            }
            set previous $far
        }
    }
    for {set row 0} {$row < $row_count} {incr row} {
        foreach end {-1 1} { if {![info exists used($row,$end)]} { set used($row,$end) 0 } }
        if {($used($row,-1) + $used($row,1) - 1) * $track_pitch > 2 * $body} {
            error "too many string ends in resistor row $row"
        }
    }

    # Take the ends to their tracks
    foreach key $order {
        set ty $slot($key)
        set xs {}
        foreach terminal [dict get $groups $key] {
            lassign $terminal net x y end row
            via1 $x $y
            if {$net in $local} {
                vwire metal2 $x $y $ty $stub_width
                via2 $x $ty
                lappend xs $x
            } else {
                stubs [list [list $net $x $y]] [dict create $net $ty]
            }
        }
        if {[llength $xs] > 0} {
            hwire metal3 $ty [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] $track_width
        }
    }
    return [expr {$ring_y2 + 0.3}]
}

# Tell whether an end of a group, taken across its unit to a track on the given side,
# would meet another end of that unit
proc crossing_blocked {terminals group side} {
    foreach terminal $group {
        lassign $terminal net x y end row
        if {$end == $side} { continue }
        foreach other $terminals {
            lassign $other other_net other_x other_y other_end other_row
            if {$other_row == $row && $other_end == $side && abs($other_x - $x) < 0.01} { return 1 }
        }
    }
    return 0
}

# Name the node after unit k of a string, or nothing for an unlabelled inner node
proc array_node {string k} {
    global tap_first tap_count
    if {$string eq "bias" && $k >= $tap_first && $k < $tap_first + $tap_count} {
        return tap[expr {$k - $tap_first}]
    }
    return ""
}

# Split every outer string in two around the innermost one, the inward part of each
# string taking the given number of units
proc nested_segments {strings splits} {
    set inward {}
    set outward {}
    foreach {string units first last} [lrange $strings 0 end-4] part $splits {
        set middle [array_node $string $part]
        if {$middle eq ""} { set middle ${string}_$part }
        lappend inward [list $string 1 $part $first $middle]
        set outward [linsert $outward 0 [list $string [expr {$part + 1}] [expr {$units - $part}] $middle $last]]
    }
    lassign [lrange $strings end-3 end] string units first last
    return [concat $inward [list [list $string 1 $units $first $last]] $outward]
}

# Pick the column count and start dummies of an array of some rows: an odd count for a
# serpentine, and the spare places split so that the centroid strings, which follow the
# edge strings, are centred on the array
proc array_shape {strings edge rows} {
    if {$rows % 2 == 0} { error "an array needs an odd number of rows to keep its centre" }
    set total 0
    set outside 0
    foreach {string units first last} $strings { incr total $units }
    foreach {string units first last} $edge { incr total $units; incr outside $units }
    set columns [expr {($total + $rows - 1) / $rows}]
    if {$rows > 1 && $columns % 2 == 0} { incr columns }
    set best {}
    for {set k 0} {$k < 4} {incr k} {
        set spare [expr {$rows * $columns - $total}]
        set start [expr {max(0, ($spare - $outside) / 2)}]
        set skew [expr {abs($spare - $outside - 2 * $start)}]
        if {$best eq "" || $skew < [lindex $best 2]} { set best [list $columns $start $skew] }
        if {$skew == 0} { break }
        incr columns [expr {$rows > 1 ? 2 : 1}]
    }
    return [lrange $best 0 1]
}

# Return the centroid {column row} of every string of a chain, whether every middle node
# has both of its ends in one row, and the row and side of every end
proc chain_centroids {segments columns start} {
    set index $start
    foreach segment $segments {
        lassign $segment string first count entry exit
        for {set k 0} {$k < $count} {incr k} {
            lassign [serpentine $index $columns] row step column
            dict lappend places $string [list $column $row]
            set side [expr {$step % 2 == 0 ? -1 : 1}]
            if {$k == 0} { dict lappend sides $entry "$row $side" }
            if {$k == $count - 1} { dict lappend sides $exit "$row [expr {-$side}]" }
            incr index
        }
    }
    set local 1
    foreach segment $segments {
        lassign $segment string first count entry exit
        if {$first > 1} {
            set keys [dict get $sides $entry]
            if {[llength $keys] != 2 || [lindex $keys 0 0] != [lindex $keys 1 0]} { set local 0 }
        }
    }
    set centroids {}
    dict for {string list} $places {
        set sum_x 0.0
        set sum_y 0.0
        foreach place $list {
            lassign $place column row
            set sum_x [expr {$sum_x + $column}]
            set sum_y [expr {$sum_y + $row}]
        }
        dict set centroids $string [list [expr {$sum_x / [llength $list]}] [expr {$sum_y / [llength $list]}]]
    }
    return [list $centroids $local $sides]
}

# Return every order of some pieces in which the first piece of each string comes ahead
# of its second
proc piece_orders {pieces} {
    if {[llength $pieces] == 0} { return {{}} }
    set orders {}
    foreach piece $pieces index [lsearch -all $pieces *] {
        lassign $piece string first
        set rest [lreplace $pieces $index $index]
        if {$first > 1 && [lsearch -index 0 -exact $rest $string] >= 0} { continue }
        foreach order [piece_orders $rest] { lappend orders [concat [list $piece] $order] }
    }
    return $orders
}

# Chain the strings, each whole or cut in two and the pieces in any order. Keep the chain
# whose first two strings have the nearest centroids, then the one nearest the array
# centre, then the one of fewest pieces, with every middle node local. The first ends of
# the first two strings must leave on opposite sides, so that their tracks do not run
# side by side.
proc matched_segments {strings columns start rows} {
    set options {{}}
    foreach {string units first last} $strings {
        set grown {}
        foreach option $options {
            lappend grown [concat $option [list [list $string 1 $units $first $last]]]
            for {set part 1} {$part < $units} {incr part} {
                set middle ${string}_$part
                lappend grown [concat $option [list [list $string 1 $part $first $middle] \
                    [list $string [expr {$part + 1}] [expr {$units - $part}] $middle $last]]]
            }
        }
        set options $grown
    }
    set matched [list [lindex $strings 0] [lindex $strings 4]]
    set first_a [lindex $strings 2]
    set first_b [lindex $strings 6]
    set centre_x [expr {($columns - 1) / 2.0}]
    set centre_y [expr {($rows - 1) / 2.0}]
    set best {}
    foreach option $options {
        foreach segments [piece_orders $option] {
            lassign [chain_centroids $segments $columns $start] centroids local sides
            if {!$local || [dict get $sides $first_a] eq [dict get $sides $first_b]} { continue }
            lassign [dict get $centroids [lindex $matched 0]] ax ay
            lassign [dict get $centroids [lindex $matched 1]] bx by
            set cost [list [format %.6f [expr {hypot($ax - $bx, $ay - $by)}]] \
                [format %.6f [expr {hypot(($ax + $bx) / 2.0 - $centre_x, ($ay + $by) / 2.0 - $centre_y)}]] \
                [llength $segments]]
            if {$best eq "" || [better $cost [lindex $best 0]]} { set best [list $cost $segments] }
        }
    }
    if {$best eq ""} { error "no chain of [join $matched " and "] keeps its middle nodes local and its ends apart" }
    puts "core: [join $matched " and "] centroids [lindex $best 0 0] unit pitches apart"
    return [lindex $best 1]
}

# Compare two costs term by term
proc better {cost other} {
    foreach term $cost reference $other {
        if {$term < $reference} { return 1 }
        if {$term > $reference} { return 0 }
    }
    return 0
}

# Narrow array: the two loads matched about the fold resistor
puts "core: placing resistor arrays"
lassign [array_shape $narrow_strings {} $narrow_rows] columns start
set segments [matched_segments $narrow_strings $columns $start $narrow_rows]
set y [resistor_block $narrow_cell $columns $segments $y $start]

# Main array: edge strings, then the outer strings split in halves around the innermost one
set splits [lmap {string units first last} [lrange $strings 0 end-4] { expr {$units / 2} }]
lassign [array_shape $strings $edge_strings $array_rows] columns start
set segments [concat [lmap {string units first last} $edge_strings { list $string 1 $units $first $last }] \
    [nested_segments $strings $splits]]
set y [resistor_block $unit_cell $columns $segments $y $start]

# Spines, one vertical wire a net left of the blocks, the critical and fast nets nearest
# the blocks and then the longest.
# A net on a single track needs none: its track ends at the edge of the blocks,
# labelled there if it is a port.
puts "core: wiring spines"
foreach entry [concat $tracks [list [list cap $cap_y {}] [list vss $vss_y {}]]] {
    lassign $entry net ty
    if {![info exists levels($net)]} { set levels($net) {} }
    if {$ty ni $levels($net)} { lappend levels($net) $ty }
}
set signals {}
set supplies {}
foreach net [lsort [array names levels]] {
    if {[llength $levels($net)] == 1} { continue }
    set spine_low($net) [tcl::mathfunc::min {*}$levels($net)]
    set spine_high($net) [tcl::mathfunc::max {*}$levels($net)]
    set entry [list $net [expr {$spine_high($net) - $spine_low($net)}]]
    if {$net in $quiet} { lappend supplies $entry } else { lappend signals $entry }
}
set signals [lmap entry [lsort -real -decreasing -index 1 $signals] { lindex $entry 0 }]
set signals [concat [lmap net [concat $critical $fast] { if {$net ni $signals} continue; set net }] \
    [lmap net $signals { if {$net in $critical || $net in $fast} continue; set net }]]
set supplies [lmap entry [lsort -real -decreasing -index 1 $supplies] { lindex $entry 0 }]

# Put a quiet spine between every two signal spines, or else a shield tied to vss at
# its foot. Coupling between signal spines (pa and pb above all) slows the threshold
# circuit far more than the same capacitance to a supply.
set columns {}
foreach net $signals {
    if {[llength $columns] > 0} {
        if {[llength $supplies] > 0} {
            lappend columns [lindex $supplies 0]
            set supplies [lrange $supplies 1 end]
        } else {
            lappend columns {}
        }
    }
    lappend columns $net
}
set columns [concat $columns $supplies]
set spine_nets [lsearch -all -inline -not -exact $columns {}]
set x [expr {-$spine_gap}]
set shields {}
foreach net $columns index [lsearch -all $columns *] {
    if {$net eq ""} {
        set neighbours [list [lindex $columns $index-1] [lindex $columns $index+1]]
        lappend shields [list $x [tcl::mathfunc::min {*}[lmap other $neighbours { set spine_high($other) }]]]
    } else {
        set spine_x($net) $x
    }
    set x [expr {$x - $spine_pitch}]
}

# Stretch a quiet spine over the whole run where its two neighbours lie side by side
foreach net $columns index [lsearch -all $columns *] {
    if {$net eq "" || $net ni $quiet || $index == 0 || $index == [llength $columns] - 1} { continue }
    set before [lindex $columns $index-1]
    set after [lindex $columns $index+1]
    if {$before eq "" || $after eq "" || $before in $quiet || $after in $quiet} { continue }
    set low [expr {max($spine_low($before), $spine_low($after))}]
    set high [expr {min($spine_high($before), $spine_high($after))}]
    if {$low < $high} {
        set spine_low($net) [expr {min($spine_low($net), $low)}]
        set spine_high($net) [expr {max($spine_high($net), $high)}]
    }
}
set foot_y [expr {[tcl::mathfunc::min {*}[lmap entry $tracks { lindex $entry 1 }]] - $track_pitch}]
if {[llength $shields] > 0} {
    set spine_low(vss) $foot_y
    hwire metal3 $foot_y $spine_x(vss) [lindex $shields end 0] $track_width
    via2 $spine_x(vss) $foot_y
    foreach shield $shields {
        lassign $shield sx top
        vwire metal2 $sx $foot_y $top $spine_width
        via2 $sx $foot_y
    }
}

set edge -1.0
foreach entry $tracks {
    lassign $entry net ty tx
    if {[info exists spine_x($net)]} {
        hwire metal3 $ty $tx $spine_x($net) $track_width
        via2 $spine_x($net) $ty
    } else {
        hwire metal3 $ty $tx $edge $track_width
        if {$net in $ports && ![info exists labelled($net)]} {
            tag $net $edge $ty metal3
            set labelled($net) 1
        }
    }
}

# Capacitor straps to their spines
hwire metal4 $cap_y $spine_x(cap) $bar_x $strap_width
hwire metal4 $vss_y $spine_x(vss) [expr {$mim_x + 1.0}] $strap_width
landing $spine_x(cap) $cap_y
landing $spine_x(vss) $vss_y

foreach net $spine_nets {
    vwire metal2 $spine_x($net) $spine_low($net) $spine_high($net) $spine_width
    if {$net in $ports} {
        tag $net $spine_x($net) [expr {($spine_low($net) + $spine_high($net)) / 2.0}] metal2
    }
}

# Write the layout
select top cell
puts "core: bounding box [lmap value [box values] {format %.2f [expr {$value * $unit}]}] um"
set output [expr {[info exists env(CORE_GDS)] ? $env(CORE_GDS) : "core.gds"}]
gds write $output
puts "core: wrote $output"
quit -noprompt
