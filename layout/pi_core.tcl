# =============================================================================
# pi_core.tcl  Magic layout of the DAC array, drivers and interpolator
# =============================================================================
# Built by make layout from the project root. Coordinates are in um, and the
# differential axis is x = 0.

# -----------------------------------------------------------------------------
# Drawing primitives
# -----------------------------------------------------------------------------

# While mirror is set, everything is drawn mirrored about x = mirror.
set mirror ""

proc mx {x} {
    global mirror
    return [expr {$mirror eq "" ? $x : 2.0 * $mirror - $x}]
}

proc rect {layer x1 y1 x2 y2} {
    set x1 [mx $x1]
    set x2 [mx $x2]
    box values [expr {min($x1, $x2)}] $y1 [expr {max($x1, $x2)}] $y2
    paint $layer
}

# a via with 0.05 um of both metals around its cut
proc via {layer x y} {
    rect $layer [expr {$x - 0.145}] [expr {$y - 0.145}] [expr {$x + 0.145}] [expr {$y + 0.145}]
}

# a bar at least 0.6 um long, for the minimum metal area
proc bar {layer x1 y1 x2 y2} {
    if {$x2 - $x1 < 0.6} {
        set middle [expr {($x1 + $x2) / 2.0}]
        set x1 [expr {$middle - 0.3}]
        set x2 [expr {$middle + 0.3}]
    }
    rect $layer $x1 $y1 $x2 $y2
}

proc hwire {layer x1 x2 y} {
    if {$x1 > $x2} { lassign [list $x1 $x2] x2 x1 }
    rect $layer [expr {$x1 - 0.145}] [expr {$y - 0.1}] [expr {$x2 + 0.145}] [expr {$y + 0.1}]
}

proc vwire {layer x y1 y2} {
    if {$y1 > $y2} { lassign [list $y1 $y2] y2 y1 }
    rect $layer [expr {$x - 0.1}] [expr {$y1 - 0.145}] [expr {$x + 0.1}] [expr {$y2 + 0.145}]
}

# substrate and well ties, 0.5 um of implant around a row of contacts
proc tap {kind x1 y x2} {
    if {$kind eq "p"} { lassign {psd psc} diffusion contact } else { lassign {nsd nsc} diffusion contact }
    rect $diffusion $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
    rect $contact [expr {$x1 + 0.12}] [expr {$y - 0.08}] [expr {$x2 - 0.12}] [expr {$y + 0.08}]
    rect metal1 [expr {$x1 + 0.07}] [expr {$y - 0.13}] [expr {$x2 - 0.07}] [expr {$y + 0.13}]
}

proc label_port {name layer x y} {
    box values $x $y $x $y
    label $name FreeSans 0.5 0 0 0 c $layer
    port make
}

proc place {cell x y} {
    set x [mx $x]
    box values $x $y $x $y
    getcell $cell child 0 0
}

# -----------------------------------------------------------------------------
# MOS from the kit generator
# -----------------------------------------------------------------------------
# The generator draws fingers, contacts and Metal1 only. Its gates are joined
# here by a Metal1 bar on top, its even diffusion columns by a Metal2 bar at
# y_even and its odd columns by a Metal2 bar at y_odd, spread further down
# (0.6 um unless asked, wider where the two nets should couple less). The via
# options of the generator are left off, since its vias break Metal2 spacing
# on fingers at 0.51 um pitch. With lift set, the even columns take a via on
# their own contact and a Metal2 bar across the device, so no even column runs
# down beside an odd one, and the odd columns reach down to a Metal1 bar.

proc finger_pitch {w l} {
    return [expr {$w < 0.3 ? $l + 0.44 : $l + 0.38}]
}

proc mos {model w l nf x y {spread 0.6} {lift 0}} {
    set cell [magic::gencell_makecell sg13g2::$model w $w l $l nf $nf guard 0 \
        topc 1 botc 0 viasrc 0 viadrn 0 viagate 0]
    place $cell $x $y
    set pitch [finger_pitch $w $l]
    set x0 [expr {$x - $nf * $pitch / 2.0}]
    set xn [expr {$x + $nf * $pitch / 2.0}]
    # Under 0.3 um the generator widens the diffusion at the contacts and
    # moves the columns down from the device origin.
    if {$w < 0.3} {
        set column [expr {$y - 0.135}]
        set yg [expr {$y + 0.235}]
        set low [expr {$y - 0.285}]
    } else {
        set column $y
        set yg [expr {$y + $w / 2.0 + 0.22}]
        set low [expr {$y - $w / 2.0}]
    }
    set ye [expr {$low - 0.5}]
    set yo [expr {$ye - $spread}]
    # Lifted vias sit 0.06 um above the contact row of a device at least
    # 0.3 um wide, as far from the odd bar as the gate pads allow.
    if {$lift} {
        set ye [expr {$y - 0.035}]
    }
    rect metal1 [expr {$x0 + 0.1}] [expr {$yg - 0.105}] [expr {$xn - 0.1}] [expr {$yg + 0.105}]
    for {set k 0} {$k <= $nf} {incr k} {
        set xc [expr {$x0 + $k * $pitch}]
        set yb [expr {$k % 2 ? $yo : $ye}]
        if {!$lift || $k % 2} {
            rect metal1 [expr {$xc - 0.1}] $yb [expr {$xc + 0.1}] $column
        }
        if {!$lift || $k % 2 == 0} {
            via via1 $xc $yb
        }
    }
    set xe [expr {$x0 + 2 * ($nf / 2) * $pitch}]
    set xo [expr {$x0 + (2 * (($nf - 1) / 2) + 1) * $pitch}]
    bar metal2 [expr {$x0 - 0.145}] [expr {$ye - 0.145}] [expr {$xe + 0.145}] [expr {$ye + 0.145}]
    if {$lift} {
        bar metal1 [expr {$x0 + $pitch - 0.1}] [expr {$yo - 0.1}] [expr {$xo + 0.1}] [expr {$yo + 0.1}]
    } else {
        bar metal2 [expr {$x0 + $pitch - 0.145}] [expr {$yo - 0.145}] [expr {$xo + 0.145}] [expr {$yo + 0.145}]
    }
    return [dict create x0 $x0 xn $xn xe $xe xo $xo gate $yg even $ye odd $yo]
}

# Attaches one terminal of a device to a vertical Metal3 line at x.
proc attach {device terminal x} {
    set y [dict get $device $terminal]
    if {$terminal eq "gate"} {
        rect metal1 [expr {[dict get $device xn] - 0.3}] [expr {$y - 0.105}] [expr {$x + 0.145}] [expr {$y + 0.105}]
        stack13 $x $y
    } else {
        set from [dict get $device [expr {$terminal eq "even" ? "xe" : "xo"}]]
        hwire metal2 $from $x $y
        via via2 $x $y
    }
}

# -----------------------------------------------------------------------------
# Buses
# -----------------------------------------------------------------------------
# A bus is a stack of horizontal Metal4 tracks at 0.5 um pitch. Vertical
# lines drop onto their own net's track through one via. A track is painted
# last, from its leftmost to its rightmost via, so no wire runs further than
# its net needs.

proc bus {name nets y} {
    global track buses
    set k 0
    foreach net $nets {
        set track($name,$net) [expr {$y + 0.5 * $k}]
        incr k
    }
    lappend buses $name $nets
    return [expr {$y + 0.5 * $k}]
}

proc reach_track {bus net x} {
    global track_x
    lappend track_x($bus,$net) [mx $x]
}

proc paint_tracks {} {
    global buses track track_x
    foreach {name nets} $buses {
        foreach net $nets {
            if {![info exists track_x($name,$net)]} { continue }
            set xs [lsort -real $track_x($name,$net)]
            set x1 [lindex $xs 0]
            set x2 [lindex $xs end]
            if {$x2 - $x1 < 0.6} { set x2 [expr {$x1 + 0.6}] }
            hwire metal4 $x1 $x2 $track($name,$net)
        }
    }
}

# a via stack from Metal1 to Metal3
proc stack13 {x y} {
    via via1 $x $y
    via via2 $x $y
    rect metal2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

# Metal1 strip of a tap row to a vertical Metal3 line at x
proc tie {x1 y x} {
    rect metal1 [expr {min($x1, $x) - 0.145}] [expr {$y - 0.13}] [expr {max($x1, $x) + 0.145}] [expr {$y + 0.13}]
    stack13 $x $y
}

# -----------------------------------------------------------------------------
# DAC current sources
# -----------------------------------------------------------------------------
# A unit is a source of two 2.5/2.5 um fingers, and a half unit has one. Three
# Metal3 stubs on the right carry vss, vbn and foot up to the channel above
# the row. The sources of one bit share their foot net, as the cells of the
# schematic do with m equal to the weight. The cascodes stand in the switch
# row, so the long per-bit wires sit on foot, under the cascode, and the
# common node that a conducting switch shows to its tail stays short.

set unit(stub)   0.5
set unit(height) 4.1

proc unit {nf x base nets} {
    global unit
    lassign $nets vss vbn foot
    set source [mos sg13_lv_nmos 2.5 2.5 $nf $x [expr {$base + 2.5}]]
    set first [expr {$x + ($nf == 2 ? 3.6 : 2.2)}]
    set xvss $first
    set xvbn [expr {$first + $unit(stub)}]
    set xfoot [expr {$first + 2 * $unit(stub)}]
    attach $source even $xvss
    attach $source gate $xvbn
    attach $source odd $xfoot
    return [list $vss $xvss [dict get $source even] $vbn $xvbn [dict get $source gate] \
        $foot $xfoot [dict get $source odd]]
}

# -----------------------------------------------------------------------------
# Centroid map
# -----------------------------------------------------------------------------
# 130 slots, 10 rows by 13 columns, taken in pairs that are point-symmetric
# about the array centre. Pairs are ranked by their distance from the centre.
# The nearest pair holds the two half units and the next one the unit of
# bit 0 and a dummy. The other pairs, counted from 1 to 63, go to bit 6 less
# the trailing zeros of their count, so bits 6 to 1 get 32, 16, 8, 4, 2 and 1
# pairs, interleaved.

set grid(rows)    10
set grid(columns) 13
set grid(pitch_x) 8.5
set grid(pitch_y) 12.0

proc trailing_zeros {n} {
    set count 0
    while {$n % 2 == 0} { set n [expr {$n / 2}]; incr count }
    return $count
}

proc centroid_map {} {
    global grid
    set rows $grid(rows)
    set columns $grid(columns)
    set pairs {}
    for {set r 0} {$r < $rows} {incr r} {
        for {set c 0} {$c < $columns} {incr c} {
            set mate_r [expr {$rows - 1 - $r}]
            set mate_c [expr {$columns - 1 - $c}]
            if {$r * $columns + $c < $mate_r * $columns + $mate_c} {
                set dy [expr {($r - ($rows - 1) / 2.0) * $grid(pitch_y)}]
                set dx [expr {($c - ($columns - 1) / 2.0) * $grid(pitch_x)}]
                lappend pairs [list [expr {$dx * $dx + $dy * $dy}] $r $c $mate_r $mate_c]
            }
        }
    }
    set pairs [lsort -real -index 0 $pairs]
    set rank 0
    foreach pair $pairs {
        lassign $pair distance r c mate_r mate_c
        if {$rank == 0} {
            dict set map $r,$c half_i
            dict set map $mate_r,$mate_c half_q
        } elseif {$rank == 1} {
            dict set map $r,$c 0
            dict set map $mate_r,$mate_c dummy
        } else {
            set bit [expr {6 - [trailing_zeros [expr {$rank - 1}]]}]
            dict set map $r,$c $bit
            dict set map $mate_r,$mate_c $bit
        }
        incr rank
    }
    return $map
}

# -----------------------------------------------------------------------------
# DAC array
# -----------------------------------------------------------------------------
# The active slots are ringed by dummy units with every terminal on vss. Each
# row has a substrate tie below it and a channel of Metal4 tracks above it,
# and the tracks meet Metal5 trunks at the left edge of the array.

set channel_nets {vss vbn foot0 foot1 foot2 foot3 foot4 foot5 foot6 foot_i foot_q}

proc slot_nets {kind} {
    switch -- $kind {
        dummy   { return {vss vss vss} }
        half_i  { return {vss vbn foot_i} }
        half_q  { return {vss vbn foot_q} }
        default { return [list vss vbn foot$kind] }
    }
}

# a via stack from Metal1 to Metal5
proc stack15 {x y} {
    stack13 $x $y
    via via3 $x $y
    via via4 $x $y
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect metal4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

# The trunks are Metal5, so they cross the Metal3 lines of the row above.
proc draw_array {} {
    global grid unit channel_nets track trunk
    set map [centroid_map]
    set rows [expr {$grid(rows) + 2}]
    set columns [expr {$grid(columns) + 2}]
    set x_left  [expr {-($columns / 2.0) * $grid(pitch_x) - 1.0}]
    set x_right [expr {($columns / 2.0) * $grid(pitch_x)}]
    set n 0
    foreach net $channel_nets { set trunk($net) [expr {$x_left - 1.0 - 0.5 * $n}]; incr n }

    for {set r 0} {$r < $rows} {incr r} {
        set base [expr {$r * $grid(pitch_y)}]
        set tap_y [expr {$base - 0.6}]
        tap p $x_left $tap_y $x_right
        rect metal1 [expr {$trunk(vss) - 0.145}] [expr {$tap_y - 0.13}] [expr {$x_left + 0.5}] [expr {$tap_y + 0.13}]
        stack15 $trunk(vss) $tap_y
        bus channel$r $channel_nets [expr {$base + $unit(height) + 1.0}]
        foreach net $channel_nets {
            via via4 $trunk($net) $track(channel$r,$net)
            reach_track channel$r $net $trunk($net)
        }

        for {set c 0} {$c < $columns} {incr c} {
            set x [expr {($c - ($columns - 1) / 2.0) * $grid(pitch_x) - 0.86}]
            set kind dummy
            if {$r > 0 && $r < $rows - 1 && $c > 0 && $c < $columns - 1} {
                set kind [dict get $map [expr {$r - 1}],[expr {$c - 1}]]
            }
            set nf [expr {[string match half* $kind] ? 1 : 2}]
            foreach {net xs ys} [unit $nf $x $base [slot_nets $kind]] {
                vwire metal3 $xs $ys $track(channel$r,$net)
                via via3 $xs $track(channel$r,$net)
                reach_track channel$r $net $xs
            }
        }
    }
    set top_channel [expr {$rows - 1}]
    foreach net $channel_nets {
        vwire metal5 $trunk($net) $track(channel0,$net) $track(channel$top_channel,$net)
    }
    vwire metal5 $trunk(vss) -0.6 $track(channel0,vss)
    return [expr {$rows * $grid(pitch_y)}]
}

# -----------------------------------------------------------------------------
# Lines
# -----------------------------------------------------------------------------
# A line is a vertical Metal3 wire of one net. Devices attach to it at the
# heights kept in reach(LINE), and it runs on to its bus track if it has one.

proc line_add {name x y} {
    global reach line_x
    set line_x($name) $x
    lappend reach($name) $y
}

proc line_draw {name {bus ""} {net ""}} {
    global reach line_x track
    set ys $reach($name)
    if {$bus ne ""} { lappend ys $track($bus,$net) }
    set ys [lsort -real $ys]
    vwire metal3 $line_x($name) [lindex $ys 0] [lindex $ys end]
    if {$bus ne ""} {
        via via3 $line_x($name) $track($bus,$net)
        reach_track $bus $net $line_x($name)
    }
    unset reach($name)
}

proc stacked {x base devices {spread 0.6} {lift 0}} {
    set y $base
    set placed {}
    foreach {model w nf} $devices {
        set w_drawn [expr {max($w, 0.3)}]
        set centre [expr {$y + $w_drawn / 2.0 + 0.645 + $spread}]
        set pitch [finger_pitch $w 0.13]
        lappend placed [mos $model $w 0.13 $nf [expr {$x + $nf * $pitch / 2.0}] $centre $spread $lift]
        set y [expr {$centre + $w_drawn / 2.0 + 0.325 + 0.6}]
    }
    return [list $placed $y]
}

# -----------------------------------------------------------------------------
# Switch drivers
# -----------------------------------------------------------------------------
# One column a driver, its m unit drivers drawn as m fingers of each device,
# so its inner nets invert and pass are shared as in the schematic. The NMOS
# sit over a substrate tie, the PMOS in one well under a well tie.

set driver_lines {vss vdd code invert pass sel seln}

proc driver {name m code sel seln x base} {
    global driver_lines
    set right [expr {$x + $m * [finger_pitch 0.15 0.13] + 0.15}]
    set k 0
    foreach net $driver_lines { set at($net) [expr {$right + 0.6 + 0.5 * $k}]; incr k }

    tap p [expr {$x - 0.5}] [expr {$base + 0.3}] [expr {$right + 0.1}]
    tie [expr {$x - 0.5}] [expr {$base + 0.3}] $at(vss)
    line_add $name.vss $at(vss) [expr {$base + 0.3}]
    lassign [stacked $x [expr {$base + 1.0}] [list \
        sg13_lv_nmos 0.3 $m  sg13_lv_nmos 0.3 $m  sg13_lv_nmos 0.15 $m  sg13_lv_nmos 0.3 $m]] \
        nmos y
    lassign [stacked $x [expr {$y + 0.8}] [list \
        sg13_lv_pmos 0.6 $m  sg13_lv_pmos 0.3 $m  sg13_lv_pmos 0.6 $m  sg13_lv_pmos 0.6 $m]] \
        pmos top
    set well_bottom [expr {$y + 0.2}]
    lassign $nmos seln_n sel_n pass_n inv_n
    lassign $pmos inv_p pass_p sel_p seln_p
    foreach {device terminal net} [list \
        $seln_n gate pass  $seln_n even vss  $seln_n odd seln \
        $sel_n gate invert $sel_n even vss   $sel_n odd sel \
        $pass_n gate vdd   $pass_n even code $pass_n odd pass \
        $inv_n gate code   $inv_n even vss   $inv_n odd invert \
        $inv_p gate code   $inv_p even vdd   $inv_p odd invert \
        $pass_p gate vss   $pass_p even code $pass_p odd pass \
        $sel_p gate invert $sel_p even vdd   $sel_p odd sel \
        $seln_p gate pass  $seln_p even vdd  $seln_p odd seln] {
        attach $device $terminal $at($net)
        line_add $name.$net $at($net) [dict get $device $terminal]
    }
    set tap_y [expr {$top + 0.2}]
    tap n [expr {$x - 0.5}] $tap_y [expr {$right + 0.1}]
    tie [expr {$x - 0.5}] $tap_y $at(vdd)
    line_add $name.vdd $at(vdd) $tap_y
    rect nwell [expr {$x - 1.0}] $well_bottom [expr {$right + 0.5}] [expr {$tap_y + 0.6}]

    line_draw $name.invert
    line_draw $name.pass
    foreach {net bus_net} [list vss vss vdd vdd code $code sel $sel seln $seln] {
        line_draw $name.$net bus1 $bus_net
    }
    return [expr {$at(seln) + 1.2}]
}

# -----------------------------------------------------------------------------
# Cascodes, steering switches and dummy switch gates
# -----------------------------------------------------------------------------
# A cell's cascode (2 x weight fingers of 4/0.5 um, drawn as two devices of
# half as many) sits under its two switches, the one to tail_i under the one
# to tail_q, each one device of 2 x weight fingers of 0.5 um. A fixed cell has
# one finger of each. The tails take the odd (inner) switch diffusions, as in
# the schematic, and common the odd cascode diffusions. Gates and foot drop to
# bus 1 below, and common stays in the column.
#
# The switches are drawn with lift set, so common leaves on Metal2 across the
# contacts and each tail bar lies alone under its row of switches. The tail
# bars of all cells stand at one height and are joined into one Metal1 chain a
# tail (draw_chains), so no tail line runs up a cell column.

set cascode_pitch 6.17
set switch_gap    1.5

proc cell_width {fingers} {
    set cascode [expr {$fingers == 1 ? 0.88 : $fingers / 2 * 0.88}]
    return [expr {max($cascode, $fingers * 0.51) + 3.95}]
}

proc cell_column {name fingers sel seln foot x base} {
    global cascode_pitch switch_gap chain_x chain_y
    set right [expr {$x + [cell_width $fingers] - 3.8}]
    set k 0
    foreach net {common vbc seln foot sel} {
        set at($net) [expr {$right + 0.6 + 0.5 * $k}]
        incr k
    }
    tap p [expr {$x - 0.5}] [expr {$base + 0.3}] [expr {$right + 0.1}]

    set parts [expr {$fingers == 1 ? 1 : 2}]
    set nf [expr {$fingers / $parts}]
    set y [expr {$base + 1.0}]
    for {set part 0} {$part < $parts} {incr part} {
        set centre [expr {$y + 2.0 + 1.245}]
        set cascode [mos sg13_lv_nmos 4 0.5 $nf [expr {$x + $nf * 0.88 / 2.0}] $centre]
        foreach {terminal net} {gate vbc even foot odd common} {
            attach $cascode $terminal $at($net)
            line_add $name.$net $at($net) [dict get $cascode $terminal]
        }
        set y [expr {$y + $cascode_pitch}]
    }

    # A fixed cell leaves its second cascode slot empty. Each tail bar keeps
    # switch_gap more than the stacking needs from the gate bar below it. The
    # upper switch must stay within 20 um of the tie at the foot of the row
    # (LU.b), which leaves about 1.5 um for each gap.
    set y [expr {$base + 1.0 + 2 * $cascode_pitch + $switch_gap}]
    lassign [stacked $x $y [list sg13_lv_nmos 0.5 $fingers] 0.25 1] placed y
    set lower [lindex $placed 0]
    lassign [stacked $x [expr {$y + $switch_gap}] [list sg13_lv_nmos 0.5 $fingers] 0.25 1] placed
    set upper [lindex $placed 0]
    foreach {device terminal net} [list $lower gate seln $lower even common \
                                        $upper gate sel $upper even common] {
        attach $device $terminal $at($net)
        line_add $name.$net $at($net) [dict get $device $terminal]
    }
    set pitch [finger_pitch 0.5 0.13]
    foreach device [list $lower $upper] net {tail_i tail_q} {
        for {set xc [expr {[dict get $device x0] + $pitch}]} {$xc < [dict get $device xo] + 0.01} \
            {set xc [expr {$xc + 2 * $pitch}]} {
            lappend chain_x($net) $xc
        }
        set chain_y($net) [dict get $device odd]
    }
    line_draw $name.seln bus1 $seln
    line_draw $name.sel bus1 $sel
    line_draw $name.foot bus1 $foot
    line_draw $name.vbc bus1 vbc
    line_draw $name.common
    return [expr {$at(sel) + 1.2}]
}

# a Metal1 chain through the tail bars of all cells
proc draw_chains {} {
    global chain_x chain_y
    foreach net {tail_i tail_q} {
        set xs [lsort -real $chain_x($net)]
        hwire metal1 [lindex $xs 0] [lindex $xs end] $chain_y($net)
    }
}

proc dummy_gate {name width nf gate x base} {
    set right [expr {$x + $nf * 0.51 + 0.15}]
    set xg [expr {$right + 0.6}]
    set xs [expr {$xg + 0.5}]
    set w [expr {$width / double($nf)}]
    tap p [expr {$x - 0.5}] [expr {$base + 0.3}] [expr {$right + 0.1}]
    tie [expr {$x - 0.5}] [expr {$base + 0.3}] $xs
    line_add $name.s $xs [expr {$base + 0.3}]
    lassign [stacked $x [expr {$base + 1.0}] [list sg13_lv_nmos $w $nf]] placed
    set device [lindex $placed 0]
    attach $device gate $xg
    attach $device even $xs
    attach $device odd $xs
    line_add $name.g $xg [dict get $device gate]
    foreach terminal {even odd} { line_add $name.s $xs [dict get $device $terminal] }
    line_draw $name.g bus1 $gate
    line_draw $name.s bus1 vss
    return [expr {$xs + 1.2}]
}

# -----------------------------------------------------------------------------
# Pairs and neutralization
# -----------------------------------------------------------------------------
# A device with one line per net on its right, every line down to bus 2.
# attachments is a list of terminal and net. A net named in stubs gets no
# line: a short Metal3 stub drops from the middle of its bar to its track,
# and its slot among the lines stays empty. Its bar then sits 1 um under the
# other bar, to couple less to it.

proc device {name model w l nf attachments x base {stubs {}}} {
    set pitch [expr {$l + 0.38}]
    set right [expr {$x + $nf * $pitch + 0.15}]
    set spread [expr {$stubs eq "" ? 0.6 : 1.0}]
    set centre [expr {$base + $w / 2.0 + 0.645 + $spread}]
    set placed [mos $model $w $l $nf [expr {$x + $nf * $pitch / 2.0}] $centre $spread]
    set next [expr {$right + 0.6}]
    set nets {}
    foreach {terminal net} $attachments {
        if {$net ni $nets} {
            lappend nets $net
            set at($net) $next
            set next [expr {$next + 0.5}]
        }
        if {$net in $stubs} {
            set xm [expr {$x + $nf * $pitch / 2.0}]
            via via2 $xm [dict get $placed $terminal]
            line_add $name.$net $xm [dict get $placed $terminal]
        } else {
            attach $placed $terminal $at($net)
            line_add $name.$net $at($net) [dict get $placed $terminal]
        }
    }
    foreach net $nets { line_draw $name.$net bus2 $net }
    return [expr {$next + 0.7}]
}

# -----------------------------------------------------------------------------
# Bleed sources
# -----------------------------------------------------------------------------
# 128 fingers of 10/1 um a side, as four devices of 32 fingers stacked in one
# well, with a well tie above each device.

proc bleed {name out x base} {
    set nf 32
    set right [expr {$x + $nf * 1.38 + 0.15}]
    set xg [expr {$right + 0.6}]
    set xs [expr {$xg + 0.5}]
    set xd [expr {$xs + 0.5}]
    set y $base
    for {set k 0} {$k < 4} {incr k} {
        set centre [expr {$y + 5.0 + 1.245}]
        set placed [mos sg13_lv_pmos 10 1 $nf [expr {$x + $nf * 1.38 / 2.0}] $centre]
        attach $placed gate $xg
        attach $placed even $xs
        attach $placed odd $xd
        line_add $name.g $xg [dict get $placed gate]
        line_add $name.s $xs [dict get $placed even]
        line_add $name.d $xd [dict get $placed odd]
        set y [expr {$centre + 5.0 + 0.325 + 0.6}]
        set tap_y [expr {$y + 0.2}]
        tap n [expr {$x - 0.5}] $tap_y [expr {$right + 0.1}]
        tie [expr {$x - 0.5}] $tap_y $xs
        line_add $name.s $xs $tap_y
        set y [expr {$tap_y + 0.8}]
    }
    rect nwell [expr {$x - 1.0}] [expr {$base - 0.2}] [expr {$right + 0.5}] [expr {$tap_y + 0.6}]
    line_draw $name.g bus2 vbp
    line_draw $name.s bus2 vdd
    line_draw $name.d bus2 $out
    return [expr {$xd + 1.5}]
}

# -----------------------------------------------------------------------------
# Loads
# -----------------------------------------------------------------------------
# rsil of 2 x 540 um as twelve straight 45 um segments in series, joined by
# Metal1 at alternate ends. The generator's bar contacts are left off.

set load(segments) 12
set load(length)   45
set load(pitch)    3.0

proc load_resistor {name top_net end_net x base} {
    global load
    set cell [magic::gencell_makecell sg13g2::rsil w 2 l $load(length) nx 1 \
        guard 0 bar 0 vias 0]
    set centre [expr {$base + 1.0 + $load(length) / 2.0}]
    set upper [expr {$centre + $load(length) / 2.0 + 0.2}]
    set lower [expr {$centre - $load(length) / 2.0 - 0.2}]
    for {set k 0} {$k < $load(segments)} {incr k} {
        set xs [expr {$x + 1.0 + $k * $load(pitch)}]
        place $cell $xs $centre
        if {$k < $load(segments) - 1} {
            set y [expr {$k % 2 ? $lower : $upper}]
            rect metal1 [expr {$xs - 0.9}] [expr {$y - 0.105}] [expr {$xs + $load(pitch) + 0.9}] [expr {$y + 0.105}]
        }
    }
    set first [expr {$x + 1.0}]
    set last [expr {$x + 1.0 + ($load(segments) - 1) * $load(pitch)}]
    stack13 $first $lower
    stack13 $last $lower
    line_add $name.a $first $lower
    line_add $name.b $last $lower
    line_draw $name.a bus2 $top_net
    line_draw $name.b bus2 $end_net
    return [expr {$last + 2.5}]
}

# -----------------------------------------------------------------------------
# Load capacitors
# -----------------------------------------------------------------------------
# cap_cmim 22 x 23 um. The top plate (TopMetal1) is the first terminal and
# goes to the output, and the Metal5 bottom plate goes to vss.

proc load_capacitor {name out x base} {
    set cell [magic::gencell_makecell sg13g2::cap_cmim w 22 l 23]
    set xc [expr {$x + 11.6}]
    set yc [expr {$base + 5.0 + 12.1}]
    place $cell $xc $yc
    set xo [expr {$xc - 6.0}]
    set xv [expr {$xc + 6.0}]
    set yv [expr {$base + 1.5}]

    # top plate down past the bottom plate
    rect metal6 [expr {$xo - 1.0}] [expr {$yv - 1.0}] [expr {$xo + 1.0}] [expr {$yc - 5.0}]
    rect via5 [expr {$xo - 0.5}] [expr {$yv - 0.5}] [expr {$xo + 0.5}] [expr {$yv + 0.5}]
    rect metal5 [expr {$xo - 0.7}] [expr {$yv - 0.7}] [expr {$xo + 0.7}] [expr {$yv + 0.7}]
    via via4 $xo $yv
    via via3 $xo $yv
    rect metal4 [expr {$xo - 0.2}] [expr {$yv - 0.2}] [expr {$xo + 0.2}] [expr {$yv + 0.2}]
    line_add $name.o $xo $yv

    # bottom plate tab
    rect metal5 [expr {$xv - 0.7}] [expr {$yv - 0.7}] [expr {$xv + 0.7}] [expr {$yc - 11.0}]
    via via4 $xv $yv
    via via3 $xv $yv
    rect metal4 [expr {$xv - 0.2}] [expr {$yv - 0.2}] [expr {$xv + 0.2}] [expr {$yv + 0.2}]
    line_add $name.s $xv $yv
    line_draw $name.o bus2 $out
    line_draw $name.s bus2 vss
    return [expr {$xc + 13.0}]
}

# -----------------------------------------------------------------------------
# Floorplan
# -----------------------------------------------------------------------------
# From the bottom: the DAC array, bus 1, the row of drivers and switches,
# bus 2, and the interpolator with its loads mirrored about x = 0. The
# switches sit in the middle of their row, under the pairs, so the tails stay
# short.

cellname create pi_core
load pi_core
snap internal

set array_top [draw_array]

set codes {0 1 2 3 4 5 6}
set bus1_nets {vss vbn foot0 foot1 foot2 foot3 foot4 foot5 foot6 foot_i foot_q vbc vdd}
foreach prefix {code sel seln} { foreach bit $codes { lappend bus1_nets $prefix$bit } }
foreach prefix {spare sparen} { foreach bit {0 1 2 3 4 5} { lappend bus1_nets $prefix$bit } }
set bus1_top [bus bus1 $bus1_nets [expr {$array_top + 2.0}]]

set top_channel [expr {$grid(rows) + 1}]
foreach net {vss vbn foot0 foot1 foot2 foot3 foot4 foot5 foot6 foot_i foot_q} {
    vwire metal5 $trunk($net) $track(channel$top_channel,$net) $track(bus1,$net)
    via via4 $trunk($net) $track(bus1,$net)
    reach_track bus1 $net $trunk($net)
}

# -----------------------------------------------------------------------------
# Driver and switch row
# -----------------------------------------------------------------------------

set spare_width {63 14  62 20  60 12  56 14  48 12  32 8}
set row_base [expr {$bus1_top + 1.5}]

proc driver_width {m} { return [expr {$m * 0.57 + 4.95}] }
proc gate_width {nf} { return [expr {$nf * 0.51 + 2.45}] }

proc group_width {bit} {
    global spare_width
    set weight [expr {1 << $bit}]
    set width [driver_width $weight]
    if {$bit < 6} {
        set nf [lindex $spare_width [expr {2 * $bit + 1}]]
        set width [expr {$width + [driver_width [expr {64 - $weight}]] + 2 * [gate_width $nf]}]
    }
    return $width
}

proc code_group {bit x} {
    global row_base spare_width
    set weight [expr {1 << $bit}]
    set x [driver drive$bit $weight code$bit sel$bit seln$bit $x $row_base]
    if {$bit < 6} {
        lassign [lrange $spare_width [expr {2 * $bit}] [expr {2 * $bit + 1}]] width nf
        set x [driver spare$bit [expr {64 - $weight}] code$bit spare$bit sparen$bit $x $row_base]
        set x [dummy_gate gate$bit $width $nf spare$bit $x $row_base]
        set x [dummy_gate gaten$bit $width $nf sparen$bit $x $row_base]
    }
    return $x
}

set switches_width [expr {2 * [cell_width 1]}]
foreach bit $codes { set switches_width [expr {$switches_width + [cell_width [expr {2 << $bit}]]}] }
set x [expr {-$switches_width / 2.0}]
foreach bit {0 1 2 3} { set x [expr {$x - [group_width $bit]}] }
set row_start $x

# The interpolator reaches every track from above. The tails take the two
# top tracks, so the stubs of the pairs stay short, and each tail rises to its
# track from its chain in Metal5 (below). Empty tracks keep the tails apart and
# away from the clocks, and each output runs between two quiet nets. tail_q
# takes the track nearer the clocks, because its chain couples less than
# tail_i's, so the two tails carry the same wiring.
set bus2_nets {vdd - out_p - vss - out_n - vbp - cki_p cki_n ckq_p ckq_n - - - tail_q - - - - - tail_i}
set bus2_top [bus bus2 $bus2_nets [expr {$row_base + 24.5}]]

foreach bit {0 1 2 3} { set x [code_group $bit $x] }
set switch_start $x
set x [cell_column fixed_i 1 vss vdd foot_i $x $row_base]
foreach bit $codes {
    set x [cell_column cell$bit [expr {2 << $bit}] sel$bit seln$bit foot$bit $x $row_base]
}
set x [cell_column fixed_q 1 vdd vss foot_q $x $row_base]
tap p [expr {$switch_start - 0.5}] [expr {$row_base + 0.3}] $x
foreach bit {4 5 6} { set x [code_group $bit $x] }
set row_end $x

# Tail risers
# They stand over the switches of cell 5, where no line runs, about 10 um
# apart so that they barely couple. Each sits on a tail column, since its
# via pad beside a column would leave a notch in Metal1.
draw_chains
foreach net {tail_i tail_q} x_aim {-5.0 5.0} {
    set offsets [lmap xc $chain_x($net) {list $xc [expr {abs($xc - $x_aim)}]}]
    set x_riser [lindex [lsort -real -index 1 $offsets] 0 0]
    stack15 $x_riser $chain_y($net)
    vwire metal5 $x_riser $chain_y($net) $track(bus2,$net)
    via via4 $x_riser $track(bus2,$net)
    reach_track bus2 $net $x_riser
}

foreach net {vss vdd} x_link [list [expr {$row_start - 2.0}] [expr {$row_start - 2.5}]] {
    vwire metal3 $x_link $track(bus1,$net) $track(bus2,$net)
    foreach bus [list bus1 bus2] {
        via via3 $x_link $track($bus,$net)
        reach_track $bus $net $x_link
    }
}

# -----------------------------------------------------------------------------
# Interpolator
# -----------------------------------------------------------------------------
# Each pair device is split in two halves of four fingers, placed in the
# order ABCDDCBA about x = 0. The out_n side is drawn right of the axis, and
# the out_p side is the same drawing mirrored, with its own nets: dummies,
# load, capacitors and bleed.

set base [expr {$bus2_top + 1.5}]
set pair {sg13_lv_nmos 7.5 0.35 4}
set dummy {sg13_lv_nmos 7 0.35 4}
proc pair_half {name gate tail out x} {
    global pair base
    return [device $name {*}$pair [list gate $gate odd $tail even $out] $x [expr {$base + 1.0}] $tail]
}
proc neutral {name gate out x} {
    global dummy base
    return [device $name {*}$dummy [list gate $gate odd $out even $out] $x [expr {$base + 1.0}]]
}

proc interpolator_half {side} {
    global base
    set half [expr {$side eq "n" ? "b" : "a"}]
    set x 0.35
    set x [pair_half mq_n_$half ckq_n tail_q out_p $x]
    set x [pair_half mi_n_$half cki_n tail_i out_p $x]
    set x [pair_half mq_p_$half ckq_p tail_q out_n $x]
    set x [pair_half mi_p_$half cki_p tail_i out_n $x]
    set x [neutral dq_$side ckq_$side out_$side $x]
    set x [neutral di_$side cki_$side out_$side $x]
    tap p 0.5 [expr {$base + 0.3}] [expr {$x - 1.5}]
    set x [load_resistor load_$side vdd out_$side $x $base]
    set x [load_capacitor cap_${side}1 out_$side $x $base]
    set x [load_capacitor cap_${side}2 out_$side $x $base]
    return [bleed bleed_$side out_$side $x $base]
}

set right_end [interpolator_half n]
set mirror 0.0
interpolator_half p
set mirror ""
puts "interpolator ends at $right_end"

# -----------------------------------------------------------------------------
# Ports
# -----------------------------------------------------------------------------

paint_tracks
foreach {bus nets} {
    bus1 {vss vdd vbn vbc code0 code1 code2 code3 code4 code5 code6}
    bus2 {vbp cki_p cki_n ckq_p ckq_n out_p out_n}
} {
    foreach net $nets {
        label_port $net metal4 [lindex [lsort -real $track_x($bus,$net)] 0] $track($bus,$net)
    }
}

file mkdir build/gds
gds write build/gds/pi_core.gds
quit -noprompt
