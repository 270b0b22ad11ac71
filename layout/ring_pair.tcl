# sizes in um, as in cells/delay_cell.sch and src/ring.spice
# controlled source: two series segments a stage
set wc 2.0;   set lc 8.0
# steering pair, diode load, latch load
set wsy 2.0;  set lsy 1.0
set wdy 1.0;  set ldy 8.0
set wxy 1.2;  set lxy 8.0
set cw 4.6
# reset of stage 1
set wrn 1.0;  set lrn 0.5
# shifter inverter, as in cells/shifter.sch
set wsh 2.0;  set lsh 0.45

if {![info exists gds_out]} { set gds_out build/gds/ring_pair.gds }

# spine pitch and the gap between stacked devices
set pitch 0.7
set gap 0.5

drc off
snap internal
crashbackups stop
cellname rename (UNNAMED) ring_pair
edit

proc g {v} { return [format %.3f [expr {round($v / 0.005) * 0.005}]] }

# ring B is ring A turned by 180 degrees about the origin, drawn by the same code
set turn 0
proc tx {x} { return [expr {$::turn ? -$x : $x}] }
proc ty {y} { return [expr {$::turn ? -$y : $y}] }
proc R {layer x1 y1 x2 y2} {
    set x1 [tx $x1]
    set x2 [tx $x2]
    set y1 [ty $y1]
    set y2 [ty $y2]
    box values [g [expr {min($x1,$x2)}]]um [g [expr {min($y1,$y2)}]]um \
        [g [expr {max($x1,$x2)}]]um [g [expr {max($y1,$y2)}]]um
    paint $layer
}
proc hwire {layer x1 x2 y h} { R $layer $x1 [expr {$y - $h/2.0}] $x2 [expr {$y + $h/2.0}] }
proc vwire {layer y1 y2 x w} { R $layer [expr {$x - $w/2.0}] $y1 [expr {$x + $w/2.0}] $y2 }
proc V {type x y} {
    set h [expr {$type eq "via5" ? 0.31 : 0.1}]
    R $type [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}
proc pad {layer x y} { R $layer [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}] }
proc stack {x y from to} {
    # vias from metal $from up to metal $to, with pads on the metals between
    for {set m $from} {$m < $to} {incr m} {
        if {$m > $from} { pad m$m $x $y }
        V via$m $x $y
    }
}
proc label_at {name layer x y} {
    R $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    label $name c $layer
    port make
}

# device cells from the kit's generators, one per size
set cells [dict create]
proc device {type w l} {
    global cells
    set key $type/$w/$l
    if {![dict exists $cells $key]} {
        box values 0 0 0 0
        if {$type eq "cap_cmim"} {
            magic::gencell sg13g2::cap_cmim gen w $w l $l
        } else {
            magic::gencell sg13g2::$type gen w $w l $l nf 1 m 1 viasrc 0 viadrn 0 viagate 0
        }
        select cell gen
        set def [lindex [lindex [what -list] 2] 0 1]
        delete
        set name ${type}_[dict size $cells]
        cellname rename $def $name
        dict set cells $key $name
    }
    return [dict get $cells $key]
}
proc place {type w l x y {orient 0}} {
    box values 0 0 0 0
    getcell [device $type $w $l] $orient child 0 0 parent [g [tx $x]]um [g [ty $y]]um
}

# columns: spine x by net, connection heights by net
proc column {x left right} {
    global col
    array unset col
    set col(x) $x
    set i 0
    foreach n $left { set col(sx,$n) [expr {$x - $::s0 - $i * $::pitch}]; set col(sy,$n) {}; incr i }
    set i 0
    foreach n $right { set col(sx,$n) [expr {$x + $::s0 + $i * $::pitch}]; set col(sy,$n) {}; incr i }
    set col(nets) [concat $left $right]
}
proc touch {net y} { global col; lappend col(sy,$net) $y }
proc stub {net y h xfrom} {
    global col
    set xs $col(sx,$net)
    set end [expr {$xs < $xfrom ? $xs - 0.2 : $xs + 0.2}]
    hwire m1 $xfrom $end $y $h
    V via1 $xs $y
    touch $net $y
}
proc spines {} {
    global col
    foreach n $col(nets) {
        if {[llength $col(sy,$n)] == 0} continue
        set ys [lsort -real $col(sy,$n)]
        # short spines still need the metal2 area
        set grow [expr {max(0.2, 0.35 - ([lindex $ys end] - [lindex $ys 0]) / 2.0)}]
        vwire m2 [expr {[lindex $ys 0] - $grow}] [expr {[lindex $ys end] + $grow}] $col(sx,$n) 0.3
    }
}

# a device lying along x: terminals left and right, gate strip above
proc hdev {type w l yc left right gate} {
    global col
    set x $col(x)
    place $type $w $l $x $yc
    set t [expr {$l / 2.0 + 0.19}]
    stub $left $yc 0.3 [expr {$x - $t}]
    stub $right $yc 0.3 [expr {$x + $t}]
    set yg [expr {$yc + $w / 2.0 + 0.22}]
    stub $gate $yg 0.21 $x
    # the short gate strips alone miss the metal1 area rule
    foreach s {1 -1} {
        R m1 [expr {$x - $l / 2.0 + 0.06}] [expr {$yc + $s * ($w / 2.0 + 0.115)}] \
            [expr {$x + $l / 2.0 - 0.06}] [expr {$yc + $s * ($w / 2.0 + 0.525)}]
    }
}
# a device standing along y: terminals at both ends, gate strips at the sides
proc vdev {type w l yc top bottom gate gate_side} {
    global col
    set x $col(x)
    place $type $w $l $x $yc 90
    set ye [expr {$l / 2.0 + 0.35}]
    stub $top [expr {$yc + $ye}] 0.3 $x
    stub $bottom [expr {$yc - $ye}] 0.3 $x
    set xg [expr {$x + $gate_side * ($w / 2.0 + 0.22)}]
    if {abs($col(sx,$gate) - $x) < $w / 2.0 + 0.22 && $l < 0.6} { error "gate stub of a short device crosses its terminals" }
    stub $gate $yc 0.3 $xg
    if {$l < 0.8} {
        foreach side {1 -1} {
            hwire m1 [expr {$x + $side * ($w / 2.0 + 0.115)}] [expr {$x + $side * ($w / 2.0 + 0.6)}] $yc 0.3
        }
    }
}
proc tap {type net yc} {
    global col
    set x $col(x)
    set diff [dict get {hvnsc hvnsd hvpsc hvpsd} $type]
    R $diff [expr {$x - 0.5}] [expr {$yc - 0.25}] [expr {$x + 0.5}] [expr {$yc + 0.25}]
    R $type [expr {$x - 0.4}] [expr {$yc - 0.15}] [expr {$x + 0.4}] [expr {$yc + 0.15}]
    stub $net $yc 0.3 $x
}
# stack items upwards from y0; an item is {hdev type w l left right gate},
# {vdev type w l top bottom gate side} or {tap type net}
proc item_height {item} {
    switch [lindex $item 0] {
        hdev { return [expr {[lindex $item 2] + 1.05}] }
        vdev { return [expr {[lindex $item 3] + 1.0}] }
        tap { return 0.5 }
    }
}
proc stack_items {y0 items} {
    set y $y0
    foreach item $items {
        set h [item_height $item]
        set yc [expr {$y + $h / 2.0}]
        if {[lindex $item 0] eq "tap"} {
            tap {*}[lrange $item 1 end] $yc
        } else {
            [lindex $item 0] {*}[linsert [lrange $item 1 end] 3 $yc]
        }
        set y [expr {$y + $h + $::gap}]
    }
    return [expr {$y - $::gap}]
}
proc stack_height {items} {
    set y [expr {-$::gap}]
    foreach item $items { set y [expr {$y + [item_height $item] + $::gap}] }
    return $y
}

# column contents; a half is one output of one stage, the stage's controlled source sits in the array
# halves left to right: stage 2, stage 1 (the ring output, with the reset between its halves), stage 3
set half_stage {1 1 0 0 2 2}
set names {{osc n1b} {n2 n2b} {n3 n3b}}
proc half_nets {h} {
    global names half_stage
    set k [lindex $half_stage $h]
    set p [expr {$h % 2}]
    set out [lindex $names $k $p]
    set other [lindex $names $k [expr {1 - $p}]]
    set in [lindex $names [expr {($k + 2) % 3}] $p]
    return [list $out $in $other]
}
proc half_pmos {h} {
    global wsy lsy
    lassign [half_nets $h] out in other
    return [list [list hdev sg13_hv_pmos $wsy $lsy tail $out $in]]
}
proc half_nmos {h} {
    global wdy ldy wxy lxy
    lassign [half_nets $h] out in other
    return [list [list vdev sg13_hv_nmos $wdy $ldy $out vss $out 1] \
                [list tap hvpsc vss] \
                [list vdev sg13_hv_nmos $wxy $lxy $out vss $other -1]]
}
set reset_nmos [list [list hdev sg13_hv_nmos $wrn $lrn osc vss hold]]

# spine offset from a column centre, past the widest device
set s0 0.0
foreach {w l} [list $wsy $lsy $wrn $lrn] { set s0 [expr {max($s0, $l / 2.0 + 0.34)}] }
foreach w [list $wdy $wxy] { set s0 [expr {max($s0, $w / 2.0 + 0.37)}] }
set s0 [expr {ceil(($s0 + 0.55) / 0.1) * 0.1}]
set half_pitch [expr {2 * ceil(max($s0 + 2 * $pitch + 0.4, $cw / 2.0 + 0.8) / 0.1) * 0.1}]
set reset_width [expr {2 * ($s0 + 0.15 + 0.5)}]

# control array: each ring's stage source is a column of two series segments, seven slots and two end dummies
set slot_pitch [expr {2 * ceil(($wc / 2.0 + 0.42 + 0.4) / 0.1) * 0.1}]
set yq [expr {$lc / 2.0 + 0.34 + 0.4}]
set yav [expr {$yq + $lc / 2.0 + 0.19}]
set ygate [expr {$yav + 0.7}]
set yland [expr {$ygate + 0.8}]
set yrow [expr {$yland + 0.6}]
set gs [expr {$wc / 2.0 + 0.22}]
# ring A's stage sources sit in slots 1, 5 and 6 (stages 2, 1, 3), ring B's in the turned slots 7, 3 and 2
set slot_of_stage {5 1 6}
proc xslot {j} { return [expr {($j - 4) * $::slot_pitch}] }

# rows: pmos band, ntap line, well edge, ring tracks, ptap line, nmos band
set pmos_height [stack_height [half_pmos 0]]
set nmos_height [expr {max([stack_height [half_nmos 0]], [stack_height $reset_nmos])}]
set track_pitch 1.2
set tracks {osc n1b n2 n2b n3 n3b}
set yntap [expr {$yrow + $pmos_height + $gap + 0.25}]
set nwtop [expr {$yntap + 0.25 + 0.62}]
set ytrack [expr {$nwtop + 0.6}]
proc ytrack_of {net} { return [expr {$::ytrack + $::track_pitch * [lsearch $::tracks $net]}] }
set yptap [expr {[ytrack_of n3b] + 0.8}]
set ynmos [expr {$yptap + 0.25 + $gap}]
set ytop [expr {$ynmos + $nmos_height + 0.5}]
# the top plate comes down onto the output spine below the capacitor, level with the diode's upper end
set ystack [expr {$ynmos + $ldy + 1.0 - 0.15}]
set ycap [expr {$ystack + $cw / 2.0 + 1.4}]
if {$ycap + $cw / 2.0 + 0.6 > $ytop + 2.0} { error "the capacitor sticks out of the row" }

# x of the columns, symmetric about the reset column at x = 0
proc xhalf {h} {
    set side [expr {$h < 3 ? -1 : 1}]
    set n [expr {$h < 3 ? 2 - $h : $h - 3}]
    return [expr {$side * ($::reset_width / 2.0 + ($n + 0.5) * $::half_pitch)}]
}
set xrow [expr {-[xhalf 5] - $half_pitch / 2.0}]
set xvs [expr {$xrow - 1.0}]
set xav [expr {$xvs - 1.6}]
set xend [expr {$xav - 0.8}]

proc track {net} {
    global col trackx
    set y [ytrack_of $net]
    touch $net $y
    V via2 $col(sx,$net) $y
    lappend trackx($net) $col(sx,$net)
}
proc rail {net y} {
    global col
    stack $col(sx,$net) $y 2 4
}

proc ring_row {t} {
    global yrow yntap yptap ynmos ystack ycap cw yland trackx tracks xend col reset_nmos slot_of_stage half_stage
    set ::turn $t
    array unset trackx
    array unset landx

    # reset of stage 1; its hold line runs through the middle dummy to the other ring's reset
    column 0 {osc} {vss}
    set col(sx,hold) 0
    set col(sy,hold) {}
    lappend col(nets) hold
    tap hvpsc vss $yptap
    stack_items $ynmos $reset_nmos
    touch hold 0
    track osc
    rail vss $yptap
    spines

    for {set h 0} {$h < 6} {incr h} {
        lassign [half_nets $h] out in other
        set x [xhalf $h]
        column $x [list tail $in $other] [list $out vss avdd]
        stack_items $yrow [half_pmos $h]
        tap hvnsc avdd $yntap
        tap hvpsc vss $yptap
        stack_items $ynmos [half_nmos $h]
        touch tail $yland
        V via2 $col(sx,tail) $yland
        lappend landx([lindex $half_stage $h]) $col(sx,tail)

        # load capacitor over the nmos band: top plate down to the output, bottom plate to vss
        place cap_cmim $cw $cw $x $ycap
        set xt $col(sx,$out)
        touch $out $ystack
        stack $xt $ystack 2 5
        R m5 [expr {$xt - 0.5}] [expr {$ystack - 0.5}] [expr {$xt + 0.5}] [expr {$ystack + 0.5}]
        V via5 $xt $ystack
        R m6 [expr {$xt - 0.82}] $ycap [expr {$xt + 0.82}] [expr {$ystack - 0.82}]
        set yplate [expr {$ycap - $cw / 2.0 - 0.3}]
        touch vss $yplate
        stack $col(sx,vss) $yplate 2 5

        foreach net [list $out $in $other] { track $net }
        rail avdd $yntap
        rail vss $yptap
        spines
    }

    # landing of the stage sources: one bar a stage from its array column to both halves
    for {set k 0} {$k < 3} {incr k} {
        set xr [xslot [lindex $slot_of_stage $k]]
        # a riser right under a spine joins it in metal2, since two via2 would sit too close
        set joined 0
        foreach xl $landx($k) {
            if {abs($xl - $xr) < 0.45} { hwire m2 $xr $xl $yland 0.3; set joined 1 }
        }
        if {!$joined} { V via2 $xr $yland }
        set xs [lsort -real [concat $landx($k) $xr]]
        hwire m3 [expr {[lindex $xs 0] - 0.2}] [expr {[lindex $xs end] + 0.2}] $yland 0.4
    }
    foreach net $tracks {
        set xs [lsort -real $trackx($net)]
        hwire m3 [expr {[lindex $xs 0] - 0.2}] [expr {[lindex $xs end] + 0.2}] [ytrack_of $net] 0.4
    }
    hwire m4 $xend [expr {-$xend}] $yntap 0.6
    hwire m4 $xend [expr {-$xend}] $yptap 0.6
}

ring_row 0
ring_row 1
set turn 0

# one ring's stage source: segment 2 above (tail at its top), segment 1 below (avdd at its bottom)
proc source_column {x gate_side} {
    global wc lc yq yav ygate yland gs
    place sg13_hv_pmos $wc $lc $x $yq 90
    place sg13_hv_pmos $wc $lc $x -$yq 90
    hwire m1 [expr {$x - 0.3}] [expr {$x + 0.3}] 0 [expr {2 * ($yq - $lc / 2.0 - 0.04)}]
    foreach side {1 -1} {
        vwire m1 [expr {-$yq + $lc / 2.0 - 0.1}] [expr {$yq - $lc / 2.0 + 0.1}] [expr {$x + $side * $gs}] 0.21
    }
    V via1 $x $yav
    vwire m2 [expr {$yav - 0.2}] [expr {$yland + 0.2}] $x 0.3
    stack $x -$yav 1 4
    set xg [expr {$x + $gate_side * $gs}]
    vwire m1 [expr {$yq + $lc / 2.0 - 0.3}] [expr {$ygate + 0.2}] $xg 0.21
    V via1 $xg $ygate
    pad m2 $xg $ygate
    V via2 $xg $ygate
    return $xg
}
# dummy column, every terminal on avdd; the ties sit off the centre, where the middle one lets hold pass
proc dummy_column {x} {
    global wc lc yq yav gs
    place sg13_hv_pmos $wc $lc $x $yq 90
    place sg13_hv_pmos $wc $lc $x -$yq 90
    hwire m1 [expr {$x - 0.3}] [expr {$x + 0.3}] 0 [expr {2 * ($yq - $lc / 2.0 - 0.04)}]
    hwire m1 [expr {$x - $gs}] [expr {$x + $gs}] 0 0.3
    foreach side {1 -1} {
        vwire m1 [expr {-$yq + $lc / 2.0 - 0.1}] [expr {$yq - $lc / 2.0 + 0.1}] [expr {$x + $side * $gs}] 0.21
        set y [expr {$side * $yav}]
        set xt [expr {$x + $side * 0.6}]
        set xg [expr {$x + $side * $gs}]
        stack $xt $y 1 4
        vwire m1 [expr {$side * ($yq + $lc / 2.0 - 0.3)}] [expr {$side * ($yav + 0.5)}] $xg 0.21
        hwire m1 $xg $xt [expr {$side * ($yav + 0.5)}] 0.3
        vwire m1 $y [expr {$side * ($yav + 0.65)}] $xt 0.3
    }
}
proc shield {x} {
    global yav
    vwire m1 [expr {-$yav + 0.4}] [expr {$yav - 0.4}] $x 0.3
    vwire m2 [expr {-$yav + 0.4}] [expr {$yav - 0.4}] $x 0.3
    stack $x 0 1 4
}

set gate_x {}
foreach t {0 1} {
    set turn $t
    for {set k 0} {$k < 3} {incr k} {
        set j [lindex $slot_of_stage $k]
        # gate tie on the side away from the array centre
        set side [expr {$j < 4 ? -1 : 1}]
        lappend gate_x [source_column [xslot $j] $side]
    }
    dummy_column [xslot 0]
    foreach j {1 4 6} { shield [expr {[xslot $j] + $slot_pitch / 2.0 * ($j == 4 ? -1 : 1)}] }
}
set turn 0
dummy_column 0

# gate buses, vss line and capacitor shield between the rows, hold line through the middle dummy
set xgmax [lindex [lsort -real [lrange $gate_x 0 2]] end]
foreach t {0 1} {
    set turn $t
    hwire m3 [expr {$xend + 0.3}] [expr {$xgmax + 0.2}] $ygate 0.4
    hwire m4 $xend [expr {-$xend}] -$yav 0.4
}
set turn 0
hwire m4 [expr {$xvs - 0.3}] [expr {-$xvs + 0.3}] 0 0.4
hwire m5 [expr {[xhalf 0] - $half_pitch / 2.0}] [expr {[xhalf 5] + $half_pitch / 2.0}] 0 0.8
foreach j {1 3 5 7} { V via4 [expr {[xslot $j] + ($j < 4 ? 1 : -1) * $slot_pitch / 2.0}] 0 }
R nwell $xrow -$nwtop [expr {-$xrow}] $nwtop

# supply straps at both ends join the rows
foreach t {0 1} {
    set turn $t
    vwire m5 [expr {-$yntap - 0.3}] [expr {$yntap + 0.3}] $xav 1.0
    vwire m5 [expr {-$yptap - 0.3}] [expr {$yptap + 0.3}] $xvs 1.0
    foreach y [list $yntap -$yntap $yav -$yav] { V via4 $xav $y }
    foreach y [list $yptap -$yptap 0] { V via4 $xvs $y }
}
set turn 0

# ring shifters beside the row ends, each on its own dvdd well
# the column's vss spine sits under the end strap, so its via stack lands on the row's vss rail
proc shifter_column {port} {
    global col wsh lsh gap yptap
    # gate spine one pitch past the last spine of the row
    set x [expr {[xhalf 5] + 2 * $::s0 + 5 * $::pitch}]
    column $x {dvdd vss osc} {out}
    # pmos below the osc track, nmos above it
    set y0 [expr {[ytrack_of osc] - 4.3}]
    set ywell [stack_items $y0 [list [list tap hvnsc dvdd] [list hdev sg13_hv_pmos $wsh $lsh dvdd out osc]]]
    stack_items [expr {$ywell + $gap}] [list [list hdev sg13_hv_nmos $wsh $lsh vss out osc] [list tap hvpsc vss]]
    R nwell [expr {$x - 1.185}] [expr {$y0 - 0.62}] [expr {$x + 1.185}] [expr {$ywell + 0.095}]

    set yinput [ytrack_of osc]
    touch osc $yinput
    V via2 $col(sx,osc) $yinput
    hwire m3 0 [expr {$col(sx,osc) + 0.2}] $yinput 0.4
    touch vss $yptap
    stack $col(sx,vss) $yptap 2 4
    spines

    set ys [lsort -real $col(sy,out)]
    label_at $port m2 $col(sx,out) [expr {([lindex $ys 0] + [lindex $ys end]) / 2.0}]
    set ys [lsort -real $col(sy,dvdd)]
    label_at dvdd m2 $col(sx,dvdd) [expr {([lindex $ys 0] + [lindex $ys end]) / 2.0}]
}
shifter_column ring_a
set turn 1
shifter_column ring_b
set turn 0

# ports
label_at outp m3 [expr {$xend + 0.5}] $ygate
label_at outn m3 [expr {-$xend - 0.5}] -$ygate
label_at hold m2 0 0
label_at avdd m5 $xav 0
label_at vss m5 $xvs 0

select top cell
puts "ring_pair bbox [box values]"
file mkdir [file dirname $gds_out]
gds write $gds_out
quit -noprompt
