#------------------------------------------------------------------------------
# ms_gcell.tcl: MoorStack gain cell, drawn with Magic
#------------------------------------------------------------------------------

#------------------------------------------------------------------------------
# Device sizes, one line a pair (as named in cells/ms_gcell.sch; um)
#------------------------------------------------------------------------------
# MOS: w and l of one finger, m fingers
set M1_w    5    ; set M1_l  0.13 ; set M1_m  22
set M2_w    5    ; set M2_l  0.13 ; set M2_m  20
set M3_w    5    ; set M3_l  0.13 ; set M3_m  20
set Mt_w    5    ; set Mt_l  0.2  ; set Mt_m  42
set Mb_w    5    ; set Mb_l  0.13 ; set Mb_m  2
set Ri2_w   0.5  ; set Ri2_l 85
set Ri3_w   0.5  ; set Ri3_l 170
set Ra3_w   0.5  ; set Ra3_l 113
set Rc_w    0.5  ; set Rc_l  34
set Ci2_w   22.6 ; set Ci2_l 22.6
set Ci3_w   5.5  ; set Ci3_l 5.5
set Cf3_w   11   ; set Cf3_l 11
set Ccm_w   20   ; set Ccm_l 20
set Rt_w    3    ; set Rt_l  9    ; set Rt_m  4

#------------------------------------------------------------------------------
# Drawing choices
#------------------------------------------------------------------------------
set unit_nf     5     ;# most fingers in one placed unit; fewer where m needs it
set dummy_nf    2     ;# fingers of each M1 end dummy
set unit_gap    0.8   ;# Activ gap between units
set bar_max     22    ;# longest rhigh bar; every resistor is drawn as an even number of bars
set bar_pitch   1.6
set gbus_h      0.6   ;# gate buses (M3)
set gbus_pitch  2.0   ;# wide gaps: the p and n gate nets move in opposition
set sbus_h      1.2   ;# source and drain buses (M3)
set sbus_pitch  1.8
set row_gap     2.0   ;# holds a substrate tap strip (LU.b: a tie within 20 um)
set trunks      4     ;# M4 straps between the buses of one net in two rows
set track_w     0.6   ;# M4 tracks of the gate networks, right of the rows
set track_pitch 1.4
set out_dir     [expr {[info exists env(LAYOUT_OUT)] ? $env(LAYOUT_OUT) : "build/layout"}]

#------------------------------------------------------------------------------
# Helpers
#------------------------------------------------------------------------------
proc g {v} { return [format %.3f [expr {round($v * 200.0) / 200.0}]] }

proc rect {layer x1 y1 x2 y2} {
    box [g $x1]um [g $y1]um [g $x2]um [g $y2]um
    paint $layer
}

# a via of at least 0.2 um, with 0.05 um of both metals around it
proc via {type metals x y {hw 0.1} {hh 0.1}} {
    foreach m $metals { rect $m [expr {$x - $hw - 0.05}] [expr {$y - $hh - 0.05}] \
                                [expr {$x + $hw + 0.05}] [expr {$y + $hh + 0.05}] }
    rect $type [expr {$x - $hw}] [expr {$y - $hh}] [expr {$x + $hw}] [expr {$y + $hh}]
}

# place a kit device so that its origin (the middle of its bounding box) lands on x, y
proc place {gen name x y params} {
    box [g $x]um [g $y]um [g $x]um [g $y]um
    magic::gencell $gen $name {*}$params
    select cell $name
    lassign [box values] x1 y1 x2 y2
    set dx [g [expr {$x - ($x1 + $x2) / 2.0}]]
    set dy [g [expr {$y - ($y1 + $y2) / 2.0}]]
    if {$dx > 0} { move e ${dx}um } elseif {$dx < 0} { move w [g [expr {-$dx}]]um }
    if {$dy > 0} { move n ${dy}um } elseif {$dy < 0} { move s [g [expr {-$dy}]]um }
    select clear
}

proc port_label {name layer x1 y1 x2 y2 index} {
    box [g $x1]um [g $y1]um [g $x2]um [g $y2]um
    label $name c $layer
    port make $index
}

proc inner_label {name layer x y} {
    box [g $x]um [g $y]um [g $x]um [g $y]um
    label $name c $layer
}

#------------------------------------------------------------------------------
# Transistor rows
#------------------------------------------------------------------------------
# A unit is one generated device of nf fingers, gate contacted at the bottom.
# Every source and drain column rises in Metal2 to its bus above the row, the
# gate falls in Metal2 to its bus below the row. Buses are Metal3, keyed
# ROW.NET in bus_y, and run 1 um past the row at both ends.

proc unit_width {nf l} { return [expr {$nf * ($l + 0.38) + 0.3}] }

proc bus {key y h x1 x2} {
    global bus_y
    dict set bus_y $key [list $y $h $x1 $x2]
    rect metal3 $x1 [expr {$y - $h / 2.0}] $x2 [expr {$y + $h / 2.0}]
}

# units: list of {name nf l gate drain source}; returns the row's top edge
proc draw_row {tag units w ybottom gnets snets} {
    global unit_gap gbus_h gbus_pitch sbus_h sbus_pitch bus_y row_gap
    set ng [llength $gnets]
    set ns [llength $snets]
    set cy [expr {$ybottom + ($ng - 1) * $gbus_pitch + $gbus_h / 2.0 + 1.3 + $w / 2.0}]

    set total 0.0
    foreach u $units { set total [expr {$total + [unit_width [lindex $u 1] [lindex $u 2]] + $unit_gap}] }
    set x [expr {-($total - $unit_gap) / 2.0}]

    set i 0
    foreach n $gnets {
        bus $tag.$n [expr {$cy - $w / 2.0 - 1.3 - $i * $gbus_pitch}] $gbus_h [expr {$x - 1.0}] [expr {-$x + 1.0}]
        incr i
    }
    set j 0
    foreach n $snets {
        bus $tag.$n [expr {$cy + $w / 2.0 + 1.5 + $j * $sbus_pitch}] $sbus_h [expr {$x - 1.0}] [expr {-$x + 1.0}]
        incr j
    }

    foreach u $units {
        lassign $u name nf l gate drain source
        set uw [unit_width $nf $l]
        set ux [expr {$x + $uw / 2.0}]
        place sg13g2::sg13_lv_nmos $name $ux $cy [list w $w l $l nf $nf guard 0 topc 0 botc 1 \
            conn_gates 1 viagate 0 viasrc 0 viadrn 0]
        set pitch [expr {$l + 0.38}]

        # source and drain columns: Metal1 over the fingers, Metal2 only above the
        # Activ, because full Metal2 straps doubled the drain-source coupling
        set yv [expr {$cy + $w / 2.0 + 0.35}]
        for {set k 0} {$k <= $nf && $gate ne "vss"} {incr k} {
            set cx [expr {$ux + ($k - $nf / 2.0) * $pitch}]
            set net [expr {$k % 2 ? $drain : $source}]
            set yb [lindex [dict get $bus_y $tag.$net] 0]
            rect metal1 [expr {$cx - 0.15}] [expr {$cy + $w / 2.0 - 0.2}] [expr {$cx + 0.15}] [expr {$yv + 0.15}]
            rect via1 [expr {$cx - 0.1}] [expr {$yv - 0.1}] [expr {$cx + 0.1}] [expr {$yv + 0.1}]
            rect metal2 [expr {$cx - 0.15}] [expr {$yv - 0.15}] [expr {$cx + 0.15}] [expr {$yb + 0.15}]
            rect via2 [expr {$cx - 0.1}] [expr {$yb - 0.1}] [expr {$cx + 0.1}] [expr {$yb + 0.1}]
        }

        # gate: a Metal1 pad under the generator's gate strap, then down to the bus
        if {$gate eq "vss"} {
            # dummy: every column and the gate strapped in Metal1 down to the tap strip
            for {set k 0} {$k <= $nf} {incr k} {
                set cx [expr {$ux + ($k - $nf / 2.0) * $pitch}]
                rect metal1 [expr {$cx - 0.15}] [expr {$cy - $w / 2.0 - 0.205}] [expr {$cx + 0.15}] [expr {$cy - $w / 2.0 + 0.2}]
            }
            rect metal1 [expr {$ux - 0.15}] [expr {$ybottom - $row_gap / 2.0}] [expr {$ux + 0.15}] [expr {$cy - $w / 2.0 - 0.1}]
        } else {
            set yv [expr {$cy - $w / 2.0 - 0.4}]
            rect metal1 [expr {$ux - 0.2}] [expr {$cy - $w / 2.0 - 0.6}] [expr {$ux + 0.2}] [expr {$cy - $w / 2.0 - 0.2}]
            via via1 {metal1 metal2} $ux $yv
            set yb [lindex [dict get $bus_y $tag.$gate] 0]
            rect metal2 [expr {$ux - 0.15}] [expr {$yb - 0.15}] [expr {$ux + 0.15}] [expr {$yv + 0.15}]
            rect via2 [expr {$ux - 0.1}] [expr {$yb - 0.1}] [expr {$ux + 0.1}] [expr {$yb + 0.1}]
        }
        set x [expr {$x + $uw + $unit_gap}]
    }
    return [expr {$cy + $w / 2.0 + 1.5 + ($ns - 1) * $sbus_pitch + $sbus_h / 2.0}]
}

# M4 strap between two buses, at x
proc strap {a b x {wd 1.0}} {
    global bus_y
    lassign [dict get $bus_y $a] y1 h1
    lassign [dict get $bus_y $b] y2 h2
    rect metal4 [expr {$x - $wd / 2}] [expr {min($y1 - $h1 / 2, $y2 - $h2 / 2)}] \
                [expr {$x + $wd / 2}] [expr {max($y1 + $h1 / 2, $y2 + $h2 / 2)}]
    foreach {y h} [list $y1 $h1 $y2 $h2] {
        rect via3 [expr {$x - $wd / 2 + 0.1}] [expr {$y - $h / 2 + 0.1}] [expr {$x + $wd / 2 - 0.1}] [expr {$y + $h / 2 - 0.1}]
    }
}

# a bus run on in Metal3 to x, with a via onto the M4 track there
proc to_track {key x} {
    global bus_y track_w
    lassign [dict get $bus_y $key] y h x1 x2
    rect metal3 $x2 [expr {$y - $h / 2.0}] [expr {$x + $track_w / 2.0}] [expr {$y + $h / 2.0}]
    set hh [expr {min($h, $track_w) / 2.0 - 0.1}]
    rect via3 [expr {$x - $track_w / 2.0 + 0.1}] [expr {$y - $hh}] [expr {$x + $track_w / 2.0 - 0.1}] [expr {$y + $hh}]
}

#------------------------------------------------------------------------------
# Cell
#------------------------------------------------------------------------------
load ms_gcell -silent
drc off
set bus_y [dict create]

# fingers per unit: unit_nf, or the largest smaller count that divides m
# M1p and M1n take an even number of units each, so that ABBA is common-centroid
foreach dev {M1 M2 M3 Mt Mb} {
    set ng [set ${dev}_m]
    set nf $unit_nf
    while {$ng % $nf || ($dev eq "M1" && ($ng / $nf) % 2)} { incr nf -1 }
    set nf$dev $nf
    set n$dev [expr {$ng / $nf}]
    set fw$dev [expr {double([set ${dev}_w])}]
}
if {abs($fwMb - $fwM1) > 1e-6} { error "Mb shares the M1 row: its finger width must be M1's" }

# ---- substrate ties: a rail under the tail row, strapped up to Metal3, and a
# strip between rows, joined to the rail by Metal1 at both ends ----
set rail_y 2.0
set tap_y {}

# ---- Mt: tail, one device on the axis ----
set units {}
for {set i 0} {$i < $nMt} {incr i} { lappend units [list Mt_$i $nfMt $Mt_l vt st vss] }
set y [draw_row Mt $units $fwMt 4.0 {vt} {vss st}]

# ---- Rt: the tail resistor, one rsil bar above the tail row at each of its straps ----
# The kit's bar carries its terminals in Metal2 across its ends (0.29 um high, 0.35 um in from the
# ends of its poly). The lower end meets the tail drain bus st by a Metal2 sheet, the upper end a
# Metal3 pad that an M4 strap takes up to the M1 row's s bus.
set rt_h  [expr {$Rt_l + 0.7}]
set rt_yc [expr {$y + 1.2 + $rt_h / 2.0}]
lassign [dict get $bus_y Mt.st] yst hst xst1 xst2
set seg [expr {($xst2 - $xst1 - 2.0) / $Rt_m}]
set rt_x {}
for {set t 0} {$t < $Rt_m} {incr t} {
    set xr [expr {$xst1 + 1.0 + ($t + 0.5) * $seg}]
    lappend rt_x $xr
    place sg13g2::rsil Rt_$t $xr $rt_yc [list w $Rt_w l $Rt_l nx 1 bar 1 guard 0]
    set hw [expr {$Rt_w / 2.0 - 0.07}]
    set ylo [expr {$rt_yc - $rt_h / 2.0 + 0.35}]
    set yhi [expr {$rt_yc + $rt_h / 2.0 - 0.35}]
    rect metal2 [expr {$xr - $hw}] [expr {$yst - 0.4}] [expr {$xr + $hw}] [expr {$ylo - 0.1}]
    rect via2 [expr {$xr - $hw + 0.1}] [expr {$yst + 0.32}] [expr {$xr + $hw - 0.1}] [expr {$yst + 0.52}]
    rect metal2 [expr {$xr - $hw}] [expr {$yhi - 0.3}] [expr {$xr + $hw}] [expr {$yhi + 0.35}]
    # Metal1 over each contact bar by 0.05 um all round (CntB.h1), which the kit's bar leaves short
    foreach yb [list [expr {$ylo - 0.33}] [expr {$yhi + 0.07}]] {
        rect metal1 [expr {$xr - $Rt_w / 2.0 + 0.02}] $yb [expr {$xr + $Rt_w / 2.0 - 0.02}] [expr {$yb + 0.26}]
    }
    bus Rt.s$t [expr {$yhi}] 0.6 [expr {$xr - $hw}] [expr {$xr + $hw}]
    rect via2 [expr {$xr - $hw + 0.1}] [expr {$yhi - 0.2}] [expr {$xr + $hw - 0.1}] [expr {$yhi + 0.2}]
}
set y [expr {$rt_yc + $rt_h / 2.0 + 0.3}]

# ---- M1p/M1n: ABBA, dummies at the ends, bleed devices outside them ----
set units {}
for {set i 0} {$i < $nMb} {incr i} { lappend units [list Mbp_$i $nfMb $Mb_l vcm x1p s] }
lappend units [list D1_0 $dummy_nf $M1_l vss vss vss]
set a 0 ; set b 0
for {set i 0} {$i < 2 * $nM1} {incr i} {
    if {$i % 4 == 0 || $i % 4 == 3} {
        lappend units [list M1p_$a $nfM1 $M1_l gp x1p s] ; incr a
    } else {
        lappend units [list M1n_$b $nfM1 $M1_l gn x1n s] ; incr b
    }
}
lappend units [list D1_1 $dummy_nf $M1_l vss vss vss]
for {set i 0} {$i < $nMb} {incr i} { lappend units [list Mbn_$i $nfMb $Mb_l vcm x1n s] }
lappend tap_y [expr {$y + $row_gap / 2.0}]
set y [draw_row M1 $units $fwM1 [expr {$y + $row_gap}] {gp gn vcm} {s x1p x1n}]

# ---- M2p/M2n interdigitated ----
set units {}
for {set i 0} {$i < $nM2} {incr i} {
    lappend units [list M2p_$i $nfM2 $M2_l g2p x2p x1p]
    lappend units [list M2n_$i $nfM2 $M2_l g2n x2n x1n]
}
lappend tap_y [expr {$y + $row_gap / 2.0}]
set y [draw_row M2 $units $fwM2 [expr {$y + $row_gap}] {g2p g2n} {x1p x1n x2p x2n}]

# ---- M3p/M3n interdigitated; M3p drives dn, M3n drives dp ----
set units {}
for {set i 0} {$i < $nM3} {incr i} {
    lappend units [list M3p_$i $nfM3 $M3_l g3p dn x2p]
    lappend units [list M3n_$i $nfM3 $M3_l g3n dp x2n]
}
lappend tap_y [expr {$y + $row_gap / 2.0}]
set y_top [draw_row M3 $units $fwM3 [expr {$y + $row_gap}] {g3p g3n} {x2p x2n dn dp}]

# ---- substrate rail ----
set half 0.0
dict for {key v} $bus_y { set half [expr {max($half, -[lindex $v 2])}] }
rect psd   [expr {-$half}] [expr {$rail_y - 1.2}] $half [expr {$rail_y - 0.6}]
rect psc   [expr {-$half + 0.2}] [expr {$rail_y - 0.98}] [expr {$half - 0.2}] [expr {$rail_y - 0.82}]
rect metal1 [expr {-$half}] [expr {$rail_y - 1.25}] $half [expr {$rail_y + 0.35}]
rect via1  [expr {-$half + 0.2}] [expr {$rail_y - 0.3}] [expr {$half - 0.2}] [expr {$rail_y - 0.1}]
rect metal2 [expr {-$half}] [expr {$rail_y - 0.45}] $half [expr {$rail_y + 0.95}]
rect via2  [expr {-$half + 0.2}] [expr {$rail_y + 0.5}] [expr {$half - 0.2}] [expr {$rail_y + 0.7}]
bus rail.vss [expr {$rail_y + 0.6}] 0.7 [expr {-$half}] $half
foreach yt $tap_y {
    rect psd   [expr {-$half}] [expr {$yt - 0.3}] $half [expr {$yt + 0.3}]
    rect psc   [expr {-$half + 0.2}] [expr {$yt - 0.08}] [expr {$half - 0.2}] [expr {$yt + 0.08}]
    rect metal1 [expr {-$half - 0.9}] [expr {$yt - 0.25}] [expr {$half + 0.9}] [expr {$yt + 0.25}]
}
foreach side {-1 1} {
    set xa [expr {$side * ($half + 0.3)}]
    set xb [expr {$side * ($half + 0.9)}]
    rect metal1 [expr {min($xa, $xb)}] [expr {$rail_y - 1.25}] [expr {max($xa, $xb)}] [expr {[lindex $tap_y end] + 0.25}]
}
rect metal1 [expr {-$half - 0.9}] [expr {$rail_y - 1.25}] [expr {$half + 0.9}] [expr {$rail_y - 0.6}]

# ---- straps between rows ----
proc straps {a b n slot nslots} {
    global bus_y trunks
    set x1 [expr {max([lindex [dict get $bus_y $a] 2], [lindex [dict get $bus_y $b] 2]) + 1.0}]
    set x2 [expr {min([lindex [dict get $bus_y $a] 3], [lindex [dict get $bus_y $b] 3]) - 1.0}]
    set seg [expr {($x2 - $x1) / $n}]
    for {set t 0} {$t < $n} {incr t} {
        strap $a $b [expr {$x1 + ($t + 0.5) * $seg + ($slot - ($nslots - 1) / 2.0) * 1.6}]
    }
}
straps rail.vss Mt.vss $trunks 0 2
for {set t 0} {$t < $Rt_m} {incr t} { strap Rt.s$t M1.s [lindex $rt_x $t] }
straps M1.x1p M2.x1p $trunks 0 4
straps M1.x1n M2.x1n $trunks 1 4
straps M2.x2p M3.x2p $trunks 2 4
straps M2.x2n M3.x2n $trunks 3 4

#------------------------------------------------------------------------------
# Gate bias network
#------------------------------------------------------------------------------
# R_i, Ra3 and Rc are rhigh bars above the rows, in series, joined in Metal2 at alternate ends, so
# that both ends of a chain are at the bottom; there each end drops in Metal2
# to its Metal3 line. Lines and row buses reach the gate networks' M4 tracks,
# right of the rows. The MIM capacitors are stacked right of the tracks, their
# top plates brought over to the tracks in TopMetal1. The tail node s has a
# track of its own beside vss, for Ccm's bottom plate.

set track_nets {g3p g2p gp vcm gn g2n g3n s vss}
set x_track [expr {$half + 2.0}]
foreach n $track_nets {
    dict set track_x $n $x_track
    dict set track_y $n {}
    set x_track [expr {$x_track + $track_pitch}]
}
set x_vss [expr {[dict get $track_x vss] + 0.7}]
dict set track_x vss $x_vss

proc track_reach {net y} {
    global track_y
    dict lappend track_y $net $y
}

# ---- resistor chains, above the rows ----
set chains [list \
    [list Ri3p $Ri3_w $Ri3_l vg3 g3p] [list Ri2p $Ri2_w $Ri2_l vg2 g2p] [list Ra3p $Ra3_w $Ra3_l dn g3p] \
    [list Rcp $Rc_w $Rc_l gp vcm]    [list Rcn $Rc_w $Rc_l vcm gn] \
    [list Ra3n $Ra3_w $Ra3_l g3n dp] [list Ri2n $Ri2_w $Ri2_l g2n vg2] [list Ri3n $Ri3_w $Ri3_l g3n vg3]]
set line_nets {dn dp g3p g3n g2p gp vcm gn g2n vg2 vg3}
set nlines [llength $line_nets]
set y_cf3 [expr {$y_top + 2.0}]
set y_lines [expr {$y_cf3 + $Cf3_l + 1.2 + 2.5}]
set y_rbottom [expr {$y_lines + ($nlines - 1) * $gbus_pitch + $gbus_h / 2.0 + 1.2}]
set nbars 0
foreach c $chains {
    lassign $c name w l
    incr nbars [expr {2 * int(ceil($l / (2.0 * $bar_max)))}]
}
set x [expr {-($nbars - 1) * $bar_pitch / 2.0}]
set ends {}
set y_rtop $y_rbottom
foreach c $chains {
    lassign $c name w l net_a net_b
    set n [expr {2 * int(ceil($l / (2.0 * $bar_max)))}]
    set lb [expr {double($l) / $n}]
    set yc [expr {$y_rbottom + $lb / 2.0 + 0.43}]
    set ytop [expr {$yc + $lb / 2.0}]
    set ybot [expr {$yc - $lb / 2.0}]
    set y_rtop [expr {max($y_rtop, $ytop + 0.43)}]
    for {set i 0} {$i < $n} {incr i} {
        place sg13g2::rhigh ${name}_$i [expr {$x + $i * $bar_pitch}] $yc [list w $w l [g $lb] nx 1 bar 0 guard 0]
        if {$i < $n - 1} {
            set xa [expr {$x + $i * $bar_pitch - 0.18}]
            set xb [expr {$x + ($i + 1) * $bar_pitch + 0.18}]
            if {$i % 2 == 0} {
                rect metal2 $xa [expr {$ytop + 0.055}] $xb [expr {$ytop + 0.425}]
            } else {
                rect metal2 $xa [expr {$ybot - 0.425}] $xb [expr {$ybot - 0.055}]
            }
        }
    }
    lappend ends [list $net_a $x $ybot] [list $net_b [expr {$x + ($n - 1) * $bar_pitch}] $ybot]
    set x [expr {$x + $n * $bar_pitch}]
}

# ---- lines between the rows and the resistors ----
set k 0
foreach n $line_nets {
    set yl [expr {$y_lines + $k * $gbus_pitch}]
    set xs {}
    foreach e $ends {
        lassign $e net xe ybot
        if {$net ne $n} continue
        lappend xs $xe
        rect metal2 [expr {$xe - 0.15}] [expr {$yl - 0.15}] [expr {$xe + 0.15}] [expr {$ybot - 0.1}]
        rect via2 [expr {$xe - 0.1}] [expr {$yl - 0.1}] [expr {$xe + 0.1}] [expr {$yl + 0.1}]
    }
    set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.5}]
    set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.5}]
    bus res.$n $yl $gbus_h $x1 $x2
    if {[dict exists $track_x $n]} {
        to_track res.$n [dict get $track_x $n]
        track_reach $n $yl
    }
    incr k
}

# ---- row buses to the tracks ----
foreach key {M1.gp M1.gn M1.vcm M1.s M2.g2p M2.g2n M3.g3p M3.g3n rail.vss} {
    set n [lindex [split $key .] 1]
    to_track $key [dict get $track_x $n]
    track_reach $n [lindex [dict get $bus_y $key] 0]
}

# ---- Ra3 and Cf3: the drain's share of G3, on a short strap from each drain bus ----
# Each Cf3 sits over its drain's strap, just above the M3 row, at the Ra3 end
# that meets the drain: the bottom plate drops by Via4 onto the strap and the
# top plate rises in TopMetal1 to the G3 line. Both sides are mirror images,
# so the drain taps carry equal wiring.
# The Ra3 ends move with the resistor lengths: a cap is pushed out from the
# axis, its line run on to it, when they come too close to keep the two apart.
foreach {net gate} {dn g3p dp g3n} {
    foreach e $ends { if {[lindex $e 0] eq $net} { set xe [lindex $e 1] } }
    set side [expr {$xe < 0 ? -1 : 1}]
    set xd [expr {$side * max(abs($xe), $Cf3_w / 2.0 + 1.6)}]
    lassign [dict get $bus_y M3.$net] yb hb xb1 xb2
    if {abs($xd) > $xb2 - 0.5} { error "Cf3 on $net lies beyond the drain bus: shorten the Ra3 bars or widen the rows" }
    lassign [dict get $bus_y res.$net] yl hl
    rect metal3 [expr {min($xe, $xd) - 0.5}] [expr {$yl - $hl / 2.0}] [expr {max($xe, $xd) + 0.5}] [expr {$yl + $hl / 2.0}]
    strap M3.$net res.$net $xd

    set hy [expr {$Cf3_l / 2.0 + 0.6}]
    set yc [expr {$y_cf3 + $hy}]
    place sg13g2::cap_cmim Cf3[string index $gate end] $xd $yc [list w $Cf3_w l $Cf3_l]
    rect metal5 [expr {$xd - 0.6}] [expr {$y_cf3 - 1.0}] [expr {$xd + 0.6}] [expr {$y_cf3 + 1.5}]
    rect via4 [expr {$xd - 0.3}] [expr {$y_cf3 - 0.8}] [expr {$xd + 0.3}] [expr {$y_cf3 - 0.2}]

    set yg [lindex [dict get $bus_y res.$gate] 0]
    rect metal6 [expr {$xd - 0.9}] [expr {$yc + $Cf3_l / 2.0 - 0.7}] [expr {$xd + 0.9}] [expr {$yg + 0.9}]
    rect metal5 [expr {$xd - 0.9}] [expr {$yg - 0.9}] [expr {$xd + 0.9}] [expr {$yg + 0.9}]
    rect via5 [expr {$xd - 0.31}] [expr {$yg - 0.31}] [expr {$xd + 0.31}] [expr {$yg + 0.31}]
    rect metal4 [expr {$xd - 0.65}] [expr {$yg - 0.65}] [expr {$xd + 0.65}] [expr {$yg + 0.65}]
    rect via4 [expr {$xd - 0.3}] [expr {$yg - 0.3}] [expr {$xd + 0.3}] [expr {$yg + 0.3}]
    rect via3 [expr {$xd - 0.1}] [expr {$yg - 0.1}] [expr {$xd + 0.1}] [expr {$yg + 0.1}]
}

# ---- MIM capacitors: bottom plates on vss (Ccm's on s), top plates to the tracks ----
set x_cap_left [expr {$x_vss + 2.0}]
# C_i3 are the most sensitive to wiring capacitance: they go on top, nearest their resistors
set y [expr {$rail_y - 1.25}]
foreach c [list [list Ci2p $Ci2_w $Ci2_l g2p vss] [list Ccm $Ccm_w $Ccm_l vcm s] [list Ci2n $Ci2_w $Ci2_l g2n vss] \
                [list Ci3p $Ci3_w $Ci3_l g3p vss] [list Ci3n $Ci3_w $Ci3_l g3n vss]] {
    lassign $c name w l net bot
    set hx [expr {$w / 2.0 + 0.6}]
    set hy [expr {$l / 2.0 + 0.6}]
    set xc [expr {$x_cap_left + $hx}]
    set yc [expr {$y + $hy}]
    place sg13g2::cap_cmim $name $xc $yc [list w $w l $l]

    # bottom plate over its track (vss, or s left of it, passed over without a via)
    set xb [dict get $track_x $bot]
    set hv [expr {$bot eq "vss" ? 0.5 : $track_w / 2.0 - 0.1}]
    rect metal5 [expr {$xb - 0.9}] [expr {$yc - $hy}] [expr {$xc - $hx + 0.1}] [expr {$yc + $hy}]
    rect via4 [expr {$xb - $hv}] [expr {$yc - $hy + 0.3}] [expr {$xb + $hv}] [expr {$yc + $hy - 0.3}]
    track_reach $bot $yc

    # top plate to its track: TopMetal1, TopVia1, a Metal5 island, Via4
    set xt [dict get $track_x $net]
    rect metal6 [expr {$xt - 0.9}] [expr {$yc - 0.9}] [expr {$xc - $w / 2.0 + 0.2 + 0.5}] [expr {$yc + 0.9}]
    rect metal5 [expr {$xt - 0.9}] [expr {$yc - 0.9}] [expr {$xt + 0.9}] [expr {$yc + 0.9}]
    rect via5 [expr {$xt - 0.31}] [expr {$yc - 0.31}] [expr {$xt + 0.31}] [expr {$yc + 0.31}]
    rect metal4 [expr {$xt - 0.65}] [expr {$yc - 0.65}] [expr {$xt + 0.65}] [expr {$yc + 0.65}]
    rect via4 [expr {$xt - 0.3}] [expr {$yc - 0.3}] [expr {$xt + 0.3}] [expr {$yc + 0.3}]
    track_reach $net $yc
    set y [expr {$y + 2 * $hy + 1.5}]
}

# ---- tracks ----
foreach n $track_nets {
    set ys [dict get $track_y $n]
    set xt [dict get $track_x $n]
    set wd [expr {$n eq "vss" ? 2.0 : $track_w}]
    rect metal4 [expr {$xt - $wd / 2.0}] [expr {[tcl::mathfunc::min {*}$ys] - 0.3}] \
                [expr {$xt + $wd / 2.0}] [expr {[tcl::mathfunc::max {*}$ys] + 0.3}]
}

#------------------------------------------------------------------------------
# Ports and inner net names
#------------------------------------------------------------------------------
set index 1
foreach {name key} {gp M1.gp gn M1.gn dp M3.dp dn M3.dn vg2 res.vg2 vg3 res.vg3 vt Mt.vt vss rail.vss} {
    lassign [dict get $bus_y $key] yb h x1
    port_label $name metal3 $x1 [expr {$yb - $h / 2.0}] [expr {$x1 + 1.0}] [expr {$yb + $h / 2.0}] $index
    incr index
}
foreach {name key} {s M1.s st Mt.st x1p M1.x1p x1n M1.x1n x2p M2.x2p x2n M2.x2n \
                    g2p M2.g2p g2n M2.g2n g3p M3.g3p g3n M3.g3n vcm M1.vcm} {
    lassign [dict get $bus_y $key] yb h x1
    inner_label $name metal3 [expr {$x1 + 0.5}] $yb
}

#------------------------------------------------------------------------------
# Write
#------------------------------------------------------------------------------
select top cell
file mkdir $out_dir
gds write $out_dir/ms_gcell_magic.gds
quit -noprompt
