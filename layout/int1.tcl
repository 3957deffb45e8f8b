# ============================================================================
# int1.tcl                     first integrator core, drawn in Magic
# ============================================================================
# Every device comes from the kit's generators. Transistors stand in a row
# with their tops at y = 0, resistors and capacitors in a second row below
# them. Each block brings its terminals out on vertical metal3 stubs to one
# track per net on metal4 in the channel above.

set root  [file dirname [file dirname [file normalize [info script]]]]
set build $root/build/layout
file mkdir $build/cells
file delete $build/int1.mag $build/int1_core.mag
cd $build/cells

drc off
snap internal
load int1_core -force

# ----------------------------------------------------------------------------
# Drawing primitives, in um
# ----------------------------------------------------------------------------

proc grid {value} {
    return [expr {int(round($value / 0.005))}]
}

proc rect {layer x0 y0 x1 y1} {
    box values [grid [expr {min($x0, $x1)}]] [grid [expr {min($y0, $y1)}]] \
               [grid [expr {max($x0, $x1)}]] [grid [expr {max($y0, $y1)}]]
    paint $layer
}

proc pad {layer x y width height} {
    rect $layer [expr {$x - $width / 2.0}] [expr {$y - $height / 2.0}] \
                [expr {$x + $width / 2.0}] [expr {$y + $height / 2.0}]
}

# drawn cut sizes are the kit's Magic sizes, enclosures included
proc via1 {x y} {
    pad metal1 $x $y 0.32 0.32
    pad metal2 $x $y 0.32 0.32
    pad via1   $x $y 0.26 0.26
}

proc via2 {x y} {
    pad metal2 $x $y 0.38 0.38
    pad metal3 $x $y 0.34 0.34
    pad via2   $x $y 0.28 0.28
}

proc via3 {x y} {
    pad metal3 $x $y 0.38 0.38
    pad metal4 $x $y 0.34 0.34
    pad via3   $x $y 0.32 0.32
}

# ----------------------------------------------------------------------------
# Kit devices
# ----------------------------------------------------------------------------

# Each parameter set is drawn once by the kit's procedure and saved, so
# that its geometry can be read back from the .mag file.
# The kit's check clips a MIM to 30 um a side, which is its generator's
# limit and no rule's, so the 60 um Miller capacitors bypass it.
proc devcell {type params} {
    set values [dict merge [sky130::${type}_defaults] $params]
    if {![string match *cap_mim* $type]} {
        set values [sky130::${type}_check $values]
    }
    set name ${type}_[magic::get_gencell_hash $values]
    if {[cellname list exists $name] != $name} {
        cellname create $name
        pushstack $name
        sky130::${type}_draw $values
        property library sky130
        property gencell $type
        property parameters $values
        popstack
        load $name
        save $name
        load int1_core
    }
    return $name
}

# layer name -> list of rectangles in um, relative to the cell's origin
proc geometry {name} {
    global build
    set file [open $build/cells/$name.mag]
    set layers [dict create]
    set layer ""
    foreach line [split [read $file] \n] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> a b c d]} {
            dict lappend layers $layer \
                [list [expr {$a * 0.005}] [expr {$b * 0.005}] \
                      [expr {$c * 0.005}] [expr {$d * 0.005}]]
        }
    }
    close $file
    dict unset layers checkpaint
    return $layers
}

proc extent {layers} {
    set x0 1e9; set y0 1e9; set x1 -1e9; set y1 -1e9
    dict for {layer rects} $layers {
        foreach r $rects {
            lassign $r a b c d
            set x0 [expr {min($x0, $a)}]; set y0 [expr {min($y0, $b)}]
            set x1 [expr {max($x1, $c)}]; set y1 [expr {max($y1, $d)}]
        }
    }
    return [list $x0 $y0 $x1 $y1]
}

proc place {name x y} {
    box values 0 0 0 0
    getcell $name child 0 0 parent [format %.3fum $x] [format %.3fum $y]
}

# ----------------------------------------------------------------------------
# Pins and the channel
# ----------------------------------------------------------------------------
# A pin is a point on metal3 from which a stub rises to its net's track.

set pins     {}
set cursor   0.0
set row_top  0.0
set reserved {}

proc pin {net x y} {
    global pins
    lappend pins [list $net $x $y]
}

# whether a stub at x keeps clear of every reserved one
proc clear_of_reserved {x} {
    global reserved
    foreach other $reserved {
        if {abs($other - $x) < 0.75} {return 0}
    }
    return 1
}

# a track that must pass x without a stub there
set reaches {}

proc reach {net x} {
    global reaches
    lappend reaches [list $net $x]
}

# ----------------------------------------------------------------------------
# MOSFET with its guard ring
# ----------------------------------------------------------------------------
# Left of the ring stand the gate, bulk and source stubs, right of it the
# drain stub. Gates are tied by metal1 bars, sources and drains by metal2
# bars across the fingers. A narrow single finger has too little contact
# height for two bars, so its columns rise above the ring instead.

proc mos {type w l nf drain gate source bulk} {
    global cursor row_top
    set params [list w $w l $l nf $nf topc 0 botc 1 viagb 100]
    set name   [devcell $type $params]
    set layers [geometry $name]
    lassign [extent $layers] xl yb xr yt
    set kind [expr {[string match *pfet* $type] ? "p" : "n"}]
    set tap  [expr {$kind eq "p" ? "nsubdiffcont" : "psubdiffcont"}]

    set columns [lsort -real -index 0 [lmap r [dict get $layers ${kind}diffc] {
        lassign $r a b c d
        list [expr {($a + $c) / 2.0}] $b $d
    }]]
    set lowest  [tcl::mathfunc::max {*}[lmap c $columns {lindex $c 1}]]
    set highest [tcl::mathfunc::min {*}[lmap c $columns {lindex $c 2}]]
    set raised  [expr {$highest - $lowest < 1.0}]
    if {$raised} {
        set ys [expr {$yt + 0.30}]
        set yd [expr {$ys + 0.55}]
        set top [expr {$yd + 0.25}]
    } else {
        set ys [expr {$lowest + 0.19}]
        set yd [expr {$highest - 0.19}]
        set top $yt
    }

    # placement, clear of the stubs that rise from the passive row below
    while 1 {
        set xg [expr {$cursor + 0.7}]
        set xb [expr {$xg + 0.7}]
        set xs [expr {$xb + 0.7}]
        set x0 [expr {$xs + 0.5 - $xl}]
        set xd [expr {$x0 + $xr + 0.5}]
        if {[clear_of_reserved $xg] && [clear_of_reserved $xb] &&
            [clear_of_reserved $xs] && [clear_of_reserved $xd]} break
        set cursor [expr {$cursor + 0.35}]
    }
    set y0 [expr {$row_top - 0.3 - $top}]
    set cursor $xd
    place $name $x0 $y0
    set ys [expr {$y0 + $ys}]
    set yd [expr {$y0 + $yd}]

    # gate bars, bottom row and the alternate top row
    set bars [dict create]
    foreach r [dict get $layers polycont] {
        dict lappend bars [expr {[lindex $r 1] > 0}] $r
    }
    set gate_pins {}
    dict for {side rects} $bars {
        set ga [tcl::mathfunc::min {*}[lmap r $rects {lindex $r 0}]]
        set gc [tcl::mathfunc::max {*}[lmap r $rects {lindex $r 2}]]
        set gb [tcl::mathfunc::min {*}[lmap r $rects {lindex $r 1}]]
        set gd [tcl::mathfunc::max {*}[lmap r $rects {lindex $r 3}]]
        set gy [expr {$y0 + ($gb + $gd) / 2.0}]
        rect metal1 [expr {$xg - 0.16}] [expr {$y0 + $gb - 0.03}] \
                    [expr {$x0 + $gc + 0.06}] [expr {$y0 + $gd + 0.03}]
        via1 $xg $gy
        via2 $xg $gy
        lappend gate_pins $gy
    }
    pin $gate $xg [tcl::mathfunc::min {*}$gate_pins]

    # bulk through the bottom side of the ring
    set ring [lindex [lsort -real -index 1 [dict get $layers $tap]] 0]
    lassign $ring ra rb rc rd
    set ry [expr {$y0 + ($rb + $rd) / 2.0}]
    rect metal1 [expr {$xb - 0.16}] [expr {$y0 + $rb - 0.03}] \
                [expr {$x0 + $ra + 0.1}] [expr {$y0 + $rd + 0.03}]
    via1 $xb $ry
    via2 $xb $ry
    pin $bulk $xb $ry

    # sources on even columns, drains on odd
    set sx {}
    set dx {}
    set index 0
    foreach c $columns {
        lassign $c cx cb cd
        set cx [expr {$x0 + $cx}]
        set y [expr {$index % 2 ? $yd : $ys}]
        if {$raised} {
            rect metal1 [expr {$cx - 0.115}] [expr {$y0 + $cd - 0.1}] \
                        [expr {$cx + 0.115}] $y
        }
        via1 $cx $y
        if {$index % 2} {lappend dx $cx} else {lappend sx $cx}
        incr index
    }
    rect metal2 [expr {$xs - 0.19}] [expr {$ys - 0.16}] \
                [expr {[tcl::mathfunc::max {*}$sx] + 0.16}] [expr {$ys + 0.16}]
    rect metal2 [expr {[tcl::mathfunc::min {*}$dx] - 0.16}] [expr {$yd - 0.16}] \
                [expr {$xd + 0.19}] [expr {$yd + 0.16}]
    via2 $xs $ys
    via2 $xd $yd
    pin $source $xs $ys
    pin $drain  $xd $yd
}

# ----------------------------------------------------------------------------
# High-poly resistor row
# ----------------------------------------------------------------------------
# Bars stand side by side in one guard ring with metal1 on both ring sides.
# Returns the top and bottom contact pads of each bar, in place, and the
# ring's two metal1 sides.

proc resistors {type w l count} {
    global cursor row_top
    set name   [devcell $type [list w $w l $l nx $count viagt 100 viagb 100]]
    set layers [geometry $name]
    lassign [extent $layers] xl yb xr yt
    set x0 [expr {$cursor + 1.2 - $xl}]
    set y0 [expr {$row_top - 0.3 - $yt}]
    place $name $x0 $y0
    set cursor [expr {$x0 + $xr + 0.5}]

    set ends [dict create]
    foreach r [lsort -real -index 0 [dict get $layers xpolycontact]] {
        lassign $r a b c d
        dict lappend ends [expr {$b > 0 ? "top" : "bottom"}] \
            [list [expr {$x0 + ($a + $c) / 2.0}] [expr {$y0 + $b + 0.03}] \
                  [expr {$y0 + $d - 0.03}]]
    }
    set sides [lsort -real -index 1 [lmap r [dict get $layers psubdiffcont] {
        if {[lindex $r 2] - [lindex $r 0] < 1.0} continue
        list [expr {$y0 + [lindex $r 1] - 0.03}] [expr {$y0 + [lindex $r 3] + 0.03}]
    }]]
    dict set ends ring_bottom [lindex $sides 0]
    dict set ends ring_top    [lindex $sides end]
    dict set ends left  [expr {$x0 + $xl}]
    dict set ends right [expr {$x0 + $xr}]
    return $ends
}

proc end_of {ends side index} {
    return [lindex [dict get $ends $side] $index]
}

# dummy bar tied to the ring at both ends
proc tie_dummy {ends index} {
    foreach side {top bottom} ring {ring_top ring_bottom} {
        lassign [end_of $ends $side $index] x b d
        lassign [dict get $ends $ring] rb rd
        rect metal1 [expr {$x - 0.25}] [expr {min($b, $rb)}] \
                    [expr {$x + 0.25}] [expr {max($d, $rd)}]
    }
}

proc ring_pin {ends index} {
    lassign [end_of $ends top $index] x
    lassign [dict get $ends ring_top] rb rd
    set y [expr {($rb + $rd) / 2.0}]
    via1 $x $y
    via2 $x $y
    pin VSS $x $y
}

proc end_pin {ends side index net} {
    lassign [end_of $ends $side $index] x b d
    set y [expr {($b + $d) / 2.0}]
    via1 $x $y
    via2 $x $y
    pin $net $x $y
}

# metal2 jumper between two bar ends; level 0 is the lower track in the pad
proc jumper {ends side from to level} {
    lassign [end_of $ends $side $from] xa b d
    lassign [end_of $ends $side $to] xb
    set y [expr {$level ? $d - 0.35 : $b + 0.35}]
    via1 $xa $y
    via1 $xb $y
    rect metal2 [expr {$xa - 0.16}] [expr {$y - 0.16}] [expr {$xb + 0.16}] [expr {$y + 0.16}]
}

# metal1 bridge between the pads of two neighbouring bars
proc bridge {ends side from to} {
    lassign [end_of $ends $side $from] xa b d
    lassign [end_of $ends $side $to] xb
    rect metal1 [expr {$xa - 0.2}] [expr {$b + 0.05}] [expr {$xb + 0.2}] [expr {$d - 0.05}]
}

# ----------------------------------------------------------------------------
# MIM capacitor
# ----------------------------------------------------------------------------
# The top plate leaves on metal4 and drops to metal3 clear of the MIM layer;
# the bottom plate's own metal3 rises as its stub.

proc mim {w l top bottom} {
    global cursor row_top
    set name   [devcell sky130_fd_pr__cap_mim_m3_1 [list w $w l $l]]
    set layers [geometry $name]
    lassign [extent [dict create m [dict get $layers metal3]]] pa pb pc pd
    lassign [extent [dict create m [concat [dict get $layers mimcap] \
                                           [dict get $layers mimcapcontact]]]] ca cb cc cd
    set x0 [expr {$cursor + 1.5 - $pa}]
    set y0 [expr {$row_top - 3.0 - $cd}]
    place $name $x0 $y0
    set cursor [expr {$x0 + $pc + 0.5}]

    set xt [expr {$x0 + ($ca + $cc) / 2.0 - 0.5}]
    set yt [expr {$y0 + $cd + 1.7}]
    rect metal4 [expr {$xt - 0.3}] [expr {$y0 + $cd - 1.0}] [expr {$xt + 0.3}] [expr {$yt + 0.2}]
    via3 $xt $yt
    pin $top $xt $yt

    set xb [expr {$x0 + $pc - 0.25}]
    rect metal3 [expr {$xb - 0.2}] [expr {$y0 + $pd - 0.2}] [expr {$xb + 0.2}] [expr {$y0 + $pd + 0.3}]
    pin $bottom $xb [expr {$y0 + $pd}]
}

# ============================================================================
# Passive row
# ============================================================================
# Resistors, capacitors and the C1 bank stand in a row below the
# transistors. Their stubs rise between the transistors' own, which are
# placed clear of them.

set row_top -20.0

# input resistors
# Bars: dummy, p0 n0 p1 n1 p2 n2 p3 n3, dummy. Both chains turn at the
# bottom and top in turn, so that both ends of each chain are on top.

set rin [resistors sky130_fd_pr__res_high_po_5p73 5.73 166.4 10]
tie_dummy $rin 0
tie_dummy $rin 9
ring_pin  $rin 0
end_pin   $rin top 1 VINP
end_pin   $rin top 2 VINN
end_pin   $rin top 7 rip
end_pin   $rin top 8 rin
jumper    $rin bottom 1 3 0
jumper    $rin bottom 5 7 0
jumper    $rin top    3 5 0
jumper    $rin bottom 2 4 1
jumper    $rin bottom 6 8 1
jumper    $rin top    4 6 1

# nulling resistors between dummies
set rz [resistors sky130_fd_pr__res_high_po_0p69 0.69 6 4]
tie_dummy $rz 0
tie_dummy $rz 3
ring_pin  $rz 0
end_pin   $rz top 1 ap
end_pin   $rz top 2 an
foreach index {1 2} net {zp zn} side {left right} {
    lassign [end_of $rz bottom $index] x b d
    set y [expr {($b + $d) / 2.0}]
    set xp [expr {$side eq "left" ? [dict get $rz left] - 0.5 : [dict get $rz right] + 0.5}]
    via1 $x $y
    rect metal2 $x [expr {$y - 0.16}] $xp [expr {$y + 0.16}]
    via2 $xp $y
    pin $net $xp $y
}
set cursor [expr {$cursor + 0.7}]

# Miller capacitors
mim 60 60 zp op
mim 60 60 zn on

# common-mode sense
# Each 500 um sense resistor is ten 50 um bars in series; the chain runs
# from v1p over cmx in the middle to v1n.

set rs [resistors sky130_fd_pr__res_high_po_0p69 0.69 50 22]
tie_dummy $rs 0
tie_dummy $rs 21
ring_pin  $rs 0
for {set index 1} {$index < 20} {incr index} {
    bridge $rs [expr {$index % 2 ? "bottom" : "top"}] $index [expr {$index + 1}]
}
end_pin $rs top 1  v1p
end_pin $rs top 10 cmx
end_pin $rs top 20 v1n

mim 10 10 v1p cmx
mim 10 10 v1n cmx

# ============================================================================
# C1 bank
# ============================================================================
# 24 by 19 units of 86.9 fF in a ring of dummies. Columns carry one side
# each, p n n p repeated, and their top plates on a metal4 strap. A code in
# the map names each unit's bottom net: F the fixed part, 0 to 5 the trim
# bits. The map is symmetric about the centre point, so every group of both
# sides has its centroid in the middle of the array. Bottom plates reach
# metal2 lines in the gap right of their column.

set bank_map {
    FFFFFF555544445555FFFFFF
    FFFFFF555544445555FFFFFF
    FFFFFF555533335555FFFFFF
    FFFFFF554433335555FFFFFF
    FFFFFF554433334455FFFFFF
    FFFFFF554433334455FFFFFF
    FFFF55554422224455FFFFFF
    FFFF5555442222445555FFFF
    FFFF5555441111445555FFFF
    FFFF5555440000445555FFFF
    FFFF5555441111445555FFFF
    FFFF5555442222445555FFFF
    FFFFFF55442222445555FFFF
    FFFFFF554433334455FFFFFF
    FFFFFF554433334455FFFFFF
    FFFFFF555533334455FFFFFF
    FFFFFF555533335555FFFFFF
    FFFFFF555544445555FFFFFF
    FFFFFF555544445555FFFFFF
}

set unit   [devcell sky130_fd_pr__cap_mim_m3_1 {w 6.44 l 6.44}]
set pitchx 13.0    ;# five bottom lines and 1.34 um metal3 clearance to the MIM
set pitchy 8.0     ;# 1.2 um between bottom plates
set top_y  [expr {$row_top - 0.2}]
set row0   [expr {$top_y - 5.0}]
set col0   [expr {$cursor + 6.0}]
set rows   [llength $bank_map]
set cols   [string length [lindex $bank_map 0]]

for {set gc 0} {$gc <= $cols + 1} {incr gc} {
    set cx [expr {$col0 + $gc * $pitchx}]
    set c  [expr {$gc - 1}]
    set active_col [expr {$gc >= 1 && $gc <= $cols}]
    if {$active_col} {
        set side [expr {$c % 4 == 0 || $c % 4 == 3 ? "p" : "n"}]
    }
    set strap [expr {$cx - 4.8}]
    set lines [dict create]

    for {set gr 0} {$gr <= $rows + 1} {incr gr} {
        set cy [expr {$row0 - $gr * $pitchy}]
        place $unit $cx $cy
        rect metal4 [expr {$strap - 0.2}] [expr {$cy - 0.3}] [expr {$cx - 3.6}] [expr {$cy + 0.3}]
        if {!$active_col || $gr == 0 || $gr == $rows + 1} {
            rect metal4 [expr {$cx + 2.2}] [expr {$cy - 0.3}] [expr {$cx + 3.7}] [expr {$cy + 0.3}]
            continue
        }
        set code [string index [lindex $bank_map [expr {$gr - 1}]] $c]
        if {$code eq "F"} {
            set net [expr {$side eq "p" ? "v1n" : "v1p"}]
        } else {
            set net b$side$code
        }
        if {![dict exists $lines $net]} {
            dict set lines $net [list [expr {$cx + 4.65 + 0.7 * [dict size $lines]}] $cy]
        }
        lassign [dict get $lines $net] xl
        dict set lines $net [list $xl $cy]
        rect metal3 [expr {$cx + 4.0}] [expr {$cy - 0.2}] [expr {$xl + 0.17}] [expr {$cy + 0.2}]
        via2 $xl $cy
    }

    set bottom [expr {$row0 - ($rows + 1) * $pitchy}]
    rect metal4 [expr {$strap - 0.2}] $bottom [expr {$strap + 0.2}] [expr {$top_y + 0.17}]
    via3 $strap $top_y
    if {$active_col} {
        pin [expr {$side eq "p" ? "sump" : "sumn"}] $strap $top_y
    } else {
        pin VSS $strap $top_y
    }
    dict for {net line} $lines {
        lassign $line xl low
        rect metal2 [expr {$xl - 0.15}] $low [expr {$xl + 0.15}] $top_y
        via2 $xl $top_y
        pin $net $xl $top_y
    }
}
set cursor [expr {$col0 + ($cols + 1) * $pitchx + 8.0}]

# transistor row above
foreach p $pins {lappend reserved [lindex $p 1]}
set passive_end $cursor
set row_top 0.0
set cursor  0.0

# ============================================================================
# Calibration gates
# ============================================================================

set nlvt sky130_fd_pr__nfet_01v8_lvt
set plvt sky130_fd_pr__pfet_01v8_lvt
set nfet sky130_fd_pr__nfet_01v8
set pfet sky130_fd_pr__pfet_01v8

# type finger width, length, fingers; drain gate source bulk
mos $plvt 2    0.35 2  rip  calb VCM  VDD
mos $nlvt 2    0.15 1  rip  cal  VCM  VSS
mos $plvt 5    0.35 8  rip  cal  sump VDD
mos $nlvt 5    0.15 8  rip  calb sump VSS
mos $nlvt 5    0.15 8  rin  calb sumn VSS
mos $plvt 5    0.35 8  rin  cal  sumn VDD
mos $nlvt 2    0.15 1  rin  cal  VCM  VSS
mos $plvt 2    0.35 2  rin  calb VCM  VDD

# ============================================================================
# First stage and bias
# ============================================================================
# The input pair is split A B B A about one centre, as is the CMFB pair.

mos $nlvt 10   2    8  ap   sump tail VSS     ;# half of xm1, 160 um
mos $nlvt 10   2    8  an   sumn tail VSS     ;# half of xm2
mos $nlvt 10   2    8  an   sumn tail VSS
mos $nlvt 10   2    8  ap   sump tail VSS
mos $nfet 10   1    4  tail nb   VSS  VSS
mos $plvt 5    2    4  ap   cmc  VDD  VDD
mos $plvt 5    2    4  an   cmc  VDD  VDD
mos $nfet 2    4    2  ap   nb   VSS  VSS
mos $nfet 2    4    2  an   nb   VSS  VSS
mos $plvt 2    2    2  ib   ib   VDD  VDD
mos $plvt 2    2    2  nb   ib   VDD  VDD
mos $nfet 2    1    2  nb   nb   VSS  VSS

# ============================================================================
# Common-mode feedback
# ============================================================================

mos $nlvt 5    1    2  cmc  cmx  ctail VSS    ;# half of xma, 20 um
mos $nlvt 5    1    2  cmd  VCM  ctail VSS    ;# half of xmb
mos $nlvt 5    1    2  cmd  VCM  ctail VSS
mos $nlvt 5    1    2  cmc  cmx  ctail VSS
mos $nfet 8    1    2  ctail nb  VSS  VSS
mos $plvt 4    2    2  cmc  cmc  VDD  VDD
mos $plvt 4    2    2  cmd  cmd  VDD  VDD

# ============================================================================
# Second stage and compensation
# ============================================================================

mos $plvt 9    1    10 op   ap   VDD  VDD
mos $nfet 11   1    4  op   nb   VSS  VSS
mos $nfet 11   1    4  on   nb   VSS  VSS
mos $plvt 9    1    10 on   an   VDD  VDD

# ============================================================================
# Control inverters, reset and bit switches
# ============================================================================

mos $nfet 0.42 0.15 1  calb  cal   VSS VSS
mos $pfet 0.84 0.15 1  calb  cal   VDD VDD
mos $nfet 1    0.15 1  rst1b rst1  VSS VSS
mos $pfet 2    0.15 1  rst1b rst1  VDD VDD

mos $nlvt 4    0.15 8  sump  rst1  v1n VSS
mos $plvt 8    0.35 8  sump  rst1b v1n VDD
mos $plvt 8    0.35 8  sumn  rst1b v1p VDD
mos $nlvt 4    0.15 8  sumn  rst1  v1p VSS

# switch sizes double with the bit: width, fingers
set nswitch {0.5 1  1 1  2 1  2 2  2 4  4 4}
set pswitch {1 1    2 1  2 2  2 4  4 4  4 8}
for {set bit 0} {$bit < 6} {incr bit} {
    mos $nfet 0.42 0.15 1 trb$bit TRIM$bit VSS VSS
    mos $pfet 0.84 0.15 1 trb$bit TRIM$bit VDD VDD
    lassign [lrange $nswitch [expr {2 * $bit}] [expr {2 * $bit + 1}]] wn fn
    lassign [lrange $pswitch [expr {2 * $bit}] [expr {2 * $bit + 1}]] wp fp
    mos $nlvt $wn 0.15 $fn bp$bit TRIM$bit v1n VSS
    mos $plvt $wp 0.35 $fp bp$bit trb$bit  v1n VDD
    mos $plvt $wp 0.35 $fp bn$bit trb$bit  v1p VDD
    mos $nlvt $wn 0.15 $fn bn$bit TRIM$bit v1p VSS
}

# The wrapper int1 joins each OTA output to its integrator output here.
set link_p [expr {$cursor + 0.7}]
while {![clear_of_reserved $link_p]} {set link_p [expr {$link_p + 0.35}]}
set link_n [expr {$link_p + 0.7}]
while {![clear_of_reserved $link_n]} {set link_n [expr {$link_n + 0.35}]}
set cursor [expr {max($link_n, $passive_end)}]
foreach net {op v1p} {reach $net $link_p}
foreach net {on v1n} {reach $net $link_n}


# ============================================================================
# Channel
# ============================================================================
# One metal4 track a net, in the order of the nets' leftmost pins; supplies
# are wider. Ports are labelled on their tracks.

set ports {VDD VSS ib VCM VINP VINN sump sumn op on v1p v1n cal rst1
           TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5}

set spans [dict create]
foreach p [concat $pins $reaches] {
    lassign $p net x
    if {[dict exists $spans $net]} {
        lassign [dict get $spans $net] a b
        dict set spans $net [list [expr {min($a, $x)}] [expr {max($b, $x)}]]
    } else {
        dict set spans $net [list $x $x]
    }
}
set order [lsort -real -index 1 [lmap {net span} $spans {list $net [lindex $span 0]}]]

set track_y 2.0
set tracks [dict create]
foreach entry $order {
    set net [lindex $entry 0]
    set width [expr {$net in {VDD VSS} ? 1.2 : 0.4}]
    set track_y [expr {$track_y + $width / 2.0}]
    dict set tracks $net $track_y
    lassign [dict get $spans $net] a b
    if {$b - $a < 2.0} {set b [expr {$a + 2.0}]}
    rect metal4 [expr {$a - 0.2}] [expr {$track_y - $width / 2.0}] \
                [expr {$b + 0.2}] [expr {$track_y + $width / 2.0}]
    if {$net in $ports} {
        box values [grid $a] [grid [expr {$track_y - 0.15}]] [grid [expr {$a + 0.3}]] \
                   [grid [expr {$track_y + 0.15}]]
        label $net c metal4
        port make
    }
    set track_y [expr {$track_y + $width / 2.0 + 0.4}]
}

foreach p $pins {
    lassign $p net x y
    set ty [dict get $tracks $net]
    rect metal3 [expr {$x - 0.15}] $y [expr {$x + 0.15}] $ty
    via3 $x $ty
}

select top cell
puts "int1_core: [llength $pins] pins, [dict size $tracks] tracks, box [box values]"
cd $build
save int1_core

# ============================================================================
# Wrapper int1
# ============================================================================

load int1 -force
place int1_core 0 0

# OTA outputs to the integrator outputs
foreach {x from to} [list $link_p op v1p $link_n on v1n] {
    set ya [dict get $tracks $from]
    set yb [dict get $tracks $to]
    rect metal3 [expr {$x - 0.15}] $ya [expr {$x + 0.15}] $yb
    via3 $x $ya
    via3 $x $yb
}

# ports, all of the core's but op and on
foreach net [lsearch -all -inline -not -regexp $ports {^(op|on)$}] {
    set a [lindex [dict get $spans $net] 0]
    set y [dict get $tracks $net]
    rect metal4 [expr {$a - 0.2}] [expr {$y - 0.2}] [expr {$a + 0.5}] [expr {$y + 0.2}]
    box values [grid $a] [grid [expr {$y - 0.15}]] [grid [expr {$a + 0.3}]] [grid [expr {$y + 0.15}]]
    label $net c metal4
    port make
}

# A second GDS write in one session drops the resistors' rpm implant, so
# both cells go out in this one file.
save int1
gds write int1.gds
quit -noprompt
