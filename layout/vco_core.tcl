# ------------------------------------------------------------------------------
# vco_core.tcl   drawn VCO core: pair, varactors, bank and tail
# ------------------------------------------------------------------------------
# Run from the output folder with the kit's magicrc:
#   magic -dnull -noconsole -rcfile .../ihp-sg13g2.magicrc vco_core.tcl
# Every P-side item sits above the core's axis (y = 0) and its N-side twin is
# drawn by the same code with the sign of y turned over.

# ==============================================================================
# Sizes
# ==============================================================================
set pair_units  8         ;# 4-finger units of 2 um, 64 um for each device
set pair_order  {P N N P P N N P}
set var_units   8         ;# 12-finger units of 2 um in two columns, 192 um for each varactor
set var_fingers 12
set var_l       0.2
set cv_side     24        ;# coupling cmim, um
set bank_units  {1 2 4}   ;# 7.4 um cmim units and 18-finger switch units per bit
set bank_cap    7.4
set pull_fingers {1 2 4}
set res_segments {4 9.5}  ;# bank bias rppd, 0.5 um wide, 38 um in all
set casc_units  8         ;# 8-finger cascode units, 128 um
set mirror_w    8         ;# one-finger mirror unit, 8 um by 1.04 um
set mirror_l    1.04
# mirror slots from the cascode outwards, P row then N row (R reference,
# T main mirror, 0 to 2 segments, D dummy)
set tail_order  {T T T 2 T T T T 1 T T T T 2 T T T 0 R T T T T 2 T T T T 1 T T T T 2 T T T}
set tail_order2 {T T T T T T 2 T T T T T 1 T T T T T 2 0 T T T T 1 T T T T T 2 T T T T T T}
set switch_fingers {8 16 28}  ;# drain switches W0 to W2, 2 um fingers
set filter_res  {10 20}   ;# RF rhigh, 0.5 um wide, 200 um in all
set filter_cap  35        ;# CF cmim side, eight units
set return_cap  14.5      ;# CE cmim side, one unit
set step_caps   {2.65 3.75 4.95}  ;# CS0 to CS2 cmim sides

# ==============================================================================
# Drawing helpers
# ==============================================================================
proc on_grid {value} { return [expr {round($value * 200.0) / 200.0}] }

proc rect {layer x1 y1 x2 y2} {
    set xa [on_grid [expr {min($x1, $x2)}]]
    set xb [on_grid [expr {max($x1, $x2)}]]
    set ya [on_grid [expr {min($y1, $y2)}]]
    set yb [on_grid [expr {max($y1, $y2)}]]
    box values ${xa}um ${ya}um ${xb}um ${yb}um
    paint $layer
}

# via stack from metal $from to metal $to centred on (x, y)
proc stack {x y from to {half 0.15}} {
    for {set n [expr {$from + 1}]} {$n < $to} {incr n} {
        if {$n < 6} {
            rect m$n [expr {$x - $half}] [expr {$y - 0.25}] [expr {$x + $half}] [expr {$y + 0.25}]
        }
    }
    for {set n $from} {$n < $to} {incr n} {
        if {$n < 5} {
            rect via$n [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
        } else {
            rect via5 [expr {$x - 0.5}] [expr {$y - 0.5}] [expr {$x + 0.5}] [expr {$y + 0.5}]
            rect m6 [expr {$x - 0.95}] [expr {$y - 0.95}] [expr {$x + 0.95}] [expr {$y + 0.95}]
        }
    }
}

# wire of width $width on $layer between two points on one axis
proc wire {layer width x1 y1 x2 y2} {
    set h [expr {$width / 2.0}]
    if {$x1 == $x2} {
        rect $layer [expr {$x1 - $h}] $y1 [expr {$x1 + $h}] $y2
    } else {
        rect $layer $x1 [expr {$y1 - $h}] $x2 [expr {$y1 + $h}]
    }
}

proc pin {name layer x1 y1 x2 y2 index} {
    box values [on_grid $x1]um [on_grid $y1]um [on_grid $x2]um [on_grid $y2]um
    label $name c $layer
    port make $index
}

# p-tap strip: substrate diffusion with its contact row and Metal1
proc tap {x1 y1 x2 y2} {
    rect psd $x1 $y1 $x2 $y2
    rect psc [expr {min($x1, $x2) + 0.12}] [expr {min($y1, $y2) + 0.12}] \
             [expr {max($x1, $x2) - 0.12}] [expr {max($y1, $y2) - 0.12}]
}

proc ntap {x1 y1 x2 y2} {
    rect nsd $x1 $y1 $x2 $y2
    rect nsc [expr {min($x1, $x2) + 0.12}] [expr {min($y1, $y2) + 0.12}] \
             [expr {max($x1, $x2) - 0.12}] [expr {max($y1, $y2) - 0.12}]
}

# ==============================================================================
# Device cells
# ==============================================================================
# One cell for each set of parameters. Gate contacts face away from the axis:
# top on the P side (sign 1), bottom on the N side (sign -1).
array set cells {}

proc cell {device args} {
    global cells
    set key "$device $args"
    if {![info exists cells($key)]} {
        set cells($key) [magic::gencell_makecell sg13g2::$device {*}$args]
    }
    return $cells($key)
}

proc mos_cell {device w l nf sign {both 0}} {
    set top [expr {$sign > 0 || $both}]
    set bottom [expr {$sign < 0 || $both}]
    return [cell $device w $w l $l nf $nf conn_gates 1 topc $top botc $bottom \
                viasrc 0 viadrn 0 viagate 0 guard 0]
}

# place a cell with its lower-left corner at (x, y); returns the offset that
# takes the cell's own coordinates to the parent's
proc place {name x y} {
    global top
    load $name
    units microns
    select top cell
    set bbox [box values]
    set llx [expr {[lindex $bbox 0] * 1.0}]
    set lly [expr {[lindex $bbox 1] * 1.0}]
    load $top
    box values [on_grid $x]um [on_grid $y]um [on_grid $x]um [on_grid $y]um
    getcell $name
    return [list [expr {$x - $llx}] [expr {$y - $lly}] [expr {[lindex $bbox 2] - $llx}] [expr {[lindex $bbox 3] - $lly}]]
}

proc label_at {name text} {
    load $name
    units microns
    select top cell
    if {[catch {findlabel $text}]} { return {} }
    set b [box values]
    return [list [lindex $b 0] [lindex $b 1]]
}

# MOS unit at lower-left (x, y). Returns a dict with the strip centres, the
# strip span in y, the gate strap's centre y and x span, and the cell size.
proc mos {device w l nf sign x y {both 0}} {
    global top
    set name [mos_cell $device $w $l $nf $sign $both]
    if {$nf == 1} {
        set first [label_at $name D]
        set second [label_at $name S]
    } else {
        set first [label_at $name D0]
        set second [label_at $name S1]
    }
    set gate [label_at $name G]
    load $top
    lassign [place $name $x $y] dx dy width height
    set pitch [expr {[lindex $second 0] - [lindex $first 0]}]
    set x0 [expr {[lindex $first 0] + $dx}]
    set yc [expr {[lindex $first 1] + $dy}]
    set strips {}
    for {set i 0} {$i <= $nf} {incr i} { lappend strips [expr {$x0 + $i * $pitch}] }
    set half [expr {$w / 2.0 - 0.07}]
    if {$nf == 1} {
        set gx1 [expr {[lindex $gate 0] + $dx - 0.13}]
        set gx2 [expr {[lindex $gate 0] + $dx + 0.13}]
    } else {
        set gx1 $x0
        set gx2 [lindex $strips end]
    }
    return [dict create strips $strips y1 [expr {$yc - $half}] y2 [expr {$yc + $half}] \
                gy [expr {[lindex $gate 1] + $dy}] gx1 $gx1 gx2 $gx2 \
                x $x y $y width $width height $height]
}

proc size_of {name} {
    global top
    load $name
    units microns
    select top cell
    set b [box values]
    load $top
    return [list [expr {[lindex $b 2] - [lindex $b 0]}] [expr {[lindex $b 3] - [lindex $b 1]}]]
}

# MOS unit on one side of the axis, its near edge $near from the axis
proc mos_side {device w l nf sign x near} {
    set height [lindex [size_of [mos_cell $device $w $l $nf $sign]] 1]
    if {$sign > 0} {
        return [mos $device $w $l $nf $sign $x $near]
    }
    return [mos $device $w $l $nf $sign $x [expr {-$near - $height}]]
}

# Metal1 to Metal2 contacts on the listed strips, under an M2 bar from ya to yb
proc strap {unit indices ya yb} {
    set strips [dict get $unit strips]
    set xs {}
    foreach i $indices {
        set sx [lindex $strips $i]
        rect via1 [expr {$sx - 0.15}] $ya [expr {$sx + 0.15}] $yb
        lappend xs $sx
    }
    set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.15}]
    set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.15}]
    # a bar on one narrow strip is widened to the minimum Metal2 area
    set grow [expr {max(0.0, 0.15 / abs($yb - $ya) - ($x2 - $x1)) / 2.0}]
    rect m2 [expr {$x1 - $grow}] $ya [expr {$x2 + $grow}] $yb
}

# via pad on the gate strap at x, reaching metal $to, on the side away from
# the diffusion; returns the pad's centre y
proc gate_pad {unit x sign to} {
    set gy [dict get $unit gy]
    set yc [expr {$gy + $sign * 0.14}]
    for {set n 1} {$n < $to} {incr n} {
        rect via$n [expr {$x - 0.15}] [expr {$yc - 0.15}] [expr {$x + 0.15}] [expr {$yc + 0.15}]
    }
    # the pad alone is under the minimum Metal2 area
    rect m2 [expr {$x - 0.15}] [expr {$yc - 0.15}] [expr {$x + 0.15}] [expr {$yc + $sign * 0.4}]
    return $yc
}

# resistor folded from straight segments joined end to end in Metal1, both
# ends facing the axis; returns the first end's x, the last end's x and their y
proc folded {device x near sign segments pitch} {
    global top
    lassign $segments count length
    set res [cell $device w 0.5 l $length bar 0 guard 0 vias 0]
    set upper [label_at $res R1]
    set lower [label_at $res R2]
    load $top
    lassign [size_of $res] width height
    set y [expr {$sign > 0 ? $near : -$near - $height}]
    for {set i 0} {$i < $count} {incr i} {
        lassign [place $res [expr {$x + $i * $pitch}] $y] dx dy
        set far_y [expr {[lindex $upper 1] + $dy}]
        set near_y [expr {[lindex $lower 1] + $dy}]
        if {$sign < 0} {
            upsidedown
            set far_y [expr {2.0 * $y + $height - $far_y}]
            set near_y [expr {2.0 * $y + $height - $near_y}]
        }
        set px [expr {[lindex $upper 0] + $dx}]
        if {$i > 0} {
            set join_y [expr {$i % 2 ? $far_y : $near_y}]
            rect m1 [expr {$px - $pitch - 0.23}] [expr {$join_y - 0.145}] [expr {$px + 0.23}] [expr {$join_y + 0.145}]
        }
        lappend ends $px
    }
    return [list [lindex $ends 0] [lindex $ends end] $near_y]
}

# ==============================================================================
# Start
# ==============================================================================
set top vco_core
load $top -force
snap internal

# ==============================================================================
# Cross-coupled pair
# ==============================================================================
# Two rows of 4-finger units straddle the axis, the N row the mirror image of
# the P row with P and N exchanged, so both devices share one centroid. Each
# unit has CS on its outer strips and its drain on the two inner ones. Drains
# and gates reach their Metal4 tracks by Metal3 stubs, each net in a slot of
# its own, so the stubs that cross the axis never meet. Each drain stub runs
# beside the gate stub that swings with it (DP with GN), and the gate track
# keeps 1.6 um from the drain track, because drain-to-opposite-gate wiring
# counts about 2.7 times over in the tank.
set pair_x0    1.6
set pair_pitch 2.94
set pair_near  0.5
set pair_cell  [lindex [size_of [mos_cell sg13_lv_nmos 2 0.13 4 1]] 0]
set pair_x1    [expr {$pair_x0 + ($pair_units + 2) * $pair_pitch - $pair_pitch + $pair_cell}]
set slot       [dict create GN 0.25 DP 0.77 DN 1.57 GP 2.09]
set track      [dict create DP {5.0 6.0} GP {7.6 8.6} DN {-5.0 -6.0} GN {-7.6 -8.6}]
set cs_bar     {0.75 1.35}
set far_bar    {1.85 2.45}
set casc_pitch 4.98
set casc_x0    [expr {-1.6 - $casc_units / 2 * $casc_pitch + 0.6}]

proc mid {pair} { return [expr {([lindex $pair 0] + [lindex $pair 1]) / 2.0}] }

foreach sign {1 -1} {
    for {set c -1} {$c <= $pair_units} {incr c} {
        set x [expr {$pair_x0 + ($c + 1) * $pair_pitch}]
        set unit [mos_side sg13_lv_nmos 2 0.13 4 $sign $x $pair_near]
        set y0 [dict get $unit y]

        # dummies: every terminal on the ring
        if {$c < 0 || $c == $pair_units} {
            set y1 [expr {$y0 + [dict get $unit height]}]
            if {$c < 0} {
                rect m1 0.12 $y0 [expr {$x + $pair_cell}] $y1
            } else {
                rect m1 $x $y0 [expr {$pair_x1 + 1.5}] $y1
            }
            continue
        }

        set kind [lindex $pair_order $c]
        if {$sign < 0} { set kind [expr {$kind eq "P" ? "N" : "P"}] }
        set drain D$kind
        set gate G$kind

        # CS bar near the axis, drain bar further out
        set near [expr {$sign > 0 ? [dict get $unit y1] : -[dict get $unit y2]}]
        strap $unit {0 2 4} [expr {$sign * $near}] [expr {$sign * ($near + 0.6)}]
        strap $unit {1 3} [expr {$sign * ($near + 1.1)}] [expr {$sign * ($near + 1.7)}]

        # stubs to the tracks
        set dx [expr {$x + [dict get $slot $drain]}]
        set dy [expr {$sign * ($near + 1.4)}]
        stack $dx $dy 2 3
        set ty [mid [dict get $track $drain]]
        wire m3 0.3 $dx $dy $dx $ty
        stack $dx $ty 3 4

        set gx [expr {$x + [dict get $slot $gate]}]
        set gy [gate_pad $unit $gx $sign 3]
        set ty [mid [dict get $track $gate]]
        wire m3 0.3 $gx $gy $gx $ty
        stack $gx $ty 3 4
    }

    # CS bar along the row, joined to the other row in every gap
    set cy [expr {$sign * [lindex $cs_bar 0]}]
    rect m2 $casc_x0 $cy $pair_x1 [expr {$sign * [lindex $cs_bar 1]}]
}
for {set c -1} {$c < $pair_units} {incr c} {
    set gx [expr {$pair_x0 + ($c + 1) * $pair_pitch + $pair_cell + 0.15}]
    rect m2 $gx -[lindex $cs_bar 1] [expr {$gx + 0.3}] [lindex $cs_bar 1]
}

# substrate ring
set ring_x2 [expr {$pair_x1 + 1.62}]
tap 0 -4.22 0.62 4.22
tap [expr {$ring_x2 - 0.62}] -4.22 $ring_x2 4.22
tap 0 3.6 $ring_x2 4.22
tap 0 -4.22 $ring_x2 -3.6

# tracks
foreach net {DP GP DN GN} {
    lassign [dict get $track $net] ya yb
    rect m4 $pair_x0 $ya $pair_x1 $yb
}

# ==============================================================================
# Varactors, coupling capacitors and their bias
# ==============================================================================
# The coupling cmim's bottom plate (VG) runs on as a Metal5 sheet over its
# varactor, whose gates come up to it. VTUNE and VBV cross the axis on Metal3
# beside the pair.
set cv_y       9.5
set var_x      26.5
set var_cell   [lindex [size_of [mos_cell sg13_lv_nmos 2 $var_l $var_fingers 1]] 0]
set var_pitch  [expr {$var_cell + 0.6}]
set var_rows   {}
for {set row 0} {$row < $var_units / 2} {incr row} { lappend var_rows [expr {10.0 + 3.6 * $row}] }
set var_top    [expr {[lindex $var_rows end] + 3.5}]
set vtune_x    [expr {$var_x + $var_pitch + $var_cell + 0.73}]
set vbv_x      [expr {$vtune_x + 1.75}]

foreach sign {1 -1} {
    # coupling capacitor, top plate to the gate track through TopMetal1
    set cap [cell cap_cmim w $cv_side l $cv_side]
    set cv_size [lindex [size_of $cap] 1]
    place $cap 0 [expr {$sign > 0 ? $cv_y : -$cv_y - $cv_size}]
    set gy [mid [dict get $track G[expr {$sign > 0 ? "P" : "N"}]]]
    foreach x {4 7 10} { stack $x $gy 4 6 }
    rect m6 2.6 [expr {$gy - $sign * 0.95}] 11.4 [expr {$sign * ($cv_y + 1.4)}]

    # varactor units, VTUNE on every strip, gates up to the VG sheet
    foreach near $var_rows {
        for {set col 0} {$col < 2} {incr col} {
            set x [expr {$var_x + $col * $var_pitch}]
            set unit [mos_side sg13_lv_nmos 2 $var_l $var_fingers $sign $x $near]
            set y1 [expr {$sign * ($near + 0.4)}]
            set y2 [expr {$sign * ($near + 1.0)}]
            set all {}
            for {set i 0} {$i <= $var_fingers} {incr i} { lappend all $i }
            strap $unit $all $y1 $y2
            foreach offset [list 1.0 [expr {$var_cell / 2.0}] [expr {$var_cell - 1.0}]] {
                set gx [expr {$x + $offset}]
                set gy [gate_pad $unit $gx $sign 3]
                stack $gx $gy 2 5
            }
        }
        rect m2 $var_x $y1 [expr {$vtune_x + 0.15}] $y2
        stack $vtune_x [expr {($y1 + $y2) / 2.0}] 2 3
    }
    rect m5 $cv_size [expr {$sign * $cv_y}] [expr {$vbv_x + 0.6}] [expr {$sign * $var_top}]

    # bias resistor from the VG sheet to VBV
    set res [cell rppd w 1 l 7.5 bar 0 guard 0 vias 0]
    set res_y1 [expr {$sign > 0 ? 10.0 : -10.0 - [lindex [size_of $res] 1]}]
    lassign [place $res [expr {$vbv_x - 0.5}] $res_y1] dx dy width height
    set far [expr {$sign > 0 ? $res_y1 + $height - 0.2 : $res_y1 + 0.2}]
    set near [expr {$sign > 0 ? $res_y1 + 0.2 : $res_y1 + $height - 0.2}]
    stack $vbv_x $far 1 5
    stack $vbv_x $near 1 3
}
wire m3 0.6 $vtune_x [expr {[lindex $var_rows end] + 1.0}] $vtune_x -[expr {[lindex $var_rows end] + 1.0}]
wire m3 0.6 $vbv_x 10.2 $vbv_x -10.2

# ==============================================================================
# Switched-capacitor bank
# ==============================================================================
# Each bit is one row of 18-finger switch units on the axis, SA strips up and
# SB strips down, with its pull-downs mirrored beside it. Its cmim units sit
# over the drain track, their bottom plates on SA (SB), their top plates
# joined to DP (DN) through TopMetal1. The bias resistor is folded above the
# capacitors, and SBIAS crosses the axis in the gap before the pull-downs.
set bank_x     [list [expr {$vbv_x + 2.5}] [expr {$vbv_x + 47.0}] [expr {$vbv_x + 70.5}]]
set sw_pitch   10.08
set sw_bar     {0.3 0.85}       ;# SA bar, SB mirrored, kept apart because SA-SB loads an off bit
set gate_line  {-0.6 0.0 0.6}      ;# G0, G1, G2 along the axis on Metal4
set cap_y      9.5
set ring_y     {3.6 4.22}
set bank_end   [expr {[lindex $bank_x end] + $sw_pitch + 2.5}]

foreach bit {2 1 0} xb $bank_x {
    set units [lindex $bank_units $bit]
    set gline [lindex $gate_line $bit]
    set row_end [expr {$xb + $units * $sw_pitch}]
    set cap_cell [lindex [size_of [cell cap_cmim w $bank_cap l $bank_cap]] 0]
    set cap_end [expr {$xb + $units * $cap_cell}]
    set res_y [expr {$cap_y + $cap_cell + 0.6}]

    # switch units
    for {set u 0} {$u < $units} {incr u} {
        set x [expr {$xb + $u * $sw_pitch}]
        set name [mos_cell sg13_lv_nmos 2 0.13 18 1 1]
        set height [lindex [size_of $name] 1]
        set unit [mos sg13_lv_nmos 2 0.13 18 1 $x [expr {-$height / 2.0}] 1]
        strap $unit {0 2 4 6 8 10 12 14 16 18} [lindex $sw_bar 0] [lindex $sw_bar 1]
        strap $unit {1 3 5 7 9 11 13 15 17} -[lindex $sw_bar 1] -[lindex $sw_bar 0]
        set gx [expr {$x + 4.74}]
        set top_y [gate_pad $unit $gx 1 3]
        set gy [dict get $unit gy]
        dict set unit gy [expr {-$gy}]
        set bottom_y [gate_pad $unit $gx -1 3]
        wire m3 0.3 $gx $top_y $gx $bottom_y
        stack $gx $gline 3 4
    }
    rect m2 $xb [lindex $sw_bar 0] [expr {$row_end + 0.6}] [lindex $sw_bar 1]
    rect m2 $xb -[lindex $sw_bar 1] [expr {$row_end + 0.6}] -[lindex $sw_bar 0]

    foreach sign {1 -1} {
        # pull-down beside the row, drain on the switch node, source to the tap
        set px [expr {$row_end + 0.6}]
        set fingers [lindex $pull_fingers $bit]
        set pd [mos_side sg13_lv_nmos 2 0.13 $fingers $sign $px 0.5]
        set pw [dict get $pd width]
        set odd {}
        set even {}
        for {set i 0} {$i <= $fingers} {incr i} {
            if {$i % 2} { lappend odd $i } else { lappend even $i }
        }
        strap $pd $odd [expr {$sign * 0.75}] [expr {$sign * 1.35}]
        strap $pd $even [expr {$sign * 1.85}] [expr {$sign * 2.45}]
        rect m2 $px [expr {$sign * [lindex $sw_bar 0]}] [expr {$px + $pw}] [expr {$sign * 1.35}]
        set vx [expr {$px + $pw + 0.5}]
        rect m2 [expr {[lindex [dict get $pd strips] 0] - 0.15}] [expr {$sign * 1.85}] [expr {$vx + 0.15}] [expr {$sign * 2.45}]
        rect m2 [expr {$vx - 0.15}] [expr {$sign * 1.85}] [expr {$vx + 0.15}] [expr {$sign * [mid $ring_y]}]
        stack $vx [expr {$sign * [mid $ring_y]}] 1 2
        set gx [expr {[dict get $pd gx1] / 2.0 + [dict get $pd gx2] / 2.0}]
        set gy [gate_pad $pd $gx $sign 3]
        wire m3 0.3 $gx $gy $gx $gline
        stack $gx $gline 3 4

        # capacitor units, bottom plates on the switch node
        set cap [cell cap_cmim w $bank_cap l $bank_cap]
        set cap_size [lindex [size_of $cap] 0]
        for {set u 0} {$u < $units} {incr u} {
            place $cap [expr {$xb + $u * $cap_size}] [expr {$sign > 0 ? $cap_y : -$cap_y - $cap_size}]
        }
        rect m6 [expr {$xb + 0.8}] [expr {$sign * ($cap_y + 0.8)}] \
                [expr {$cap_end - 0.8}] [expr {$sign * ($cap_y + $cap_size - 0.8)}]
        rect m5 $xb [expr {$sign * 8.6}] $cap_end [expr {$sign * $cap_y}]
        for {set u 0} {$u < $units && $u < 3} {incr u} {
            foreach offset {2.0 7.0} {
                set rx [expr {$xb + $u * $sw_pitch + $offset}]
                if {$rx > $cap_end - 0.5} { continue }
                stack $rx [expr {$sign * [mid $sw_bar]}] 2 3
                wire m3 0.3 $rx [expr {$sign * [mid $sw_bar]}] $rx [expr {$sign * 8.9}]
                stack $rx [expr {$sign * 8.9}] 3 5
            }
        }

        # top plates to the drain track
        set ty [mid [dict get $track D[expr {$sign > 0 ? "P" : "N"}]]]
        rect m6 [expr {$xb + 0.8}] [expr {$ty - $sign * 0.95}] [expr {$cap_end - 0.8}] [expr {$sign * ($cap_y + 1.4)}]
        for {set x [expr {$xb + 1.8}]} {$x < $cap_end - 1.7} {set x [expr {$x + 2.5}]} {
            stack $x $ty 4 6
        }

        # folded bias resistor, SA end to the plates, SBIAS end down to the axis
        set seg_pitch 1.5
        set rx [expr {$row_end - 3 * $seg_pitch - 0.6}]
        lassign [folded rppd $rx $res_y $sign $res_segments $seg_pitch] sa_x sb_x end_y
        stack $sa_x $end_y 1 5
        rect m5 [expr {min($cap_end - 0.6, $sa_x - 0.3)}] [expr {$sign * ($cap_y + $cap_size - 1.0)}] \
                [expr {$sa_x + 0.3}] [expr {$end_y + $sign * 0.3}]
        stack $sb_x $end_y 1 3
        set sbias_x($bit) $sb_x
        set sbias_y($bit,$sign) $end_y
    }
    wire m3 0.3 $sbias_x($bit) $sbias_y($bit,1) $sbias_x($bit) $sbias_y($bit,-1)
}

# drain tracks and substrate strips run on through the bank
foreach net {DP DN} {
    lassign [dict get $track $net] ya yb
    rect m4 $pair_x1 $ya $bank_end $yb
}
tap $ring_x2 [lindex $ring_y 0] $bank_end [lindex $ring_y 1]
tap $ring_x2 -[lindex $ring_y 0] $bank_end -[lindex $ring_y 1]

# ==============================================================================
# Tail: cascode and mirror
# ==============================================================================
# The cascode rows continue the pair's CS bars. Each mirror row holds one
# unit a slot, as listed in tail_order, between two dummies, and its sources,
# TX drains and TD drains reach Metal2 bars that cross the whole row. Every
# gate goes up to the NF track over its row; the reference device is tied as
# a diode in Metal1 instead.
set tail_pitch  2.34
set tail_x0     -22.5
set tail_count  [expr {[llength $tail_order] + 2}]
set tail_x1     [expr {$tail_x0 - $tail_count * $tail_pitch}]
set tail_tap    [expr {$tail_x1 - 1.3}]
set mirror_near 2.2
set mirror_bar  [dict create TX {2.6 3.2} TD0 {3.7 4.3} TD1 {4.8 5.4} TD2 {5.9 6.5} VSS {7.0 7.6}]
set mirror_ring {11.4 12.02}
set tail_track  [dict create NC {5.0 5.6} NF {8.5 9.1}]
set drain_net   [dict create T TX 0 TD0 1 TD1 2 TD2]
set tx_jog      -22.6
set nc_join     -1.0
set nf_join     [expr {$tail_tap - 0.6}]
set ring_x0     [expr {$casc_x0 - 0.6}]
set cf_x1       $ring_x0
set nf_x        [expr {$casc_x0 + 0.5}]

proc to_track {x y net sign} {
    global tail_track
    set ty [expr {$sign * [mid [dict get $tail_track $net]]}]
    wire m3 0.3 $x $y $x $ty
    stack $x $ty 3 4
}

proc bar_y {net sign} {
    global mirror_bar
    lassign [dict get $mirror_bar $net] ya yb
    return [list [expr {$sign * $ya}] [expr {$sign * $yb}]]
}

foreach sign {1 -1} {
    # cascode
    for {set j 0} {$j < $casc_units / 2} {incr j} {
        set x [expr {-1.6 - ($j + 1) * $casc_pitch + 0.6}]
        set unit [mos_side sg13_lv_nmos 2 0.13 8 $sign $x $pair_near]
        strap $unit {1 3 5 7} [expr {$sign * [lindex $cs_bar 0]}] [expr {$sign * [lindex $cs_bar 1]}]
        strap $unit {0 2 4 6 8} [expr {$sign * [lindex $far_bar 0]}] [expr {$sign * [lindex $far_bar 1]}]
        foreach offset {1.0 3.4} {
            set gx [expr {$x + $offset}]
            to_track $gx [gate_pad $unit $gx $sign 3] NC $sign
        }
    }

    # mirror
    set order [expr {$sign > 0 ? $tail_order : $tail_order2}]
    set ring_edge [expr {$sign * [mid $mirror_ring]}]
    foreach net {TX TD0 TD1 TD2 VSS} { set drains($net,$sign) {} }
    for {set i 0} {$i < $tail_count} {incr i} {
        set x [expr {$tail_x0 - ($i + 1) * $tail_pitch}]
        set unit [mos_side sg13_lv_nmos $mirror_w $mirror_l 1 $sign $x $mirror_near]
        lassign [dict get $unit strips] drain source
        set kind D
        if {$i > 0 && $i < $tail_count - 1} { set kind [lindex $order [expr {$i - 1}]] }

        # dummies: Metal1 over the whole unit, up to the substrate strip
        if {$kind eq "D"} {
            set y0 [dict get $unit y]
            set y1 [expr {$y0 + [dict get $unit height]}]
            rect m1 $x [expr {$sign > 0 ? $y0 : $y1}] [expr {$x + [dict get $unit width]}] $ring_edge
            continue
        }

        strap $unit {1} {*}[bar_y VSS $sign]
        lappend drains(VSS,$sign) $source
        if {$kind eq "R"} {
            set gy [dict get $unit gy]
            rect m1 [expr {$drain - 0.13}] [dict get $unit y2] [expr {$drain + 0.13}] [expr {$gy + 0.08}]
            rect m1 [expr {$drain - 0.13}] [expr {$gy - 0.08}] [dict get $unit gx2] [expr {$gy + 0.08}]
            set iref_x $drain
            set iref_y [expr {$sign * 9.6}]
            stack $iref_x $iref_y 1 3
            continue
        }
        set net [dict get $drain_net $kind]
        strap $unit {0} {*}[bar_y $net $sign]
        lappend drains($net,$sign) $drain
        set gx [expr {([dict get $unit gx1] + [dict get $unit gx2]) / 2.0}]
        to_track $gx [gate_pad $unit $gx $sign 3] NF $sign
    }

    # sources to the left strip, TX on to the cascode's far bar
    lassign [bar_y VSS $sign] ya yb
    rect m2 [expr {$tail_tap + 0.15}] $ya [expr {[tcl::mathfunc::max {*}$drains(VSS,$sign)] + 0.15}] $yb
    stack [expr {$tail_tap + 0.31}] [expr {$sign * [mid [dict get $mirror_bar VSS]]}] 1 2
    lassign [bar_y TX $sign] ya yb
    rect m2 [expr {[tcl::mathfunc::min {*}$drains(TX,$sign)] - 0.15}] $ya [expr {$tx_jog + 0.3}] $yb
    rect m2 [expr {$tx_jog - 0.3}] [expr {$sign * [lindex $far_bar 0]}] [expr {$tx_jog + 0.3}] $yb
    rect m2 [expr {$tx_jog - 0.3}] [expr {$sign * [lindex $far_bar 0]}] \
            -1.6 [expr {$sign * [lindex $far_bar 1]}]

    # substrate strip beyond the gates, down to the cascode's strip at its right end
    tap $tail_tap [expr {$sign * [lindex $mirror_ring 0]}] $ring_x0 [expr {$sign * [lindex $mirror_ring 1]}]
    tap [expr {$ring_x0 - 0.62}] [expr {$sign * [lindex $ring_y 0]}] $ring_x0 [expr {$sign * [lindex $mirror_ring 1]}]

    # gate tracks
    lassign [dict get $tail_track NF] ya yb
    rect m4 [expr {$nf_join - 0.3}] [expr {$sign * $ya}] [expr {$nf_x + 0.15}] [expr {$sign * $yb}]
    lassign [dict get $tail_track NC] ya yb
    rect m4 $casc_x0 [expr {$sign * $ya}] -0.7 [expr {$sign * $yb}]
}

# TX of the two cascode rows joined over the axis in Metal3
for {set j 1} {$j < $casc_units / 2} {incr j} {
    set x [expr {-1.6 - $j * $casc_pitch + 0.3}]
    stack $x [mid $far_bar] 2 3
    stack $x -[mid $far_bar] 2 3
    wire m3 0.3 $x [mid $far_bar] $x -[mid $far_bar]
}
foreach {net x} [list NC $nc_join NF $nf_join] {
    set y [mid [dict get $tail_track $net]]
    stack $x $y 3 4
    stack $x -$y 3 4
    wire m3 0.3 $x $y $x -$y
}

# substrate strips along the cascode and down the left end of the mirror
tap [expr {$ring_x0 - 0.62}] [lindex $ring_y 0] 0 [lindex $ring_y 1]
tap [expr {$ring_x0 - 0.62}] -[lindex $ring_y 0] 0 -[lindex $ring_y 1]
tap $tail_tap -[lindex $mirror_ring 1] [expr {$tail_tap + 0.62}] [lindex $mirror_ring 1]

# ==============================================================================
# Drain switches
# ==============================================================================
# W2, W0 and W1 sit on the axis under the middle of the mirror rows, TX strips
# up and TD strips down, each gate on its G line. Each switch has a TD riser
# and a TX riser in Metal3 that join its bars to those of both mirror rows.
set sw_cells {}
foreach bit {2 0 1} {
    set name [mos_cell sg13_lv_nmos 2 0.13 [lindex $switch_fingers $bit] 1 1]
    lassign [size_of $name] width height
    dict set sw_cells $bit [list $width $height]
}
set sw_gap 1.2
set row_mid [expr {$tail_x0 - ($tail_count + 1) / 2.0 * $tail_pitch \
                       + [lindex [size_of [mos_cell sg13_lv_nmos $mirror_w $mirror_l 1 1]] 0] / 2.0}]
lassign [dict get $sw_cells 0] w0_width
lassign [dict get $sw_cells 2] w2_width
set x [expr {$row_mid - $w0_width / 2.0 - $sw_gap - $w2_width}]
set sw_x0 $x
foreach bit {2 0 1} {
    lassign [dict get $sw_cells $bit] width height
    set fingers [lindex $switch_fingers $bit]
    set unit [mos sg13_lv_nmos 2 0.13 $fingers 1 $x [expr {-$height / 2.0}] 1]
    set even {}
    set odd {}
    for {set i 0} {$i <= $fingers} {incr i} {
        if {$i % 2} { lappend odd $i } else { lappend even $i }
    }
    strap $unit $even [lindex $sw_bar 0] [lindex $sw_bar 1]
    strap $unit $odd -[lindex $sw_bar 1] -[lindex $sw_bar 0]

    set gx [expr {$x + $width / 2.0}]
    set top_y [gate_pad $unit $gx 1 3]
    dict set unit gy [expr {-[dict get $unit gy]}]
    set bottom_y [gate_pad $unit $gx -1 3]
    wire m3 0.3 $gx $top_y $gx $bottom_y
    stack $gx [lindex $gate_line $bit] 3 4

    # risers to both mirror rows
    set td_x [expr {$gx - 0.75}]
    set tx_x [expr {$gx + 0.75}]
    foreach {net rx bar} [list TD$bit $td_x -[mid $sw_bar] TX $tx_x [mid $sw_bar]] {
        stack $rx $bar 2 3
        foreach sign {1 -1} {
            set ry [expr {$sign * [mid [dict get $mirror_bar $net]]}]
            stack $rx $ry 2 3
            if {$net ne "TX"} {
                set xs [concat $drains($net,$sign) $rx]
                lassign [bar_y $net $sign] ya yb
                rect m2 [expr {[tcl::mathfunc::min {*}$xs] - 0.15}] $ya [expr {[tcl::mathfunc::max {*}$xs] + 0.15}] $yb
            }
        }
        wire m3 0.3 $rx [mid [dict get $mirror_bar $net]] $rx -[mid [dict get $mirror_bar $net]]
    }
    set x [expr {$x + $width + $sw_gap}]
}
rect m2 $sw_x0 [lindex $sw_bar 0] [expr {$x - $sw_gap}] [lindex $sw_bar 1]

# ==============================================================================
# Mirror gate filter
# ==============================================================================
# RF is folded above the P mirror row, from the reference drain to the NF
# track. CF's eight units lie in two rows over the tail and the drivers, their
# Metal5 bottom plates on VSS, so that they shield the devices below. Their
# top plates are joined across the axis and come down to the NF tracks beside
# the cascode. CE lies beyond CF's left end at the top of the P side, its
# Metal5 bottom plate on ENK and kept apart from CF's. Its top plate drops to
# the P-side NF track, which runs on over the drivers, and is joined to CF's
# top plates in TopMetal1. The riser sits 4 um in from the core's left edge
# to leave room for the step capacitors' tabs below it.
set rf_pitch 1.5
lassign [folded rhigh [expr {$iref_x - 0.25}] [expr {[lindex $mirror_ring 1] + 0.6}] 1 \
             $filter_res $rf_pitch] rf_iref rf_nf rf_y
stack $rf_iref $rf_y 1 3
wire m3 0.3 $iref_x $iref_y $iref_x $rf_y
stack $rf_nf $rf_y 1 3
to_track $rf_nf $rf_y NF 1

set cf_y    0.3
set cf_cell [cell cap_cmim w $filter_cap l $filter_cap]
set cf_size [lindex [size_of $cf_cell] 0]
set cf_x0   [expr {$cf_x1 - 4 * $cf_size}]

foreach sign {1 -1} {
    for {set col 0} {$col < 4} {incr col} {
        place $cf_cell [expr {$cf_x0 + $col * $cf_size}] [expr {$sign > 0 ? $cf_y : -$cf_y - $cf_size}]
    }
    rect m6 [expr {$cf_x0 + 0.8}] [expr {$sign * ($cf_y + 0.8)}] \
            [expr {$cf_x1 - 0.8}] [expr {$sign * ($cf_y + $cf_size - 0.8)}]

    # top plates to the NF track
    set ny [expr {$sign * [mid [dict get $tail_track NF]]}]
    stack $nf_x $ny 4 6
    rect m6 [expr {$cf_x1 - 1.0}] [expr {$ny - 0.95}] [expr {$nf_x + 0.95}] [expr {$ny + 0.95}]

    # bottom plates down to the substrate strips, clear of RF's risers
    set sy [expr {$sign * [mid $mirror_ring]}]
    for {set i 3} {$i < $tail_count} {incr i 6} {
        set vx [expr {$tail_x0 - $i * $tail_pitch - 0.31}]
        if {abs($vx - $rf_iref) < 1.0 || abs($vx - $rf_nf) < 1.0} { continue }
        stack $vx $sy 1 5
    }
    stack [expr {$tail_tap + 0.31}] [expr {$sign * 4.5}] 1 5
}
for {set col 0} {$col < 4} {incr col} {
    set cx [expr {$cf_x0 + ($col + 0.5) * $cf_size}]
    rect m6 [expr {$cx - 2.5}] [expr {-$cf_y - 1.8}] [expr {$cx + 2.5}] [expr {$cf_y + 1.8}]
}

# charge return capacitor
set ce_cell [cell cap_cmim w $return_cap l $return_cap]
set ce_size [lindex [size_of $ce_cell] 0]
set ce_x0   [expr {$cf_x0 - 1.0 - $ce_size}]
set ce_y0   [expr {$cf_y + $cf_size - $ce_size}]
set ce_mid  [expr {$ce_y0 + $ce_size / 2.0}]
place $ce_cell $ce_x0 $ce_y0

# riser to the P-side NF track
set riser_x [expr {$ce_x0 + 4.0}]
set ny [mid [dict get $tail_track NF]]
lassign [dict get $tail_track NF] ya yb
rect m4 [expr {$riser_x - 0.15}] $ya $nf_join $yb
stack $riser_x $ny 4 6
rect m6 [expr {$riser_x - 0.95}] [expr {$ny - 0.95}] [expr {$riser_x + 0.95}] [expr {$ce_y0 + 1.8}]

# top plate to CF's
rect m6 [expr {$ce_x0 + $ce_size - 1.8}] [expr {$ce_mid - 0.95}] [expr {$cf_x0 + 1.8}] [expr {$ce_mid + 0.95}]

# ENK tab on the bottom plate at the core's left edge
rect m5 $ce_x0 [expr {$ce_mid - 1.0}] [expr {$ce_x0 + 1.0}] [expr {$ce_mid + 1.0}]

# ==============================================================================
# Switch drivers
# ==============================================================================
# One row left of the tail, the PMOS in a well under the VDD strip and the
# NMOS under a VSS strip. Terminals on other nets drop by Metal3 to a channel
# of Metal4 tracks under the row; the G tracks run on along the axis to the
# drain switches and the bank.
set drive_x1 [expr {$tail_tap - 3.5}]
set drive_y  5.5
set rail_y   {9.0 9.62}
set channel  [dict create G0 -0.6 G1 0.0 G2 0.6 N0 1.4 N1 2.2 N2 3.0]
set drivers {
    {sg13_lv_pmos 2 8 VDD G2 N2}   {sg13_lv_pmos 2 4 VDD G1 N1}   {sg13_lv_pmos 2 2 VDD G0 N0}
    {gap}
    {sg13_lv_nmos 2 4 VSS G2 N2}   {sg13_lv_nmos 2 2 VSS G1 N1}   {sg13_lv_nmos 2 1 G0 VSS N0}
}

proc terminal {x y net} {
    global channel rail_y
    stack $x $y 2 3
    if {$net eq "VDD" || $net eq "VSS"} {
        wire m3 0.3 $x $y $x [mid $rail_y]
        stack $x [mid $rail_y] 1 3
    } else {
        wire m3 0.3 $x $y $x [dict get $channel $net]
        stack $x [dict get $channel $net] 3 4
    }
}

set width 2.5
foreach device $drivers {
    if {$device ne "gap"} {
        lassign $device type w nf
        set width [expr {$width + [lindex [size_of [mos_cell $type $w 0.13 $nf 1]] 0] + 0.9}]
    }
}
set x [expr {$drive_x1 - $width}]
set drive_x0 $x
foreach device $drivers {
    if {$device eq "gap"} {
        set pmos_x1 $x
        set x [expr {$x + 2.5}]
        set nmos_x0 $x
        continue
    }
    lassign $device type w nf even_net odd_net gate_net
    set unit [mos $type $w 0.13 $nf 1 $x $drive_y]
    set strips [dict get $unit strips]
    set y1 [dict get $unit y1]
    set y2 [dict get $unit y2]
    set h [expr {min(0.6, ($y2 - $y1 - 0.25) / 2.0)}]
    set even {}
    set odd {}
    for {set i 0} {$i <= $nf} {incr i} {
        if {$i % 2} { lappend odd $i } else { lappend even $i }
    }
    strap $unit $even $y1 [expr {$y1 + $h}]
    strap $unit $odd [expr {$y2 - $h}] $y2
    terminal [lindex $strips 0] [expr {$y1 + $h / 2.0}] $even_net
    terminal [lindex $strips 1] [expr {$y2 - $h / 2.0}] $odd_net

    set right [expr {$x + [dict get $unit width]}]
    set gx [expr {([dict get $unit gx1] + [dict get $unit gx2]) / 2.0}]
    set gy [gate_pad $unit $gx 1 2]
    set jog [expr {$right + 0.45}]
    rect m2 [expr {$gx - 0.15}] [expr {$gy - 0.15}] [expr {$jog + 0.15}] [expr {$gy + 0.15}]
    terminal $jog $gy $gate_net
    set x [expr {$right + 0.9}]
}
set drive_x1 $x

# wells, strips and channel
rect nwell [expr {$drive_x0 - 0.4}] [expr {$drive_y - 0.4}] [expr {$pmos_x1 - 0.4}] [expr {[lindex $rail_y 1] + 0.5}]
ntap $drive_x0 [lindex $rail_y 0] [expr {$pmos_x1 - 0.8}] [lindex $rail_y 1]
tap $nmos_x0 [lindex $rail_y 0] $drive_x1 [lindex $rail_y 1]

# the VSS strip joins the tail's strips in metal, not only through the substrate
set vx [expr {$tail_tap + 0.31}]
stack [expr {$drive_x1 - 0.5}] [mid $rail_y] 1 2
rect m2 [expr {$drive_x1 - 0.65}] [expr {[mid $rail_y] - 0.15}] [expr {$vx + 0.15}] [expr {[mid $rail_y] + 0.15}]
rect m2 [expr {$vx - 0.15}] [mid $ring_y] [expr {$vx + 0.15}] [mid $rail_y]
stack $vx [mid $ring_y] 1 2
dict for {net y} $channel {
    set end [expr {[string match G? $net] ? $bank_end : $drive_x1}]
    wire m4 0.3 [expr {$drive_x0 - 0.5}] $y [expr {$end + 0.15}] $y
}

# ==============================================================================
# Step capacitors
# ==============================================================================
# CS2, CS1 and CS0 hang below the axis under CE, each centred on the riser,
# whose TopMetal1 runs on down over their top plates. Each Metal5 bottom plate
# is an island with a tab out to the right and up to its own N track, which
# runs on from the drivers' channel under CF. The tabs nest, the upper
# capacitor's innermost, so that no tab crosses another.
set cs_top  -1.0
set cs_tab  {13.0 11.0 9.0}   ;# tab x from the core's left edge, CS0 to CS2
set cs_gap  1.0

set y $cs_top
foreach bit {2 1 0} {
    set side [lindex $step_caps $bit]
    set cap [cell cap_cmim w $side l $side]
    set size [lindex [size_of $cap] 0]
    set y0 [expr {$y - $size}]
    set cy [expr {$y - $size / 2.0}]
    place $cap [expr {$riser_x - $size / 2.0}] $y0

    # tab to the track
    set tx [expr {$ce_x0 + [lindex $cs_tab $bit]}]
    set ty [dict get $channel N$bit]
    rect m5 [expr {$riser_x + $size / 2.0 - 0.5}] [expr {$cy - 0.5}] [expr {$tx + 0.5}] [expr {$cy + 0.5}]
    rect m5 [expr {$tx - 0.5}] [expr {$cy - 0.5}] [expr {$tx + 0.5}] [expr {$ty + 0.5}]
    stack $tx $ty 4 5
    wire m4 0.3 [expr {$tx - 0.15}] $ty $drive_x0 $ty

    set y [expr {$y0 - $cs_gap}]
}

# top plates up the riser from CS0
rect m6 [expr {$riser_x - 0.95}] [expr {$cy - 0.95}] [expr {$riser_x + 0.95}] [mid [dict get $tail_track NF]]

# ==============================================================================
# Ports
# ==============================================================================
# in the schematic's order
set pins {}
lappend pins [list VDD m1 [expr {$drive_x0 + 0.3}] [expr {[lindex $rail_y 0] + 0.15}] \
                          [expr {$drive_x0 + 1.0}] [expr {[lindex $rail_y 1] - 0.15}]]
lappend pins [list VSS m1 0.12 -1.0 0.5 1.0]
foreach net {DP DN GP GN} {
    lassign [dict get $track $net] ya yb
    lappend pins [list $net m4 [expr {$pair_x0 + 1.0}] $ya [expr {$pair_x0 + 2.0}] $yb]
}
lappend pins [list CS m2 [expr {$pair_x1 - 0.5}] [lindex $cs_bar 0] [expr {$pair_x1 - 0.2}] [lindex $cs_bar 1]]
lappend pins [list VTUNE m3 [expr {$vtune_x - 0.3}] -0.3 [expr {$vtune_x + 0.3}] 0.3]
lappend pins [list IREF m3 [expr {$iref_x - 0.15}] [expr {$iref_y + 0.5}] [expr {$iref_x + 0.15}] [expr {$iref_y + 1.0}]]
lappend pins [list VBV m3 [expr {$vbv_x - 0.3}] -0.3 [expr {$vbv_x + 0.3}] 0.3]
lappend pins [list NC m3 [expr {$nc_join - 0.15}] -4.5 [expr {$nc_join + 0.15}] -4.0]
foreach net {N0 N1 N2} {
    set y [dict get $channel $net]
    lappend pins [list $net m4 [expr {$drive_x0 - 0.5}] [expr {$y - 0.15}] $drive_x0 [expr {$y + 0.15}]]
}
foreach bit {0 1 2} {
    lappend pins [list SBIAS$bit m3 [expr {$sbias_x($bit) - 0.15}] -2.0 [expr {$sbias_x($bit) + 0.15}] -1.5]
}
lappend pins [list ENK m5 $ce_x0 [expr {$ce_mid - 1.0}] [expr {$ce_x0 + 1.0}] [expr {$ce_mid + 1.0}]]
set index 1
foreach item $pins {
    pin {*}$item $index
    incr index
}

# ==============================================================================
# Output
# ==============================================================================
select top cell
gds write vco_core_magic.gds
quit -noprompt
