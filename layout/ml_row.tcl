# DEVICE SIZES (um), as in the leaf schematics
set cell_nmos_w 0.3
set cell_pmos_w 0.15
set cell_l 0.13

set p1_w 1.2;   set p1_l 0.13;   set p1_nf 1
set n1_w 2.6;   set n1_l 0.3;    set n1_nf 2
set pi1_w 0.3;  set pi1_l 0.5;   set pi1_nf 1
set ni1_w 1.2;  set ni1_l 0.5;   set ni1_nf 1
set pi2_w 1.0;  set pi2_l 0.13;  set pi2_nf 1
set ni2_w 0.15; set ni2_l 0.13
set pk_w 0.15;  set pk_l 1.0
set nr_w 1.2;   set nr_l 0.13
set nrs_w 0.5;  set nrs_l 0.13
set nc_w 1.0;   set nc_l 0.5;    set nc_nf 1
set ps_w 0.15;  set ps_l 0.5
set ns_w 1.0;   set ns_l 0.3
set pcut_w 0.3; set ncut_w 0.3;  set cut_l 0.13
set pinv_w 0.3; set ninv_w 0.15
set tg_w 0.5;   set pu_w 0.3

# ROW
# The ML runs between its VSS shields with shield_gap on each side. Everything above the
# upper shield moves up with it.
set cells 16
set pitch 5.56
set shield_gap 0.50
set lift [expr {2.0 * ($shield_gap - 0.21)}]
set cell_height [expr {6.2 + $lift}]

# DRAWING HELPERS
proc fmt {value} { return [format "%.3fum" $value] }

proc up {y} { return [expr {$y + $::lift}] }
proc ml_y {} { return [expr {1.20 + $::shield_gap}] }

proc rect {layer x1 y1 x2 y2} {
    box [fmt $x1] [fmt $y1] [fmt $x2] [fmt $y2]
    paint $layer
}

proc crect {layer x y w h} {
    rect $layer [expr {$x - $w / 2.0}] [expr {$y - $h / 2.0}] [expr {$x + $w / 2.0}] [expr {$y + $h / 2.0}]
}

# Contact cut with its metal1 pad, 0.05 um of metal1 past the cut on two sides
proc cont {type x y {horizontal 0}} {
    crect $type $x $y 0.16 0.16
    if {$horizontal} { crect m1 $x $y 0.26 0.16 } else { crect m1 $x $y 0.16 0.26 }
}

proc polycont {x y {horizontal 1}} {
    crect poly $x $y 0.30 0.30
    cont pc $x $y $horizontal
}

proc via1 {x y} {
    crect m1 $x $y 0.30 0.22
    crect m2 $x $y 0.30 0.22
    crect v1 $x $y 0.20 0.20
}

proc via2 {x y} {
    crect m2 $x $y 0.22 0.30
    crect m3 $x $y 0.22 0.30
    crect v2 $x $y 0.20 0.20
}

# Contact, via1 and via2 stacked on one spot, with metal2 large enough for its area rule
proc stack {type x y} {
    if {$type eq "pc"} { polycont $x $y } else { cont $type $x $y }
    crect m1 $x $y 0.30 0.30
    crect v1 $x $y 0.20 0.20
    crect m2 $x $y 0.30 0.48
    via2 $x $y
}

# TCAM CELL
# One half holds a 6T latch and its compare stack. Half 0 stores Q0 under SLB, half 1
# stores Q1 under SL, and both are the same drawing shifted by half a pitch.
proc tcam_half {ox} {
    global cell_nmos_w cell_pmos_w cell_l
    set hl [expr {$cell_l / 2.0}]
    set c0 [expr {$ox + 0.0}];  set c1 [expr {$ox + 0.51}]; set c2 [expr {$ox + 1.09}]
    set c3 [expr {$ox + 1.67}]; set c4 [expr {$ox + 2.18}]
    set x0 [expr {$ox + 0.255}]; set x1 [expr {$ox + 0.80}]
    set x2 [expr {$ox + 1.38}];  set x3 [expr {$ox + 1.925}]
    set yn [up 3.90]
    set yp [up 5.25]
    set ya [up 4.40]
    set yb [up 4.80]
    set yc [ml_y]
    set ts [expr {[ml_y] + 0.15 + $::shield_gap}]

    # latch pull-downs and access devices on one strip
    crect ndiff [expr {($c0 + $c4) / 2.0}] $yn [expr {$c4 - $c0 + 0.30}] $cell_nmos_w
    foreach x [list $c0 $c1 $c2 $c3 $c4] { cont ndc $x $yn }
    set nbot [expr {$yn - $cell_nmos_w / 2.0 - 0.18}]
    set ntop [expr {$yn + $cell_nmos_w / 2.0 + 0.18}]
    foreach x [list $x0 $x3] {
        rect poly [expr {$x - $hl}] [up 2.70] [expr {$x + $hl}] $ntop
        polycont $x [up 2.83]
    }

    # latch pull-ups, widened only under their contacts
    crect pdiff [expr {($c1 + $c3) / 2.0}] $yp [expr {$c3 - $c1 + 0.30}] $cell_pmos_w
    foreach x [list $c1 $c2 $c3] {
        crect pdiff $x $yp 0.30 0.30
        cont pdc $x $yp
    }
    set ptop [expr {$yp + $cell_pmos_w / 2.0 + 0.18}]
    foreach x [list $x1 $x2] { rect poly [expr {$x - $hl}] $nbot [expr {$x + $hl}] $ptop }
    polycont $x2 $ya
    polycont $x1 $yb

    # cross coupling: Q0 to the gate of x2, Q0B to the gate of x1
    rect m1 [expr {$c1 - 0.10}] [expr {$yn - 0.15}] [expr {$c1 + 0.10}] [expr {$ya + 0.10}]
    rect m1 [expr {$c1 - 0.10}] [expr {$ya - 0.10}] [expr {$x2 + 0.13}] [expr {$ya + 0.10}]
    rect m1 [expr {$x1 - 0.13}] [expr {$yb - 0.10}] [expr {$c3 + 0.10}] [expr {$yb + 0.10}]
    rect m1 [expr {$c3 - 0.10}] [expr {$yb - 0.10}] [expr {$c3 + 0.10}] [expr {$yp + 0.16}]
    crect m1 $c1 $yp 0.30 0.32
    crect m1 $c3 $yn 0.30 0.30
    via1 $c1 $yn
    via1 $c1 $yp
    via1 $c3 $yn
    via1 $c3 $yp
    rect m2 [expr {$c1 - 0.10}] [up 2.24] [expr {$c1 + 0.10}] [expr {$yp + 0.11}]
    rect m2 [expr {$c3 - 0.10}] [expr {$yn - 0.11}] [expr {$c3 + 0.10}] [expr {$yp + 0.11}]

    # supplies and taps
    rect m1 [expr {$c2 - 0.08}] [up 3.32] [expr {$c2 + 0.08}] [expr {$yn + 0.13}]
    rect m1 [expr {$c2 - 0.08}] [expr {$yp - 0.13}] [expr {$c2 + 0.08}] [up 5.80]
    via1 $c2 [up 3.32]
    rect m2 [expr {$c2 - 0.10}] [expr {$ts + 0.13}] [expr {$c2 + 0.10}] [up 3.43]

    # The substrate tap sits under the lower shield, so the VSS rail can stay narrow and
    # away from WL.
    set xt [expr {$ox + 1.40}]
    crect psd $xt 0.35 0.80 0.30
    crect psc $xt 0.35 0.16 0.16
    rect m1 [expr {$xt - 0.10}] 0.22 [expr {$xt + 0.10}] 1.035
    via1 $xt 0.925

    # bitline stacks
    stack ndc $c0 $yn
    stack ndc $c4 $yn

    # compare stack: VSS, gate Q, shared node, gate SL, ML
    set xq $x0
    set xs [expr {$ox + 0.635}]
    set cm [expr {$ox + 0.89}]
    crect ndiff [expr {($c0 + $cm) / 2.0}] $yc [expr {$cm - $c0 + 0.30}] $cell_nmos_w
    cont ndc $c0 $yc
    cont ndc $cm $yc
    rect poly [expr {$xq - $hl}] [expr {$yc - 0.33}] [expr {$xq + $hl}] [up 2.40]
    polycont $xq [up 2.35]
    rect m1 [expr {$xq - 0.13}] [up 2.25] [expr {$c1 + 0.10}] [up 2.45]
    via1 $c1 [up 2.35]
    rect poly [expr {$xs - $hl}] 0.30 [expr {$xs + $hl}] [expr {$yc + 0.33}]
    stack pc $xs 0.35
    rect m1 [expr {$c0 - 0.10}] 0.825 [expr {$c0 + 0.10}] [expr {$ts + 0.225}]
    via1 $c0 0.925
    via1 $c0 [expr {$ts + 0.125}]
    crect m1 $cm $yc 0.30 0.30
    via1 $cm $yc

    # vertical tracks: bitlines and search line
    foreach x [list $c0 $xs $c4] { rect m3 [expr {$x - 0.10}] 0.0 [expr {$x + 0.10}] $::cell_height }
}

proc draw_tcam_cell {} {
    global pitch cell_height
    load tcam_cell -silent
    tcam_half 0.0
    tcam_half 2.78
    set xl -0.15
    set xr [expr {$xl + $pitch}]

    # rails and match-line shields
    rect m1 $xl [up 5.65] $xr [up 5.95]
    rect m1 $xl [up 3.22] $xr [up 3.42]
    rect m1 $xl [up 2.72] $xr [up 2.94]
    set yc [ml_y]
    rect m2 $xl 0.80 $xr 1.05
    rect m2 $xl [expr {$yc - 0.15}] $xr [expr {$yc + 0.15}]
    rect m2 $xl [expr {$yc + 0.15 + $::shield_gap}] $xr [expr {$yc + 0.40 + $::shield_gap}]
    rect nwell $xl [up 4.36] $xr $cell_height

    # One well tap between the halves, clear of the pull-up implant
    crect nsd 2.48 [up 5.80] 0.42 0.30
    crect nsc 2.48 [up 5.80] 0.16 0.16
    save build/layout/tcam_cell.mag
}


# SENSE AMPLIFIER
# Every gate runs north-south. NMOS sit on one band with their drains and sources taken
# down to the lower channel, PMOS on a band above with theirs taken up to the upper
# channel, and every gate goes to the middle channel. Nets that reach more than one
# channel are joined by Metal3 columns at the east end.
set track(lower,MLOUT) 0.41
set track(lower,CS) [expr {[ml_y] - 0.8}]
set track(lower,ML) [ml_y]
set track(lower,SN) [expr {[ml_y] + 0.8}]
set nmos_bottom [expr {[ml_y] + 1.3}]
set nmos_gate_y [expr {$nmos_bottom + 1.6}]
set track(middle,MLRST) [expr {$nmos_gate_y + 0.5}]
set track(middle,CS) [expr {$nmos_gate_y + 1.3}]
set track(middle,ML) [expr {$nmos_gate_y + 2.1}]
set track(middle,SN) [expr {$nmos_gate_y + 2.9}]
set track(middle,PRE_N) [expr {$nmos_gate_y + 3.7}]
# The cut-off nets are reached from both bands, so they have middle tracks only, on a
# tighter pitch than the amplifier's own nets.
set track(middle,P1G) [expr {$nmos_gate_y + 4.2}]
set track(middle,CHK) [expr {$nmos_gate_y + 4.7}]
set track(middle,LOW) [expr {$nmos_gate_y + 5.2}]
set track(middle,CUT_N) [expr {$nmos_gate_y + 5.7}]
set track(middle,CUT) [expr {$nmos_gate_y + 6.2}]
set track(middle,XC) [expr {$nmos_gate_y + 6.7}]
set track(middle,RST_N) [expr {$nmos_gate_y + 7.2}]
set pmos_gate_y [expr {$nmos_gate_y + 7.7}]
set pmos_bottom [expr {$pmos_gate_y + 0.4}]
set track(upper,SN) [expr {$pmos_bottom + 1.6}]
set track(upper,ML) [expr {$pmos_bottom + 2.4}]
set track(upper,CS) [expr {$pmos_bottom + 3.2}]
set track(upper,MLOUT) [expr {$pmos_bottom + 4.0}]
set vss_rail {-0.20 0.10}
set vdd_rail [list [expr {$pmos_bottom + 4.4}] [expr {$pmos_bottom + 4.7}]]

# Where each net touches each channel: x of every via1, for the track extents
array set reach {}
proc touch {channel net x} {
    global reach
    lappend reach($channel,$net) $x
}

# Contacts along one source or drain column
proc column_contacts {type x ybot w} {
    set yc [expr {$ybot + $w / 2.0}]
    set n [expr {max(1, int(($w - 0.14 + 0.18 + 1e-6) / 0.34))}]
    set span [expr {$n * 0.16 + ($n - 1) * 0.18}]
    set first [expr {$yc - $span / 2.0 + 0.08}]
    for {set i 0} {$i < $n} {incr i} { crect $type $x [expr {$first + $i * 0.34}] 0.16 0.16 }
    return [list [expr {$first - 0.13}] [expr {$first + ($n - 1) * 0.34 + 0.13}]]
}

# One device: nf fingers of width w and length l, its west edge at x. cols lists
# the net of each source or drain column, gate the gate net, and gap the length of a
# shared diffusion with no contact (a series stack of nf gates). Returns the right edge.
proc device {kind x w l nf cols gate {dummy 0} {stack 0} {pc_index 0}} {
    global nmos_bottom nmos_gate_y pmos_bottom pmos_gate_y track vss_rail vdd_rail
    set hl [expr {$l / 2.0}]
    set side [expr {0.225 + $hl}]
    # A column taken to a middle track runs beside the gate's own metal1, so it sits
    # further from the gate.
    if {[string match "*^*" $cols]} { set side [expr {$side + 0.17}] }
    if {$kind eq "n"} {
        set ybot $nmos_bottom; set diff ndiff; set ctype ndc; set gy $nmos_gate_y
        set channel lower
    } else {
        set ybot $pmos_bottom; set diff pdiff; set ctype pdc; set gy $pmos_gate_y
        set channel upper
    }
    set ytop [expr {$ybot + $w}]
    set yc [expr {$ybot + $w / 2.0}]

    # column and gate positions, x being the west edge of the device
    set x [expr {$x + 0.15 + ($dummy ? 0.075 + $l : 0.0)}]
    set xs [list $x]
    set gates {}
    set cx $x
    if {$stack} {
        set gx [expr {$x + $side}]
        for {set i 0} {$i < $nf} {incr i} {
            lappend gates $gx
            set gx [expr {$gx + $l + 0.25}]
        }
        lappend xs [expr {[lindex $gates end] + $side}]
    } else {
        for {set i 0} {$i < $nf} {incr i} {
            lappend gates [expr {$cx + $side}]
            set cx [expr {$cx + 2.0 * $side}]
            lappend xs $cx
        }
    }
    set xl [expr {[lindex $xs 0] - 0.15}]
    set xr [expr {[lindex $xs end] + 0.15}]

    # diffusion, widened under the contacts of a narrow device
    rect $diff $xl $ybot $xr $ytop
    if {$w < 0.30} {
        foreach cx $xs { crect $diff $cx $yc 0.30 0.30 }
    }

    # gates joined by one poly bar at the contact
    set ext [expr {$w < 0.30 ? 0.255 : 0.18}]
    foreach gx $gates {
        if {$kind eq "n"} {
            rect poly [expr {$gx - $hl}] [expr {$ybot - $ext}] [expr {$gx + $hl}] [expr {$gy + 0.15}]
        } else {
            rect poly [expr {$gx - $hl}] [expr {$gy - 0.15}] [expr {$gx + $hl}] [expr {$ytop + $ext}]
        }
    }
    set bl [expr {min([lindex $gates 0] - $hl, [lindex $gates $pc_index] - 0.15)}]
    set br [expr {max([lindex $gates end] + $hl, [lindex $gates $pc_index] + 0.15)}]
    rect poly $bl [expr {$gy - 0.15}] $br [expr {$gy + 0.15}]
    set px [lindex $gates $pc_index]
    cont pc $px $gy 1
    set ty $track(middle,$gate)
    if {$kind eq "n"} {
        rect m1 [expr {$px - 0.10}] [expr {$gy - 0.08}] [expr {$px + 0.10}] [expr {$ty + 0.11}]
    } else {
        rect m1 [expr {$px - 0.10}] [expr {$ty - 0.11}] [expr {$px + 0.10}] [expr {$gy + 0.08}]
    }
    via1 $px $ty
    touch middle $gate $px

    # dummy poly beyond both end columns
    if {$dummy} {
        set length [expr {max($w + 2.0 * $ext, 0.09 / $l + 0.02)}]
        foreach dx [list [expr {$xl - 0.075 - $hl}] [expr {$xr + 0.075 + $hl}]] {
            crect poly $dx $yc $l $length
        }
        set xr [expr {$xr + 0.075 + $l}]
    }

    # source and drain columns to their tracks or rails
    foreach cx $xs net $cols {
        lassign [column_contacts $ctype $cx $ybot $w] lo hi
        if {[string index $net 0] eq "^"} {
            set net [string range $net 1 end]
            set ty $track(middle,$net)
            rect m1 [expr {$cx - 0.10}] [expr {min($lo, $ty - 0.11)}] [expr {$cx + 0.10}] [expr {max($hi, $ty + 0.11)}]
            via1 $cx $ty
            touch middle $net $cx
        } elseif {$net eq "VSS"} {
            rect m1 [expr {$cx - 0.10}] [lindex $vss_rail 0] [expr {$cx + 0.10}] $hi
        } elseif {$net eq "VDD"} {
            rect m1 [expr {$cx - 0.10}] $lo [expr {$cx + 0.10}] [lindex $vdd_rail 1]
        } else {
            set ty $track($channel,$net)
            rect m1 [expr {$cx - 0.10}] [expr {min($lo, $ty - 0.11)}] [expr {$cx + 0.10}] [expr {max($hi, $ty + 0.11)}]
            via1 $cx $ty
            touch $channel $net $cx
        }
    }
    return $xr
}

proc column_order {name a b} {
    upvar 1 $name column
    return [expr {$column($a) < $column($b) ? -1 : ($column($a) > $column($b) ? 1 : 0)}]
}

# Source and drain nets of nf fingers
proc alternate {outer inner nf} {
    set nets [list $outer]
    for {set i 0} {$i < $nf} {incr i} { lappend nets [expr {$i % 2 ? $outer : $inner}] }
    return $nets
}

proc draw_srss_sa {} {
    global track reach vss_rail vdd_rail
    foreach name {p1 n1 pi1 ni1 pi2 ni2 pk nr nrs nc ps ns pcut ncut cut pinv ninv tg pu} {
        foreach field {w l nf} { if {[info exists ::${name}_$field]} { set ${name}_$field [set ::${name}_$field] } }
    }
    load srss_sa -silent

    # NMOS band, west to east, with the devices on SN next to each other
    set x 1.0
    set x [expr {[device n $x $nr_w $nr_l 1 {ML VSS} MLRST] + 0.35}]
    set x [expr {[device n $x [expr {$ni1_w / $ni1_nf}] $ni1_l $ni1_nf [alternate VSS CS $ni1_nf] ML 1] + 0.4}]
    set x [expr {[device n $x [expr {$nc_w / $nc_nf}] $nc_l $nc_nf [alternate VSS VSS $nc_nf] CS] + 0.4}]
    set n1_x $x
    set x [expr {[device n $x [expr {$n1_w / $n1_nf}] $n1_l $n1_nf [alternate ML SN $n1_nf] CS 1] + 0.4}]
    if {$nrs_w > 0} { set x [expr {[device n $x $nrs_w $nrs_l 1 {SN VSS} MLRST] + 0.35}] }
    set x [expr {[device n $x $ni2_w $ni2_l 2 {MLOUT VSS} SN 1 1] + 0.4}]
    set nmos_end $x

    # PMOS band, west to east, P1 above N1
    set x [expr {max(1.0, $n1_x - 4.6)}]
    set x [expr {[device p $x $pk_w $pk_l 1 {ML VDD} CS] + 0.45}]
    set x [expr {[device p $x [expr {$pi1_w / $pi1_nf}] $pi1_l $pi1_nf {CS VDD} ML 1] + 0.45}]
    set x [expr {[device p $x [expr {$p1_w / $p1_nf}] $p1_l $p1_nf {SN VDD} P1G] + 0.45}]
    set x [expr {[device p $x [expr {$pi2_w / $pi2_nf}] $pi2_l $pi2_nf {MLOUT VDD} SN 1] + 0.45}]
    set pmos_end $x

    # Cut-off east of the amplifier, each NMOS below its PMOS. The CHK half of the NAND
    # comes last, next to the CHK port, to keep the CHK track short.
    set x [expr {max($nmos_end, $pmos_end) + 0.6}]
    foreach {pdev ndev} [list \
        [list $ps_w $ps_l {^LOW VDD} SN] [list $ns_w $ns_l {^LOW VSS} SN] \
        [list $pcut_w $cut_l {^CUT_N VDD} LOW] [list $ncut_w $cut_l {VSS ^XC} LOW] \
        [list $pinv_w $cut_l {^CUT VDD} CUT_N] [list $ninv_w $cut_l {^CUT VSS} CUT_N] \
        [list $tg_w $cut_l {^P1G ^PRE_N} CUT] [list $tg_w $cut_l {^P1G ^PRE_N} CUT_N] \
        [list $pu_w $cut_l {^P1G VDD} CUT_N] {} \
        [list $pinv_w $cut_l {^RST_N VDD} MLRST] [list $ninv_w $cut_l {^RST_N VSS} MLRST] \
        [list $pu_w $cut_l {^LOW VDD} RST_N] {} \
        [list $pcut_w $cut_l {^CUT_N VDD} CHK] [list $ncut_w $cut_l {^CUT_N ^XC} CHK]] {
        set xp $x
        set xn $x
        if {[llength $pdev]} { set xp [device p $x {*}[lrange $pdev 0 1] 1 {*}[lrange $pdev 2 3]] }
        if {[llength $ndev]} { set xn [device n $x {*}[lrange $ndev 0 1] 1 {*}[lrange $ndev 2 3]] }
        set x [expr {max($xp, $xn) + 0.45}]
    }
    set nmos_end $x
    set pmos_end $x

    # Metal3 columns joining the channels, each at the middle of its own net and at
    # least 0.6 um from the next one, to keep SN and MLOUT short
    set nets {ML CS SN MLOUT}
    foreach net $nets {
        set xs {}
        foreach channel {lower middle upper} {
            if {[info exists reach($channel,$net)]} { set xs [concat $xs $reach($channel,$net)] }
        }
        set xs [lsort -real $xs]
        set column($net) [lindex $xs [expr {[llength $xs] / 2}]]
    }
    set previous -1.0
    foreach net [lsort -command [list column_order column] $nets] {
        set column($net) [expr {max($column($net), $previous + 0.6)}]
        set previous $column($net)
    }
    set ::mlout_column $column(MLOUT)
    set east [expr {max($nmos_end, $pmos_end, $previous) + 0.6}]
    foreach net $nets {
        set ys {}
        foreach channel {lower middle upper} {
            if {[info exists track($channel,$net)]} {
                lappend ys $track($channel,$net)
                touch $channel $net $column($net)
                via2 $column($net) $track($channel,$net)
            }
        }
        set ys [lsort -real $ys]
        rect m3 [expr {$column($net) - 0.10}] [expr {[lindex $ys 0] - 0.15}] [expr {$column($net) + 0.10}] [expr {[lindex $ys end] + 0.15}]
    }
    touch lower ML 0.0
    touch middle PRE_N $east
    touch middle MLRST $east
    touch middle CHK $east

    # tracks
    foreach key [array names reach] {
        lassign [split $key ,] channel net
        set xs [lsort -real $reach($key)]
        set y $track($channel,$net)
        set half [expr {($channel eq "lower" && $net eq "ML") ? 0.15 : 0.10}]
        set x1 [expr {[lindex $xs 0] - 0.15}]
        set x2 [expr {max([lindex $xs end] + 0.15, $x1 + 0.8)}]
        rect m2 $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
    }

    # supplies: straps to the row rails at the west edge, taps under the rails
    rect m1 0.0 [lindex $vss_rail 0] 0.40 [up 3.42]
    rect m1 0.0 [up 5.65] 0.40 [lindex $vdd_rail 1]
    rect m1 0.0 [lindex $vss_rail 0] $east [lindex $vss_rail 1]
    rect m1 0.0 [lindex $vdd_rail 0] $east [lindex $vdd_rail 1]
    via1 0.20 0.925
    via1 0.20 [expr {[ml_y] + 0.275 + $::shield_gap}]
    set vss_y [expr {([lindex $vss_rail 0] + [lindex $vss_rail 1]) / 2.0}]
    set vdd_y [expr {([lindex $vdd_rail 0] + [lindex $vdd_rail 1]) / 2.0}]
    foreach xt [list 0.9 [expr {$east - 0.8}]] {
        crect psd $xt $vss_y 0.80 0.30
        crect psc $xt $vss_y 0.16 0.16
        crect nsd $xt $vdd_y 0.80 0.30
        crect nsc $xt $vdd_y 0.16 0.16
    }
    rect nwell 0.0 [expr {$::pmos_gate_y}] $east [expr {[lindex $vdd_rail 1] + 0.30}]
    save build/layout/srss_sa.mag
    return $east
}

# ROW
proc draw_ml_row {} {
    global cells pitch
    draw_tcam_cell
    set sa_width [draw_srss_sa]
    load ml_row -silent
    for {set i 0} {$i < $cells} {incr i} {
        box [fmt [expr {$i * $pitch}]] 0um [fmt [expr {$i * $pitch}]] 0um
        getcell tcam_cell child 0 0
    }
    set row_end [expr {$cells * $pitch - 0.15}]
    set sa_x [expr {$row_end + 0.20}]
    box [fmt $sa_x] 0um [fmt $sa_x] 0um
    getcell srss_sa child 0 0

    # rails and match line into the amplifier
    set yc [ml_y]
    set ts [expr {$yc + 0.15 + $::shield_gap}]
    rect m1 $row_end [up 3.22] [expr {$sa_x + 0.40}] [up 3.42]
    rect m1 $row_end [up 5.65] [expr {$sa_x + 0.40}] [up 5.95]
    rect m2 $row_end 0.80 [expr {$sa_x + 0.35}] 1.05
    rect m2 $row_end $ts [expr {$sa_x + 0.35}] [expr {$ts + 0.25}]
    rect m2 $row_end [expr {$yc - 0.15}] [expr {$sa_x + 0.30}] [expr {$yc + 0.15}]

    # PORTS
    set xl -0.15
    # Rail labels sit on Metal2 over a via, because labels drawn on the Metal1 rails made
    # the netlist writer of Magic 8.3 stall.
    foreach {name y} {VDD 5.80 WL 2.83} {
        via1 0.0 [up $y]
        port_label $name m2 0.0 [up $y] 0.30 0.50
    }
    port_label VSS m2 1.09 [up 2.65] 0.20 0.30
    port_label ML m2 [expr {$xl + 0.05}] [ml_y] 0.10 0.30
    set east [expr {$sa_x + $sa_width}]
    port_label PRE_N m2 [expr {$east - 0.05}] $::track(middle,PRE_N) 0.10 0.20
    port_label MLRST m2 [expr {$east - 0.05}] $::track(middle,MLRST) 0.10 0.20
    port_label CHK m2 [expr {$east - 0.05}] $::track(middle,CHK) 0.10 0.20
    port_label MLOUT m2 [expr {$sa_x + $::mlout_column}] $::track(upper,MLOUT) 0.20 0.20
    set ytop [expr {$::cell_height - 0.10}]
    for {set i 0} {$i < $cells} {incr i} {
        set ox [expr {$i * $pitch}]
        port_label SLB$i m3 [expr {$ox + 0.635}] $ytop 0.20 0.20
        port_label SL$i m3 [expr {$ox + 2.78 + 0.635}] $ytop 0.20 0.20
        port_label BL0_$i m3 [expr {$ox}] $ytop 0.20 0.20
        port_label BL0B_$i m3 [expr {$ox + 2.18}] $ytop 0.20 0.20
        port_label BL1_$i m3 [expr {$ox + 2.78}] $ytop 0.20 0.20
        port_label BL1B_$i m3 [expr {$ox + 2.78 + 2.18}] $ytop 0.20 0.20
    }
    save build/layout/ml_row.mag
}

proc port_label {name layer x y w h} {
    crect $layer $x $y $w $h
    label $name c $layer
}

file mkdir build/layout
foreach name {tcam_cell srss_sa ml_row} { file delete -force build/layout/$name.mag }
addpath build/layout
draw_ml_row
gds write build/layout/ml_row.gds
