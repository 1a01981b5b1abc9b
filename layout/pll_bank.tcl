units microns
cellname create pll_bank
load pll_bank
drc off

# SIZES
set finger 2.8           ;# switch finger width
set pitch 0.51           ;# generator finger pitch at l = 0.13
set cover 34             ;# contacts on the middle of each strip only, to cut the a to b coupling on Metal1
set contact_half [expr {$cover / 100.0 * ($finger / 2.0 - 0.07)}]
set strip_mid -0.095     ;# centre of the generator's diffusion below its origin
set row_pitch 4.2        ;# 3.55 um of gate poly per row and the gate pad
set track_pitch 1.4      ;# rppd segments one above the other
set spine_in 8.8         ;# a and b spines (Metal3 and Metal4)
set spine_out 10.0
set tap_in 12.0          ;# substrate tie columns under the plates, 2 um clear of the spines
set tap_out 12.6
set slice_gap 0.6
set plate_gap 0.6         ;# Metal5 only between the via4 row and the plate

# bit: plate side, switch rows {fingers swapped}, rppd segments and their length
# Plate sides give binary steps on the extracted bank, where the small bits lose most to switch and wiring. The
# switches are 0.7 of their first width, which keeps the off capacitance low enough for the bank ratio. The rppd
# chains give 21 kohm at bit 0 and 1/weight above.
set bits {
    4 15.48 {{20 0} {20 1} {20 0} {20 1}} 1 2.5
    3 10.93 {{20 0} {20 1}}               1 5.0
    2 7.77  {{10 0} {10 1}}               3 3.335
    1 5.61  {{5 0} {5 0}}                 5 4.0
    0 4.04  {{5 0}}                       7 5.715
}

# bit: inverter column, NMOS and PMOS finger width and count, clamp fingers
set inverters {
    3 -6.8 2   2 2 4 2
    1 -3.4 1   1 2 1 1
    0  0.0 0.5 1 1 1 1
    2  3.4 2   1 2 2 1
    4  6.8 2   2 2 4 4
}
set clamp_finger 2.0
set bleed_width 0.15
set bleed_length 2.0

# HELPERS
proc g {value} { return [expr {round($value * 200.0) / 200.0}] }

proc rect {layer x1 y1 x2 y2} {
    box values [g $x1] [g $y1] [g $x2] [g $y2]
    paint $layer
}

proc place {cell x y {orient 0}} {
    box values 0 0 0 0
    getcell $cell $orient child 0 0 parent [g $x] [g $y]
}

# One generated cell for each set of parameters
proc device {kind args} {
    global made
    set key "$kind $args"
    if {![info exists made($key)]} {
        set made($key) [magic::gencell_makecell sg13g2::$kind {*}$args]
        load pll_bank
    }
    return $made($key)
}

# Square via stack at x y from metal lo to metal hi, with pads of the given half width
proc stack {lo hi x y {half 0.2}} {
    set vias {- via1 via2 via3 via4}
    for {set level $lo} {$level < $hi} {incr level} {
        if {$level > $lo} {
            rect m$level [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
        }
        rect [lindex $vias $level] [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    }
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    select area label
    port make
    select clear
}

proc strips {fingers} {
    global pitch
    set xs {}
    for {set k 0} {$k <= $fingers} {incr k} {
        lappend xs [expr {-$fingers * $pitch / 2.0 + $k * $pitch}]
    }
    return $xs
}

# CONTROL STRIP
# NMOS on the vss tap rail with its gate contact on top, PMOS under the vdd tap rail with its gate contact
# below. The band input comes up beside the NMOS and joins the two gates between the rows. Above the n-well
# the clamps hang from the vdd tap rail by their gates, then come a second vss tap rail, the bleeds and a
# vdd line for the bleeds' gates.
set n_bottom 1.6
set p_bottom 5.2
set mid 4.45
set ntap_y 8.2
set c_bottom 9.35
set c_up [expr {$c_bottom + 0.5}]
set c_off [expr {$c_bottom + 1.5}]
set ptap_low [expr {$c_bottom + $clamp_finger + 0.5}]
set bleed_y [expr {$ptap_low + 1.55}]
set gate_line [expr {$bleed_y + 0.535}]

foreach {bit x wn nfn wp nfp nfc} $inverters {
    # Below 1 um the generator's gate via lands too close to the drain and source strips, so the gate pad
    # is carried up on Metal1 first.
    set gate_via [expr {$wn < 1 ? 0 : 100}]
    set nmos [device sg13_lv_nmos w $wn l 0.13 nf $nfn conn_gates 1 topc 1 botc 0 viagate $gate_via]
    set pmos [device sg13_lv_pmos w $wp l 0.13 nf $nfp conn_gates 1 topc 0 botc 1]
    place $nmos $x [expr {$n_bottom + $wn / 2.0 + 0.095}]
    place $pmos $x [expr {$p_bottom + $wp / 2.0 - 0.095}]
    set n_top [expr {$n_bottom + $wn}]
    set p_top [expr {$p_bottom + $wp}]
    set p_mid [expr {$p_bottom + $wp / 2.0}]

    # gates
    set delta [expr {$nfn == 1 ? 0.8 : 1.1}]
    set band_x [expr {$x + $delta}]
    set bridge_low [expr {$n_top + 0.32}]
    if {$wn < 1} {
        rect m1 [expr {$x - 0.215}] [expr {$n_top + 0.2}] [expr {$x + 0.215}] [expr {$n_top + 0.7}]
        rect via1 [expr {$x - 0.1}] [expr {$n_top + 0.45}] [expr {$x + 0.1}] [expr {$n_top + 0.65}]
        set bridge_low [expr {$n_top + 0.4}]
    }
    rect m2 [expr {$x - 0.355}] $bridge_low [expr {$x + 0.355}] [expr {$p_bottom - 0.32}]
    rect m2 $x [expr {$mid - 0.15}] [expr {$band_x + 0.15}] [expr {$mid + 0.15}]
    rect m2 [expr {$band_x - 0.15}] 0 [expr {$band_x + 0.15}] [expr {$mid + 0.15}]
    stack 2 4 $band_x $mid
    set band($bit) $band_x

    # drains: the odd strips, or the left one of a single finger
    set n_strips [strips $nfn]
    set p_strips [strips $nfp]
    set n_drain [expr {$nfn == 1 ? [lindex $n_strips 0] : [lindex $n_strips 1]}]
    set p_drains [expr {$nfp == 1 ? [list [lindex $p_strips 0]] : {}}]
    for {set k 1} {$k < $nfp} {incr k 2} { lappend p_drains [lindex $p_strips $k] }
    set off_x [expr {$x + $n_drain}]
    set off($bit) $off_x
    if {$wn < 1} { rect m2 [expr {$off_x - 0.1}] 1.2 [expr {$off_x + 0.1}] [expr {$n_bottom + 0.2}] }
    rect via2 [expr {$off_x - 0.1}] [expr {$n_bottom + $wn / 2.0 - 0.1}] [expr {$off_x + 0.1}] [expr {$n_bottom + $wn / 2.0 + 0.1}]
    rect m3 [expr {$off_x - 0.15}] [expr {$n_bottom + $wn / 2.0 - 0.15}] [expr {$off_x + 0.15}] [expr {$mid + 0.15}]
    stack 3 5 $off_x $mid

    # clamp: the strip over off_x and every second one from it are sources on off, the others drains on the
    # pull-up's node
    set clamp [device sg13_lv_nmos w $clamp_finger l 0.13 nf $nfc conn_gates 1 topc 0 botc 1 viagate 0]
    place $clamp $x [expr {$c_bottom + $clamp_finger / 2.0 - 0.095}]
    rect m1 [expr {$x - 0.2}] [expr {$ntap_y + 0.1}] [expr {$x + 0.2}] [expr {$c_bottom - 0.2}]
    set c_strips {}
    foreach strip [strips $nfc] { lappend c_strips [expr {$x + $strip}] }
    set first [lsearch -exact [lmap xs $c_strips {expr {abs($xs - $off_x) < 0.001}}] 1]
    if {$first < 0} { error "bit $bit: no clamp strip over the off line" }
    set sources {}
    set drains {}
    set k 0
    foreach xs $c_strips {
        if {($k - $first) % 2 == 0} { lappend sources $xs } else { lappend drains $xs }
        incr k
    }
    foreach xs $sources {
        rect via2 [expr {$xs - 0.1}] [expr {$c_off - 0.1}] [expr {$xs + 0.1}] [expr {$c_off + 0.1}]
    }
    rect m3 [expr {[tcl::mathfunc::min {*}$sources] - 0.15}] [expr {$c_off - 0.15}] \
        [expr {[tcl::mathfunc::max {*}$sources] + 0.15}] [expr {$c_off + 0.15}]
    stack 2 5 $off_x $c_off
    foreach xs $drains {
        rect via2 [expr {$xs - 0.1}] [expr {$c_up - 0.1}] [expr {$xs + 0.1}] [expr {$c_up + 0.1}]
    }
    set riser [lindex $drains end]
    rect m3 [expr {[lindex $drains 0] - 0.15}] [expr {$c_up - 0.15}] [expr {$riser + 0.15}] [expr {$c_up + 0.15}]

    # pull-up drains, and the riser to the clamp's drains
    set left $riser
    set right $riser
    foreach strip $p_drains {
        set xd [expr {$x + $strip}]
        rect via2 [expr {$xd - 0.1}] [expr {$p_mid - 0.1}] [expr {$xd + 0.1}] [expr {$p_mid + 0.1}]
        set left [expr {min($left, $xd)}]
        set right [expr {max($right, $xd)}]
    }
    rect m3 [expr {$left - 0.15}] [expr {$p_mid - 0.15}] [expr {$right + 0.15}] [expr {$p_mid + 0.15}]
    rect m3 [expr {$riser - 0.15}] [expr {$p_mid - 0.15}] [expr {$riser + 0.15}] [expr {$c_up + 0.15}]

    # bleed: drain under off_x, source down to the vss rail, gate up to the vdd line
    # At 0.15 um the generator's full-length gate bar on Metal1 comes within 0.12 um of the drain and source
    # pads, so the gate contact is drawn at half the length and unjoined.
    set bleed [device sg13_lv_nmos w $bleed_width l $bleed_length nf 1 conn_gates 0 topc 1 botc 0 viagate 0 polycov 50]
    set reach [expr {$bleed_length / 2.0 + 0.22}]
    set bleed_x [expr {$off_x - $reach}]
    place $bleed $bleed_x $bleed_y
    foreach xs [list $off_x [expr {$bleed_x - $reach}]] {
        rect m1 [expr {$xs - 0.15}] [expr {$bleed_y - 0.4}] [expr {$xs + 0.15}] [expr {$bleed_y}]
        rect m2 [expr {$xs - 0.15}] [expr {$bleed_y - 0.4}] [expr {$xs + 0.15}] [expr {$bleed_y + 0.15}]
    }
    stack 2 5 $off_x [expr {$bleed_y - 0.1}]
    set xs [expr {$bleed_x - $reach}]
    rect m1 [expr {$xs - 0.15}] [expr {$ptap_low + 0.6}] [expr {$xs + 0.15}] [expr {$bleed_y - 0.1}]
    rect m1 [expr {$bleed_x - 0.4}] [expr {$bleed_y + 0.125}] [expr {$bleed_x + 0.4}] [expr {$gate_line + 0.1}]

    # sources to the tap rails: the even strips, or the right one of a single finger
    set n_sources [expr {$nfn == 1 ? [list [lindex $n_strips 1]] : {}}]
    for {set k 0} {$nfn > 1 && $k <= $nfn} {incr k 2} { lappend n_sources [lindex $n_strips $k] }
    set p_sources [expr {$nfp == 1 ? [list [lindex $p_strips 1]] : {}}]
    for {set k 0} {$nfp > 1 && $k <= $nfp} {incr k 2} { lappend p_sources [lindex $p_strips $k] }
    foreach strip $n_sources {
        set xs [expr {$x + $strip}]
        rect m1 [expr {$xs - 0.13}] 0.5 [expr {$xs + 0.13}] [expr {$n_bottom + 0.2}]
        if {$wn < 1} { rect m2 [expr {$xs - 0.1}] 1.2 [expr {$xs + 0.1}] [expr {$n_bottom + 0.2}] }
    }
    foreach strip $p_sources {
        set xs [expr {$x + $strip}]
        rect m1 [expr {$xs - 0.13}] [expr {$p_top - 0.2}] [expr {$xs + 0.13}] [expr {$ntap_y + 0.1}]
    }
}

# tap rails and the n-well of the PMOS row
rect psd -$tap_out 0.3 $tap_out 1.1
rect psc [expr {-$tap_out + 0.1}] 0.4 [expr {$tap_out - 0.1}] 1.0
rect m1 [expr {-$tap_out + 0.04}] 0.4 [expr {$tap_out - 0.04}] 1.0
rect nwell -9.8 4.85 9.8 8.95
rect nsd -9.5 7.8 9.5 8.6
rect nsc -9.4 7.9 9.4 8.5
rect m1 -9.46 7.9 9.46 8.5

# vss rail above the clamps, joined to the tie columns, and the bleeds' gate line, fed from the vdd pin on Metal2
rect psd -$tap_out $ptap_low $tap_out [expr {$ptap_low + 0.8}]
rect psc [expr {-$tap_out + 0.1}] [expr {$ptap_low + 0.1}] [expr {$tap_out - 0.1}] [expr {$ptap_low + 0.7}]
rect m1 [expr {-$tap_out + 0.04}] [expr {$ptap_low + 0.1}] [expr {$tap_out - 0.04}] [expr {$ptap_low + 0.7}]
rect m1 -9.46 $gate_line 9.46 [expr {$gate_line + 0.4}]

pin vss m2 -9.15 0 -8.85 1.0
rect via1 -9.1 0.5 -8.9 0.9
pin vdd m2 8.85 0 9.15 [expr {$ntap_y + 0.2}]
rect via1 8.9 [expr {$ntap_y - 0.2}] 9.1 [expr {$ntap_y + 0.2}]
rect m2 8.85 $ntap_y 9.15 [expr {$gate_line + 0.4}]
rect via1 8.9 [expr {$gate_line + 0.1}] 9.1 [expr {$gate_line + 0.3}]
foreach bit {0 1 2 3 4} {
    pin band$bit m2 [expr {$band($bit) - 0.15}] 0 [expr {$band($bit) + 0.15}] 0.6
}

# SLICES
# Mirrored about x = 0 with outp and node a on the left, bit 4 next to the inverters and bit 0 at the top.
set y [expr {$gate_line + 1.8}]
set plate_edge [expr {$spine_out + $plate_gap}]
# The TopMetal1 spine carries the whole bank's current to the pins, so it is 10 um wide.
set tm1_spine_in [expr {$plate_edge + 0.6 + [lindex $bits 1] - 0.2 - 2.0}]
set tm1_spine_out [expr {$tm1_spine_in + 10.0}]
set tm1_bottom ""

foreach {bit side rows segments length} $bits {
    set band_x $band($bit)
    set off_x $off($bit)

    # switch rows: a strips under the upper Metal3 bar going left, b strips under the lower one going right
    # The generator's Metal2 strips are left off. Each strip is lifted to Metal2 only under its own bar, so that
    # a and b sit side by side on short Metal1 alone.
    set yr [expr {$y + 2.3}]
    set first_row $yr
    foreach row $rows {
        lassign $row fingers swapped
        set switch [device sg13_lv_nmos w $finger l 0.13 nf $fingers conn_gates 1 topc 1 botc 0 viasrc 0 viadrn 0 diffcov $cover]
        place $switch 0 $yr
        set half [expr {$fingers * $pitch / 2.0}]
        set k 0
        foreach xs [strips $fingers] {
            set lift [expr {($k + $swapped) % 2 == 0 ? 1.0 : -1.0}]
            set near [expr {$yr + $strip_mid + $lift * 0.17}]
            set far [expr {$yr + $strip_mid + $lift * ($contact_half - 0.07)}]
            rect m2 [expr {$xs - 0.1}] [expr {$near - $lift * 0.05}] [expr {$xs + 0.1}] [expr {$near + $lift * 0.85}]
            rect via1 [expr {$xs - 0.1}] $near [expr {$xs + 0.1}] $far
            rect via2 [expr {$xs - 0.1}] $near [expr {$xs + 0.1}] $far
            incr k
        }
        set middle [expr {$yr + $strip_mid}]
        set reach [expr {$finger / 2.0 - 0.2}]
        rect m3 [expr {-$spine_out + 0.2}] [expr {$middle + 0.12}] [expr {$half + 0.1}] [expr {$middle + $reach}]
        rect m3 [expr {-$half - 0.1}] [expr {$middle - $reach}] [expr {$spine_out - 0.2}] [expr {$middle - 0.12}]

        # gate bar out to the band trunk
        set bar [expr {$middle + $finger / 2.0 + 0.22}]
        rect m2 [expr {min(-$half, $band_x - 0.2)}] [expr {$bar - 0.1}] [expr {max($half, $band_x + 0.2)}] [expr {$bar + 0.1}]
        rect via2 [expr {$band_x - 0.1}] [expr {$bar - 0.1}] [expr {$band_x + 0.1}] [expr {$bar + 0.1}]
        rect m3 [expr {$band_x - 0.3}] [expr {$bar - 0.15}] [expr {$band_x + 0.3}] [expr {$bar + 0.15}]
        rect via3 [expr {$band_x - 0.1}] [expr {$bar - 0.1}] [expr {$band_x + 0.1}] [expr {$bar + 0.1}]
        set last_row $yr
        set yr [expr {$yr + $row_pitch}]
    }
    set last_bar [expr {$last_row + $strip_mid + $finger / 2.0 + 0.22}]
    rect m4 [expr {$band_x - 0.15}] [expr {$mid - 0.2}] [expr {$band_x + 0.15}] [expr {$last_bar + 0.15}]

    # off line from the inverter's trunk to the two chains at the axis
    set off_y [expr {$last_bar + 0.575}]
    set track0 [expr {$last_bar + 1.675}]
    rect m5 [expr {$off_x - 0.15}] [expr {$mid - 0.2}] [expr {$off_x + 0.15}] [expr {$off_y + 0.2}]
    stack 2 5 $off_x $off_y
    rect m2 [expr {min($off_x - 0.2, -0.15)}] [expr {$off_y - 0.15}] [expr {max($off_x + 0.2, 0.15)}] [expr {$off_y + 0.15}]
    rect m2 -0.15 $off_y 0.15 $track0
    rect m2 -0.85 [expr {$track0 - 0.15}] 0.85 [expr {$track0 + 0.15}]

    # rppd chains, inner head of track 0 on off and outer head of the last track on a or b
    set resistor [device rppd w 0.5 l $length bar 0 guard 0]
    set centre [expr {0.91 + $length / 2.0}]
    set inner 0.67
    set outer [expr {1.15 + $length}]
    for {set t 0} {$t < $segments} {incr t} {
        set yt [expr {$track0 + $t * $track_pitch}]
        foreach sign {-1 1} {
            place $resistor [expr {$sign * $centre}] $yt 90
            foreach head [list $inner $outer] {
                rect m2 [expr {$sign * $head - 0.2}] [expr {$yt - 0.2}] [expr {$sign * $head + 0.2}] [expr {$yt + 0.2}]
            }
        }
        if {$t < $segments - 1} {
            set jumper [expr {$t % 2 == 0 ? $outer : $inner}]
            foreach sign {-1 1} {
                set xj [expr {$sign * $jumper}]
                rect m1 [expr {$xj - 0.145}] $yt [expr {$xj + 0.145}] [expr {$yt + $track_pitch}]
            }
        }
    }
    set last_track [expr {$track0 + ($segments - 1) * $track_pitch}]
    foreach sign {-1 1} {
        set xo [expr {$sign * $outer}]
        rect via2 [expr {$xo - 0.1}] [expr {$last_track - 0.1}] [expr {$xo + 0.1}] [expr {$last_track + 0.1}]
    }
    rect m3 [expr {-$spine_out + 0.2}] [expr {$last_track - 0.2}] [expr {-$outer + 0.2}] [expr {$last_track + 0.2}]
    rect m3 [expr {$outer - 0.2}] [expr {$last_track - 0.2}] [expr {$spine_out - 0.2}] [expr {$last_track + 0.2}]

    # slice extent and the plates centred on it
    set content [expr {$last_track + 0.61 - $y}]
    set height [expr {max($content, $side + 1.5)}]
    set yc [expr {$y + $height / 2.0}]
    set extent [expr {$side / 2.0 + 0.6}]
    set spine_low [expr {$first_row - 1.8}]
    set spine_high [expr {$last_track + 0.25}]
    set strap_low [expr {max($spine_low, $yc - $extent)}]
    set strap_high [expr {min($spine_high, $yc + $extent)}]
    set plate [device cap_cmim w $side l $side]
    set top_half [expr {$side / 2.0 - 0.2}]
    set strap_half $top_half
    foreach sign {-1 1} {
        set lo [expr {$sign < 0 ? -$spine_out : $spine_in}]
        set hi [expr {$sign < 0 ? -$spine_in : $spine_out}]
        rect m3 $lo $spine_low $hi $spine_high
        rect m4 $lo $spine_low $hi $spine_high
        rect via3 $lo [expr {$spine_low + 0.05}] $hi [expr {$spine_high - 0.05}]
        rect m5 [expr {$sign < 0 ? $lo - $plate_gap : $lo}] $strap_low [expr {$sign < 0 ? $hi : $hi + $plate_gap}] $strap_high
        rect via4 $lo [expr {$strap_low + 0.05}] $hi [expr {$strap_high - 0.05}]
        set xc [expr {$sign * ($plate_edge + $extent)}]
        place $plate $xc $yc
        set plate_outer [expr {$xc + $sign * $top_half}]
        if {$sign < 0} {
            rect m6 -$tm1_spine_out [expr {$yc - $strap_half}] [expr {$plate_outer + 0.5}] [expr {$yc + $strap_half}]
        } else {
            rect m6 [expr {$plate_outer - 0.5}] [expr {$yc - $strap_half}] $tm1_spine_out [expr {$yc + $strap_half}]
        }
    }
    if {$tm1_bottom eq ""} { set tm1_bottom [expr {$yc - $strap_half}] }
    set y [expr {$y + $height + $slice_gap}]
}

# SUBSTRATE TIES AND TANK PINS
set top_edge [expr {$y + 1.4}]
foreach sign {-1 1} {
    set lo [expr {$sign < 0 ? -$tap_out : $tap_in}]
    set hi [expr {$sign < 0 ? -$tap_in : $tap_out}]
    rect psd $lo 0.3 $hi [expr {$y - 0.3}]
    rect psc [expr {$lo + 0.1}] 0.4 [expr {$hi - 0.1}] [expr {$y - 0.4}]
    rect m1 [expr {$lo + 0.1}] 0.4 [expr {$hi - 0.1}] [expr {$y - 0.34}]
}
rect m6 -$tm1_spine_out $tm1_bottom -$tm1_spine_in $top_edge
rect m6 $tm1_spine_in $tm1_bottom $tm1_spine_out $top_edge
pin outp m6 -$tm1_spine_out [expr {$top_edge - 2.0}] -$tm1_spine_in $top_edge
pin outn m6 $tm1_spine_in [expr {$top_edge - 2.0}] $tm1_spine_out $top_edge

# OUTPUT
select top cell
puts "pll_bank [box values]"
file mkdir build/layout
gds write build/layout/pll_bank_magic.gds
quit -noprompt
