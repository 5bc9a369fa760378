# ==============================================================================
# fold_stage_layout.tcl  folding stage layout drawn by coordinates
# ==============================================================================
# Devices come from the kit's Magic generators, each in its own guard ring,
# in rows mirrored about the differential axis (x = 0): the left half
# carries the positive side. Wiring keeps one direction a layer: stubs on
# metal2 from each contact to a channel track on metal3 above or below its
# row, risers between channels and the plate bars of Cs on metal4.

# ------------------------------------------------------------------------------
# Sizes (um)
# ------------------------------------------------------------------------------
set out_dir         build/layout
set grid            0.005   ;# one Magic internal unit
set device_space    2.2     ;# guard ring to guard ring
set device_space_close 0.5  ;# the same for one well: nwells merge
set axis_space      2.2     ;# across the axis where mirror pairs meet
set bar_reach       0.6     ;# bottom gate bar beyond the guard ring
set stub_width      0.26
set track_pitch     1.2
set track_width     0.4
set track_space     0.8     ;# between the ends of two trunks on one track
set channel_margin  0.8     ;# outer track to a row
set block_space     1.0
set riser_pitch     1.2
set riser_width     0.4
set supply_margin   3.0     ;# outermost shape to the first supply riser
set cs_side         8       ;# MIM unit, as in the schematic
set cs_pitch_x      [expr {$cs_side + 2.3}]
set cs_pitch_y      [expr {$cs_side + 3.1}]   ;# room for two plate bars between rows
set cs_columns      6       ;# active 2 x 4 core in a ring of dummies
set cs_rows         4
set cs_tab_width    1.0
set cap_tab         2.0     ;# a MIM's top plate tab above its bottom plate
set cap_space       1.6     ;# more beside a MIM: its plate overhangs the fixed box
set cs_bar_width    0.8
set cs_bar_offset   0.7     ;# bar centre to the middle of the gap
set spine_width     1.0
set spine_margin    1.5     ;# array edge to its spine
set trim_unit_w     0.90    ;# sign trim unit, as in the schematic
set trim_unit_l     0.38
set trim_finger_units 4     ;# units a finger, fewer for bits 0 and 1: fewer gate ends on the node

set via_size   [dict create mcon 0.17 via1 0.26 via2 0.28 via3 0.32]
set via_metals [dict create mcon {{metal1 0.06}} via1 {{metal1 0.04} {metal2 0.04}} \
                            via2 {{metal2 0.05} {metal3 0.05}} via3 {{metal3 0.05} {metal4 0.05}}]

# names swapped by the mirror, and in the steering logic also straight and
# crossed
set signal_mirror {csp csn inp inn calp caln fp fn dp dn sign_x sign_y \
                   tail_a tail_b set clear sign_q qb q_mid qb_mid}
set logic_mirror  [concat $signal_mirror {dp_bar dn_bar straight crossed straight_bar crossed_bar \
                   straight_stack_a crossed_stack_a straight_stack_b crossed_stack_b}]
set supplies      {vdda vss vddd}
set sensitive     {sign_x sign_y dp dn fp fn csp csn}
set kit_outputs   {X Y Q}
set probes        {dp dn}
set ports         {inp inn calp caln trk trkb ctrk ctrkb rst rstb phi_s mid \
                   st0 st1 st2 st3 st4 fp fn sign_q vdda vddd vss}

# ------------------------------------------------------------------------------
# Drawing primitives
# ------------------------------------------------------------------------------
# y is taken from the base of the block being drawn, dy.
set dy 0

proc u {value} { expr {int(round($value / $::grid))} }

proc rect {layer x1 y1 x2 y2} {
    set y1 [expr {$y1 + $::dy}]
    set y2 [expr {$y2 + $::dy}]
    box values [u [expr {min($x1, $x2)}]] [u [expr {min($y1, $y2)}]] \
               [u [expr {max($x1, $x2)}]] [u [expr {max($y1, $y2)}]]
    paint $layer
}

# a via with its metals lengthened up and down for the enclosure that the
# kit asks on one side
proc via {layer x y} {
    set half [expr {[dict get $::via_size $layer] / 2.0}]
    foreach metal [dict get $::via_metals $layer] {
        lassign $metal name grow
        rect $name [expr {$x - $half}] [expr {$y - $half - $grow}] \
                   [expr {$x + $half}] [expr {$y + $half + $grow}]
    }
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc vwire {layer x y1 y2 w} { rect $layer [expr {$x - $w / 2.0}] $y1 [expr {$x + $w / 2.0}] $y2 }

proc hwire {layer y x1 x2 w} { rect $layer $x1 [expr {$y - $w / 2.0}] $x2 [expr {$y + $w / 2.0}] }

# a cell with its origin at (x, y); getcell aligns the fixed box's corner
proc place {cell x y} {
    lassign [dict get $::geometry $cell ring] x1 y1
    set x [u [expr {$x + $x1}]]
    set y [u [expr {$y + $y1 + $::dy}]]
    box values $x $y $x $y
    getcell $cell
}

proc label_port {net x y} {
    box values [u $x] [u $y] [u $x] [u $y]
    label $net c metal3
    if {$net in $::ports} { port make }
}

proc unique {items} {
    set kept {}
    foreach item $items { if {$item ni $kept} { lappend kept $item } }
    return $kept
}

proc lmin {values} { tcl::mathfunc::min {*}$values }
proc lmax {values} { tcl::mathfunc::max {*}$values }

# ------------------------------------------------------------------------------
# Generated cells
# ------------------------------------------------------------------------------
# Each cell is written out and read back for its gate contacts, diffusion
# stripes and fixed box (the guard ring's centre line), in um. Stripes get
# no metal1 along their length, which would couple drain to source.
proc device_cell {model w l nf} {
    set key "$model $w $l $nf"
    if {![dict exists $::device_cells $key] && [string match cap_* $model]} {
        set cell [magic::gencell_makecell sky130::sky130_fd_pr__$model w $w l $l]
        read_geometry $cell
        dict set ::device_cells $key $cell
    } elseif {![dict exists $::device_cells $key]} {
        set cell [magic::gencell_makecell sky130::sky130_fd_pr__$model \
                      w $w l $l nf $nf topc 1 botc 0 guard 1 viasrc 0 viadrn 0]
        read_geometry $cell
        dict set ::device_cells $key $cell
    }
    dict get $::device_cells $key
}

proc read_geometry {cell} {
    cellname filepath $cell $::out_dir/cells
    writeall force $cell
    set gates {}
    set stripes {}
    set layer ""
    set handle [open $::out_dir/cells/$cell.mag]
    foreach line [split [read $handle] "\n"] {
        regexp {^<< (\S+) >>} $line -> layer
        if {![regexp {^(rect|string FIXED_BBOX) (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line \
                  -> kind x1 y1 x2 y2]} { continue }
        lassign [lmap v [list $x1 $y1 $x2 $y2] {expr {$v * $::grid}}] x1 y1 x2 y2
        if {$kind ne "rect"} {
            dict set ::geometry $cell ring [list $x1 $y1 $x2 $y2]
        } elseif {$layer eq "polycont"} {
            lappend gates [list [expr {($x1 + $x2) / 2}] [expr {($y1 + $y2) / 2}]]
        } elseif {[regexp {^[np]diffc$} $layer]} {
            lappend stripes [list [expr {($x1 + $x2) / 2}] $y1 $y2]
        } elseif {$layer in {mimcap metal3}} {
            set box [expr {[dict exists $::geometry $cell $layer] ?
                           [dict get $::geometry $cell $layer] : [list $x1 $y1 $x2 $y2]}]
            lassign $box a b c d
            dict set ::geometry $cell $layer [list [expr {min($a, $x1)}] [expr {min($b, $y1)}] \
                                                   [expr {max($c, $x2)}] [expr {max($d, $y2)}]]
        }
    }
    close $handle
    dict set ::geometry $cell gates [lsort -real -index 0 $gates]
    dict set ::geometry $cell stripes [lsort -real -index 0 $stripes]
}

# a kit cell's fixed box and the first label of each pin on local interconnect
proc kit_cell {cell} {
    if {[dict exists $::geometry $cell]} { return }
    load $cell
    load fold_stage
    set handle [open [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd mag $cell.mag]]
    set text [read $handle]
    close $handle
    regexp {FIXED_BBOX (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $text -> x1 y1 x2 y2
    dict set ::geometry $cell ring [lmap v [list $x1 $y1 $x2 $y2] {expr {$v * $::grid}}]
    foreach line [split $text "\n"] {
        if {[regexp {^flabel locali \S+ (-?\d+) (-?\d+) (-?\d+) (-?\d+) .* (\S+)$} $line \
                 -> x1 y1 x2 y2 pin] && ![dict exists $::geometry $cell pin_$pin]} {
            dict set ::geometry $cell pin_$pin [list [expr {($x1 + $x2) * $::grid / 2}] \
                                                     [expr {($y1 + $y2) * $::grid / 2}]]
        }
    }
}

# ------------------------------------------------------------------------------
# Blocks
# ------------------------------------------------------------------------------
# A block is built about its own base and drawn once the channels above and
# below it have their tracks: its shapes are kept as commands, its stubs as
# {above|below net x y}, each to run on metal2 from (x, y) to its net's
# track in that channel. A block drawn after join_next is set shares the
# channel below the block before it instead of having one above.
proc add {args} { lappend ::items $args }

proc add_stub {side net x y} { lappend ::stubs [list $side $net $x $y] }

proc block {kind top bottom} {
    lappend ::blocks [dict create kind $kind top $top bottom $bottom \
                          items $::items stubs $::stubs join $::join_next]
    set ::items {}
    set ::stubs {}
    set ::join_next 0
}

# ------------------------------------------------------------------------------
# Rows of devices
# ------------------------------------------------------------------------------
# A device is {model W l nf gates stripes body}: W is the total width as in
# the schematic, gates one net a finger (or one for all), stripes one net a
# diffusion stripe from left to right. Top gate contacts leave upwards;
# stripes, the guard ring and bottom gate contacts downwards.
proc swap {nets map} {
    set pairs [dict merge [dict create {*}$map] [dict create {*}[lreverse $map]]]
    lmap net $nets {expr {[dict exists $pairs $net] ? [dict get $pairs $net] : $net}}
}

proc mirror {devices map} {
    lmap device [lreverse $devices] {
        lassign $device model w l nf gates stripes body
        if {![string match cap_* $model]} { set stripes [lreverse $stripes] }
        list $model $w $l $nf [swap [lreverse $gates] $map] [swap $stripes $map] [swap $body $map]
    }
}

proc mirrored_row {left center {map ""}} {
    if {$map eq ""} { set map $::signal_mirror }
    row [concat $left $center [mirror $left $map]]
}

# devices packed about the axis, guard rings on one baseline; neighbours of
# one kind and body, without bottom gate bars, sit closer (pfet wells merge)
proc row {devices {axis 0}} {
    set cells {}
    set widths {}
    foreach device $devices {
        lassign $device model w l nf
        set cell [device_cell $model [expr {double($w) / $nf}] $l $nf]
        lassign [dict get $::geometry $cell ring] x1 y1 x2 y2
        lappend cells $cell
        lappend widths [expr {$x2 - $x1}]
    }
    set gaps {}
    foreach a [lrange $devices 0 end-1] b [lrange $devices 1 end] {
        set close [expr {[plain $a] && [plain $b] && [string index [lindex $a 0] 0] eq
                         [string index [lindex $b 0] 0] && [lindex $a end] eq [lindex $b end]}]
        set caps [llength [lsearch -all -glob [list [lindex $a 0] [lindex $b 0]] cap_*]]
        lappend gaps [expr {$close ? $::device_space_close : $::device_space + $caps * $::cap_space}]
    }
    if {[llength $devices] % 2 == 0} {
        set middle [expr {[llength $devices] / 2 - 1}]
        lset gaps $middle [expr {max([lindex $gaps $middle], $axis)}]
    }
    set total [expr {[tcl::mathop::+ {*}$widths {*}$gaps]}]
    set x [expr {-$total / 2.0}]
    set top 0
    foreach device $devices cell $cells gap [concat $gaps 0] {
        lassign [dict get $::geometry $cell ring] x1 y1 x2 y2
        set x [expr {$x - $x1}]
        draw_device $device $cell $x [expr {-$y1}]
        set tab [expr {[string match cap_* [lindex $device 0]] ? $::cap_tab : 0}]
        set top [expr {max($top, $y2 - $y1 + $tab)}]
        set x [expr {$x + $x2 + $gap}]
    }
    block row [expr {$top + 0.3}] -0.3
}

proc plain {device} {
    lassign $device model w l nf
    expr {($nf == 1 || $l >= 0.26) && ![string match cap_* $model]}
}

# gate contacts about the cell's origin: {x y net top|bottom}
proc pads {device cell} {
    lassign $device model w l nf gates
    if {[llength $gates] == 1} { set gates [lrepeat $nf $gates] }
    lassign [dict get $::geometry $cell ring] x1 y1 x2 y2
    lmap pad [dict get $::geometry $cell gates] net $gates {
        lassign $pad x y
        list $x $y $net [expr {$y > ($y1 + $y2) / 2.0 ? "top" : "bottom"}]
    }
}

proc draw_device {device cell ox oy} {
    lassign $device model w l nf gates stripes body
    add place $cell $ox $oy
    if {[string match cap_* $model]} { return [draw_cap $stripes $cell $ox $oy] }
    lassign [dict get $::geometry $cell ring] rx1 ry1 rx2 ry2
    set side [expr {$ox < 0 ? -1 : 1}]
    set outer [expr {$ox + ($side < 0 ? $rx1 : $rx2)}]
    set inner [expr {$ox + ($side < 0 ? $rx2 : $rx1)}]

    # diffusion stripes, left on local interconnect but for their lower end
    foreach stripe [dict get $::geometry $cell stripes] net $stripes {
        lassign $stripe sx sy1
        set x [expr {$ox + $sx}]
        set y [expr {$oy + $sy1 + 0.11}]
        add via mcon $x $y
        add via via1 $x $y
        add_stub below $net $x $y
    }

    # gate contacts, from the axis outwards; one net on top is joined by a
    # bar and leaves from its end nearest the axis
    set top {}
    set bottom {}
    foreach pad [lsort -real -index 0 -decreasing [lmap pad [pads $device $cell] {
        lassign $pad px py net place
        list [expr {-$side * ($ox + $px)}] [expr {$oy + $py}] $net $place
    }]] {
        lassign $pad d py net place
        lappend $place [list [expr {-$side * $d}] $py $net]
    }
    set top_nets [lsort -unique [lmap pad $top {lindex $pad 2}]]
    set bottom_nets [unique [lmap pad $bottom {lindex $pad 2}]]
    set outward [expr {$outer + $side * $::bar_reach}]
    if {[llength $top_nets] == 1} {
        set ends [lmap pad $top {lindex $pad 0}]
        if {$bottom_nets eq $top_nets} { lappend ends $outward }
        add hwire metal1 [lindex $top 0 1] [expr {[lmin $ends] - 0.145}] [expr {[lmax $ends] + 0.145}] 0.23
        set top [lrange $top 0 0]
    }
    foreach pad $top {
        lassign $pad px py net
        add rect metal1 [expr {$px - 0.145}] [expr {$py - 0.115}] [expr {$px + 0.145}] [expr {$py + 0.215}]
        add via via1 $px [expr {$py + 0.05}]
        add_stub above $net $px [expr {$py + 0.05}]
    }

    # bottom contacts (short fingers alternate): the outer net's bar runs
    # out beyond the ring, then up to the top bar of the same net or down to
    # the channel; an inner net's bar runs the other way
    foreach net [lreverse $bottom_nets] reach [list $outward [expr {$inner - $side * $::bar_reach}]] {
        if {$net eq ""} { continue }
        set xs [concat $reach [lmap pad $bottom {if {[lindex $pad 2] eq $net} {lindex $pad 0} else continue}]]
        set py [lindex $bottom 0 1]
        add hwire metal1 $py [expr {[lmin $xs] - 0.145}] [expr {[lmax $xs] + 0.145}] 0.23
        if {$net eq $top_nets} {
            add vwire metal1 $reach $py [lindex $top 0 1] 0.29
        } else {
            add via via1 $reach $py
            add_stub below $net $reach $py
        }
    }

    # guard ring, at its inner bottom corner
    set y [expr {$oy + $ry1}]
    add via mcon $inner $y
    add via via1 $inner $y
    add_stub below $body $inner $y
}

# A MIM capacitor in a row, {cap_mim_m3_1 W L 1 {} {top bottom} {}}: the top
# plate leaves upwards on a metal4 tab beyond the bottom plate, the bottom
# plate downwards from its metal3 beside the generator's metal4 strip.
proc draw_cap {nets cell ox oy} {
    lassign $nets top bottom
    lassign [dict get $::geometry $cell mimcap] cx1 cy1 cx2 cy2
    lassign [dict get $::geometry $cell metal3] mx1 my1 mx2 my2
    lappend ::obstacles [list [llength $::blocks] [expr {$ox + $mx1}] [expr {$ox + $mx2}]]
    set x [expr {$ox + ($cx1 + $cx2) / 2}]
    set y [expr {$oy + $my2 + $::cap_tab - 0.4}]
    add vwire metal4 $x [expr {$oy + $cy2 - 0.5}] [expr {$y + 0.21}] $::cs_tab_width
    add rect metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    add via via3 $x $y
    add via via2 $x $y
    add_stub above $top $x $y
    set x [expr {$ox + $mx2 - 0.25}]
    set y [expr {$oy + $my1 + 0.3}]
    add via via2 $x $y
    add_stub below $bottom $x $y
}

# ------------------------------------------------------------------------------
# Rows of kit cells
# ------------------------------------------------------------------------------
# Cells abut between two taps on shared rails. Each is {cell {PIN net ...}}:
# inputs leave upwards and outputs downwards, from their first label.
proc kit_row {cells supply ground} {
    set tap sky130_fd_sc_hd__tapvpwrvgnd_1
    set cells [concat [list [list $tap {}]] $cells [list [list $tap {}]]]
    set total 0
    foreach entry $cells {
        kit_cell [lindex $entry 0]
        lassign [dict get $::geometry [lindex $entry 0] ring] x1 y1 x2 y2
        set total [expr {$total + $x2 - $x1}]
    }
    set x [expr {-$total / 2.0}]
    foreach entry $cells {
        lassign $entry cell pins
        add place $cell $x 0
        dict for {pin net} $pins {
            lassign [dict get $::geometry $cell pin_$pin] px py
            set px [expr {$x + $px}]
            add via mcon $px $py
            add via via1 $px $py
            add_stub [expr {$pin in $::kit_outputs ? "below" : "above"}] $net $px $py
        }
        lassign [dict get $::geometry $cell ring] x1 y1 x2 y2
        if {$cell eq $tap} {
            set tx [expr {$x + ($x2 - $x1) / 2}]
            add via via1 $tx $y2
            add_stub above $supply $tx $y2
            add via via1 $tx 0
            add_stub below $ground $tx 0
        }
        set x [expr {$x + $x2 - $x1}]
    }
    block row [expr {$y2 + 0.3}] -0.3
}

# ------------------------------------------------------------------------------
# Sampling switches
# ------------------------------------------------------------------------------
# One row for the input pair, one for the calibration pair: each a low-Vt
# transmission gate onto Cs with its half-size dummies in antiphase, the
# sampled node on the outer stripes as in the schematic's junction areas.
proc sampler {} {
    foreach {in on onb} {inp trk trkb calp ctrk ctrkb} {
        mirrored_row [sample_switch $in $on $onb csp] {} \
            [list $in [swap $in $::signal_mirror] csp csn]
    }
}

proc sample_switch {in on onb out} {
    list \
        [list pfet_01v8_lvt 42 0.35 6  $on  [lrepeat 7 $out]                  vdda] \
        [list pfet_01v8_lvt 84 0.35 12 $onb [concat {*}[lrepeat 6 [list $out $in]] $out] vdda] \
        [list nfet_01v8_lvt 60 0.15 8  $on  [concat {*}[lrepeat 4 [list $out $in]] $out] vss] \
        [list nfet_01v8_lvt 30 0.15 4  $onb [lrepeat 5 $out]                  vss]
}

# ------------------------------------------------------------------------------
# Sampling capacitors
# ------------------------------------------------------------------------------
# Checkerboard of Cs+ (A) and Cs- (B) units, common centroid and mirrored
# about the axis into each other, in a ring of dummies shorted to vss. Top
# plates leave on metal4 tabs, A downwards and B upwards, to bars in the
# gaps between rows that run out to the spines, A to the left.
proc cs_array {} {
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 \
                  w $::cs_side l $::cs_side]
    read_geometry $cell
    lassign [dict get $::geometry $cell ring] x1 y1 x2 y2
    set width [expr {$::cs_columns * $::cs_pitch_x}]
    set height [expr {$::cs_rows * $::cs_pitch_y}]
    set left [expr {-$width / 2.0}]
    set plate [expr {$::cs_side / 2.0}]
    set spine [expr {-$left + $::spine_margin + $::spine_width / 2.0}]
    set ::cs_half [expr {$spine + $::spine_width / 2.0}]
    dict set ::spines csp [expr {-$spine}]
    dict set ::spines csn $spine

    # bottom plates: one metal3 sheet, to vss at its middle
    add rect metal3 $left -$height [expr {-$left}] 0
    set ::cs_sheet [expr {-$height / 2.0}]

    set bars {}
    for {set r 0} {$r < $::cs_rows} {incr r} {
        set cy [expr {-($r + 0.5) * $::cs_pitch_y}]
        for {set c 0} {$c < $::cs_columns} {incr c} {
            set cx [expr {$left + ($c + 0.5) * $::cs_pitch_x}]
            add place $cell [expr {$cx - ($x1 + $x2) / 2.0}] [expr {$cy - ($y1 + $y2) / 2.0}]
            if {$r == 0 || $c == 0 || $r == $::cs_rows - 1 || $c == $::cs_columns - 1} {
                # dummy: top plate to the bottom plate's metal4 strip
                add rect metal4 [expr {$cx + $plate - 0.3}] [expr {$cy - 0.5}] \
                                [expr {$cx + $plate + 1.4}] [expr {$cy + 0.5}]
                continue
            }
            set sign [expr {($r + $c) % 2 == 0 ? -1 : 1}]
            set bar [expr {$cy + $sign * ($::cs_pitch_y / 2.0 - $::cs_bar_offset)}]
            add vwire metal4 $cx [expr {$cy + $sign * ($plate - 0.5)}] $bar $::cs_tab_width
            dict lappend bars [list $bar [expr {$sign * $spine}]] $cx
        }
    }
    dict for {key xs} $bars {
        lassign $key bar end
        lappend xs $end
        add hwire metal4 $bar [expr {[lmin $xs] - $::cs_tab_width / 2}] \
                              [expr {[lmax $xs] + $::cs_tab_width / 2}] $::cs_bar_width
        dict lappend ::cs_bars [expr {$end < 0 ? "csp" : "csn"}] $bar
    }
    block array 0 -$height
}

# ------------------------------------------------------------------------------
# Chopper and flash input reset
# ------------------------------------------------------------------------------
proc chopper {} {
    set switches {
        {pfet_01v8_lvt 20 0.35 4 crossed_bar      {csp fn csp fn csp}   vdda}
        {nfet_01v8_lvt 8  0.15 2 crossed          {csp fn csp}          vss}
        {pfet_01v8_lvt 20 0.35 4 straight_bar     {csp fp csp fp csp}   vdda}
        {nfet_01v8_lvt 8  0.15 2 straight         {csp fp csp}          vss}
    }
    set reset {
        {nfet_01v8     3  0.15 1 reset            {vss reset_bar}       vss}
        {nfet_01v8_lvt 6  0.15 2 reset            {fp fn fp}            vss}
        {pfet_01v8_lvt 16 0.35 4 reset_bar        {fp fn fp fn fp}      vdda}
        {pfet_01v8     8  0.15 2 reset            {vdda reset_bar vdda} vdda}
    }
    # the inverters that drive the switch gates, straight's on the left
    set drive {
        {pfet_01v8     6  0.15 2 straight_bar     {vdda straight vdda}  vdda}
        {nfet_01v8     4  0.15 2 straight_bar     {vss straight vss}    vss}
    }
    row [concat $drive $switches $reset [mirror $switches {csp csn fp fn}] \
             [mirror $drive $::logic_mirror]]
}

# Sign-steered gates, straight on the left and crossed on its mirror, with
# the set-reset latch of the sign at the ends of the row. The gates that dp
# and dn drive, and the reset gates, stand in the comparator's own row.
proc steering {} {
    mirrored_row {
        {pfet_01v8_hvt 3    0.15 1 clear        {vdda q_mid}          vdda}
        {pfet_01v8_hvt 3    0.15 1 qb           {q_mid sign_q}        vdda}
        {nfet_01v8     1.5  0.15 1 clear        {vss sign_q}          vss}
        {nfet_01v8     1.5  0.15 1 qb           {vss sign_q}          vss}
        {pfet_01v8     4    0.15 2 reset_bar    {vdda straight_bar vdda} vdda}
        {nfet_01v8     6    0.15 2 reset_bar    {vss straight_stack_b vss} vss}
        {pfet_01v8     6    0.15 2 dp_bar       {vdda straight_bar vdda} vdda}
        {nfet_01v8     6    0.15 2 dp_bar       {straight_stack_a straight_bar straight_stack_a} vss}
    } {} $::logic_mirror
}

# ------------------------------------------------------------------------------
# Sign comparator
# ------------------------------------------------------------------------------
# Input and aux fingers interdigitated on each integration node, ABBA about
# its two drain stripes.
proc sign_inputs {} {
    mirrored_row {
        {nfet_01v8     10 0.5  1 phi_s            {vss tail_a}          vss}
        {nfet_01v8_lvt 24 0.15 4 {csp mid mid csp} {tail_a sign_x tail_b sign_x tail_a} vss}
    } {}
}

# Cross-coupled latch and reset switches, with every other gate that the
# outputs drive beside them: output buffers, dn_bar, the decided gate and
# the straight pair's input, and the reset gates on the axis. Each output's gates stand on the half opposite
# its drains, as the latch's own do, so that dp and dn never share a
# channel's span and take mirrored tracks.
proc sign_regeneration {} {
    set left {
        {nfet_01v8     4    0.15 2 dn             {straight_stack_b straight_stack_a straight_stack_b} vss}
        {pfet_01v8     1    0.15 1 dn             {vdda straight_bar}   vdda}
        {nfet_01v8     1.5  0.15 1 dn             {vss dn_bar}          vss}
        {pfet_01v8     1.5  0.15 1 dn             {vdda dn_bar}         vdda}
        {nfet_01v8     0.42 0.15 1 dn             {vss clear}           vss}
        {pfet_01v8_hvt 2    0.15 1 dn             {vdda clear}          vdda}
        {pfet_01v8     1.26 0.15 1 phi_s          {vdda dp}             vdda}
        {pfet_01v8     3    0.15 1 dn             {vdda dp}             vdda}
        {nfet_01v8_lvt 3    0.15 1 dn             {sign_x dp}           vss}
        {pfet_01v8     1.26 0.15 1 phi_s          {vdda sign_x}         vdda}
        {pfet_01v8     2    0.15 1 dn             {vdda decided}        vdda}
    }
    # on the axis: the decided gate's series pair, one device each side, and
    # the reset gate and inverter between them
    set decide {
        {nfet_01v8     1    0.15 1 dn             {pending_stack vss}   vss}
        {nfet_01v8     4    0.15 2 rstb           {reset_stack reset reset_stack} vss}
        {nfet_01v8     4    0.15 2 decided        {vss reset_stack vss} vss}
        {pfet_01v8     2    0.15 1 phi_s          {sign_x sign_y}       vdda}
        {pfet_01v8     1    0.15 1 decided        {vdda reset}          vdda}
        {pfet_01v8     4    0.15 2 rstb           {vdda reset vdda}     vdda}
        {nfet_01v8     1    0.15 1 dp             {decided pending_stack} vss}
    }
    row [concat $left $decide [mirror $left $::logic_mirror]]
}

# ------------------------------------------------------------------------------
# Sign comparator trim and code drivers
# ------------------------------------------------------------------------------
# Binary-weighted MOS capacitors, bit i as 2^i units on its own code line,
# four units a finger (bits 0 and 1 in one finger each), in one row under
# the comparator's input devices and sharing their channel, so that each
# integration node is one short trunk from its drains to its gate bars.
# Every finger adds a gate end and its contact to the node, whatever its
# width: 31 fingers of one unit carried about 5 fF more than these 9. Bit 0
# stands nearest the axis, since each bit leaves from its end nearest it.
proc trim {} {
    set map {sign_x sign_y}
    set bank {}
    for {set bit 4} {$bit >= 0} {incr bit -1} {
        lappend map line_x_$bit line_y_$bit
        set units [expr {1 << $bit}]
        set fingers [expr {max(1, $units / $::trim_finger_units)}]
        lappend bank [list nfet_01v8 [expr {$::trim_unit_w * $units}] $::trim_unit_l \
                          $fingers sign_x [lrepeat [expr {$fingers + 1}] line_x_$bit] vss]
    }
    set ::join_next 1
    mirrored_row $bank {} $map
}

# Each bit's code and its complement from equal kit-cell drivers, sized per
# bit: the x lines' drivers on the left, the y lines' on the right, and the
# front inverters that make the complements between them.
proc code_drivers {} {
    set size {1 1 1 2 4}
    set x {}
    set front {}
    set y {}
    for {set bit 0} {$bit < 5} {incr bit} {
        set cell sky130_fd_sc_hd__inv_[lindex $size $bit]
        set x [linsert $x 0 [list $cell [list A code_bar_$bit Y line_x_$bit]]]
        lappend front [list sky130_fd_sc_hd__inv_1 [list A st$bit Y code_bar_$bit]]
        lappend y [list $cell [list A st$bit Y line_y_$bit]]
    }
    kit_row [concat $x $front $y] vddd vss
}

# ------------------------------------------------------------------------------
# Channels and risers
# ------------------------------------------------------------------------------
# Channels are numbered from the top, two a block; a joined block takes
# the channel below the block before it, and its own above stays empty. A
# net met in several channels rises on metal4 near the middle of its stubs,
# where no riser of the same channels runs; Cs+ and Cs- rise on their
# spines beside the array, the supplies on both sides beyond everything.
proc channels {} {
    set index 0
    foreach block $::blocks {
        set above [expr {[dict get $block join] ? $index - 1 : $index}]
        lappend ::block_channels [list $above [expr {$index + 1}]]
        if {[dict get $block kind] eq "array"} { set ::cs_channel $index }
        foreach stub [dict get $block stubs] {
            lassign $stub side net x
            set channel [expr {$side eq "above" ? $above : $index + 1}]
            dict lappend ::points [list $channel $net] $x
            dict lappend ::reach $net $channel
            if {[dict get $block join] && $side eq "above"} { dict set ::lower [list $channel $net] 1 }
        }
        incr index 2
    }
    dict for {net channels} $::reach { dict set ::reach $net [lsort -unique -integer $channels] }
}

proc risers {} {
    # spines, then signals from the shortest; a mirror pair rises at x and -x
    dict for {net x} $::spines {
        set channels [concat [dict get $::reach $net] $::cs_channel]
        dict set ::risers $net [list $x [lmin $channels] [lmax $channels]]
    }
    set nets [lsort -command {apply {{a b} {
        expr {[span $a] - [span $b]}}}} [dict keys $::reach]]
    foreach net $nets {
        if {![rises $net] || [dict exists $::risers $net]} { continue }
        set xs [concat {*}[lmap c [dict get $::reach $net] {dict get $::points [list $c $net]}]]
        set partner [lindex [swap $net $::logic_mirror] 0]
        set pair [expr {$partner ne $net && [rises $partner] && ![dict exists $::risers $partner]}]
        set name $net
        set want [expr {([lmin $xs] + [lmax $xs]) / 2.0}]
        lassign [channel_range $net] first last
        for {set step 0} {1} {incr step} {
            set x [expr {$want + ($step % 2 ? 1 : -1) * (($step + 1) / 2) * $::riser_pitch}]
            if {![clear $x $first $last]} { continue }
            if {!$pair} { break }
            lassign [channel_range [lindex [split $partner /] 0]] pfirst plast
            set apart [expr {abs(2 * $x) >= $::riser_pitch || $pfirst > $last || $plast < $first}]
            if {$apart && [clear [expr {-$x}] $pfirst $plast]} {
                dict set ::risers $partner [list [expr {-$x}] $pfirst $plast]
                break
            }
        }
        dict set ::risers $name [list $x $first $last]
    }

    # supplies on both sides of everything
    set edge $::cs_half
    dict for {key xs} $::points { set edge [expr {max($edge, [lmax $xs], -[lmin $xs])}] }
    dict for {net riser} $::risers { set edge [expr {max($edge, abs([lindex $riser 0]))}] }
    set x [expr {$edge + $::supply_margin}]
    foreach net $::supplies {
        if {![dict exists $::reach $net]} { continue }
        set channels [dict get $::reach $net]
        if {$net eq "vss"} { lappend channels $::cs_channel }
        foreach side {-1 1} {
            dict set ::risers $net/$side [list [expr {$side * $x}] [lmin $channels] [lmax $channels]]
        }
        set x [expr {$x + $::riser_pitch}]
    }
}

proc rises {net} {
    expr {[dict exists $::reach $net] && [llength [dict get $::reach $net]] > 1 &&
          $net ni $::supplies && ![dict exists $::spines $net]}
}

proc channel_range {net} {
    set channels [dict get $::reach $net]
    list [lmin $channels] [lmax $channels]
}

proc span {net} {
    lassign [channel_range $net] first last
    expr {$last - $first}
}

# a riser at x from channel first to last: out of the array's way, off the
# MIM plates of the rows it crosses and clear of the risers it meets
proc clear {x first last} {
    if {$first < $::cs_channel && $last > $::cs_channel && abs($x) < $::cs_half + $::riser_pitch} {
        return 0
    }
    foreach obstacle $::obstacles {
        lassign $obstacle block x1 x2
        lassign [lindex $::block_channels $block] above below
        if {$first <= $above && $last >= $below && $x > $x1 - $::riser_pitch &&
            $x < $x2 + $::riser_pitch} { return 0 }
    }
    dict for {net riser} $::risers {
        lassign $riser rx rfirst rlast
        if {$rfirst <= $last && $rlast >= $first && abs($x - $rx) < $::riser_pitch} { return 0 }
    }
    return 1
}

# Trunks run from each net's stubs and risers. The sensitive nets take the
# tracks nearest the row, alone, with one track left empty beyond them;
# the supplies come last. In a shared channel the nets of the lower row
# take the tracks nearest it, so that no stub from below crosses a track
# that a stub from above reaches. Otherwise nets whose spans do not overlap share a
# track, and a mirror pair takes one track where it can, for equal coupling.
proc tracks {} {
    dict for {net riser} $::risers {
        lassign $riser x first last
        set net [lindex [split $net /] 0]
        foreach channel [dict get $::reach $net] {
            dict lappend ::points [list $channel $net] $x
        }
    }
    set spans {}
    dict for {key xs} $::points {
        lassign $key channel net
        set span [list [expr {[lmin $xs] - 0.4}] [expr {[lmax $xs] + 0.4}]]
        dict set ::trunk_span $key $span
        dict set spans $channel $net $span
    }
    dict for {channel nets} $spans {
        set units {}
        dict for {net span} $nets {
            set partner [lindex [swap $net $::logic_mirror] 0]
            if {[dict exists $nets $partner] && $partner ne $net &&
                ![overlap $span [dict get $nets $partner]]} {
                if {[string compare $net $partner] < 0} { lappend units [list $net $partner] }
            } else {
                lappend units [list $net]
            }
        }
        set units [lsort -command [list apply {{channel nets a b} {
            set ra [rank [lindex $a 0] $channel]
            set rb [rank [lindex $b 0] $channel]
            if {$ra != $rb} { return [expr {$ra - $rb}] }
            expr {[lindex [dict get $nets [lindex $a 0]] 0] > [lindex [dict get $nets [lindex $b 0]] 0] ? 1 : -1}
        }} $channel $nets] $units]
        set used {}
        set start 0
        foreach unit $units {
            if {[rank [lindex $unit 0] $channel] > 0 && $start == 0 && [llength $used]} {
                set start [expr {[llength $used] + 1}]
            }
            for {set track $start} {1} {incr track} {
                set free 1
                foreach net $unit {
                    foreach taken [expr {$track < [llength $used] ? [lindex $used $track] : {}}] {
                        if {[overlap [dict get $nets $net] $taken]} { set free 0 }
                    }
                }
                if {$free} { break }
            }
            while {[llength $used] <= $track} { lappend used {} }
            foreach net $unit {
                lset used $track [concat [lindex $used $track] [list [dict get $nets $net]]]
                dict set ::tracks [list $channel $net] $track
            }
        }
        dict set ::track_count $channel [llength $used]
    }

    # a channel above its row counts its tracks from the bottom
    dict for {key track} $::tracks {
        lassign $key channel
        if {$channel % 2 == 0} {
            dict set ::tracks $key [expr {[dict get $::track_count $channel] - 1 - $track}]
        }
    }
}

proc rank {net channel} {
    if {[dict exists $::lower [list $channel $net]]} { return 3 }
    expr {$net in $::sensitive ? 0 : $net in $::supplies ? 2 : 1}
}

proc overlap {a b} {
    expr {[lindex $a 0] < [lindex $b 1] + $::track_space && [lindex $b 0] < [lindex $a 1] + $::track_space}
}

# ------------------------------------------------------------------------------
# Drawing, from the top down
# ------------------------------------------------------------------------------
proc draw {} {
    set y 0
    set index 0
    foreach block $::blocks {
        lassign [lindex $::block_channels [expr {$index / 2}]] above
        if {[dict get $block join]} {
            set y [expr {$y + $::block_space}]
        } else {
            set y [channel_y $index $y]
        }
        set ::dy [expr {$y - $::channel_margin - [dict get $block top]}]
        set base $::dy
        foreach item [dict get $block items] { {*}$item }
        if {[dict get $block kind] eq "array"} {
            set ::cs_sheet [expr {$::cs_sheet + $base}]
            dict for {net bars} $::cs_bars {
                dict set ::cs_bars $net [lmap bar $bars {expr {$bar + $base}}]
            }
        }
        set ::dy 0
        set y [channel_y [expr {$index + 1}] [expr {$base + [dict get $block bottom] - $::channel_margin}]]
        foreach stub [dict get $block stubs] {
            lassign $stub side net x sy
            set channel [expr {$side eq "above" ? $above : $index + 1}]
            set track [dict get $::track_y [list $channel $net]]
            vwire metal2 $x [expr {$base + $sy}] $track $::stub_width
            landing $channel $net $x $track
        }
        set y [expr {$y - $::block_space}]
        incr index 2
    }

    # trunks
    dict for {key span} $::trunk_span {
        hwire metal3 [dict get $::track_y $key] {*}$span $::track_width
    }

    # risers, spines and supplies
    dict for {name riser} $::risers {
        lassign $riser x
        set net [lindex [split $name /] 0]
        set ys [lmap c [dict get $::reach $net] {dict get $::track_y [list $c $net]}]
        if {$net eq "vss"} {
            lappend ys $::cs_sheet
            hwire metal3 $::cs_sheet 0 $x $::track_width
        }
        if {[dict exists $::cs_bars $net]} { lappend ys {*}[dict get $::cs_bars $net] }
        set width [expr {[dict exists $::spines $net] ? $::spine_width : $::riser_width}]
        vwire metal4 $x [expr {[lmin $ys] - 0.5}] [expr {[lmax $ys] + 0.5}] $width
        foreach c [dict get $::reach $net] { via via3 $x [dict get $::track_y [list $c $net]] }
        if {$net eq "vss"} { via via3 $x $::cs_sheet }
    }
}

# A stub lands on its track through a via, or, within a via pitch of one
# already there (stubs from both rows of a shared channel), on that via.
proc landing {channel net x y} {
    set key [list $channel $net]
    if {[dict exists $::landed $key]} {
        foreach other [dict get $::landed $key] {
            if {abs($other - $x) < 0.7} {
                hwire metal2 $y [expr {min($x, $other) - 0.14}] [expr {max($x, $other) + 0.14}] 0.38
                return
            }
        }
    }
    via via2 $x $y
    dict lappend ::landed $key $x
}

# the tracks of a channel from y down; returns the channel's lower edge
proc channel_y {channel y} {
    set count [expr {[dict exists $::track_count $channel] ? [dict get $::track_count $channel] : 0}]
    dict for {key track} $::tracks {
        if {[lindex $key 0] == $channel} {
            dict set ::track_y $key [expr {$y - ($track + 0.5) * $::track_pitch}]
        }
    }
    expr {$y - $count * $::track_pitch}
}

# port labels on metal3 at the left end of a track, and plain labels on the
# inner nets that benches probe; a port that no device uses gets a pad of
# its own above the block
proc labels {} {
    set x 0
    foreach net [concat $::ports $::probes] {
        set keys [lmap key [dict keys $::track_y] {
            if {[lindex $key 1] eq $net} { set key } else continue }]
        if {$keys eq ""} {
            set x [expr {$x + 2.0}]
            hwire metal3 2.0 [expr {$x - 0.5}] [expr {$x + 0.5}] $::track_width
            label_port $net $x 2.0
            continue
        }
        set key [lindex $keys 0]
        label_port $net [expr {[lindex [dict get $::trunk_span $key] 0] + 0.3}] \
                        [dict get $::track_y $key]
    }
}

# ------------------------------------------------------------------------------
# Top
# ------------------------------------------------------------------------------
foreach name {device_cells geometry points reach risers tracks track_count \
              track_y trunk_span spines cs_bars lower landed} {
    set $name [dict create]
}
set blocks {}
set block_channels {}
set join_next 0
set obstacles {}
set items {}
set stubs {}

file mkdir $out_dir/cells
snap internal
cellname create fold_stage
load fold_stage

sampler
cs_array
chopper
steering
sign_regeneration
sign_inputs
trim
code_drivers

channels
risers
tracks
draw
labels

select top cell
drc style drc(full)
drc check
drc catchup
puts "drc errors: [drc list count total]"
gds write $out_dir/fold_stage.gds
quit -noprompt
