# Oscillator core layout

# Run from build/layout under the kit's magicrc; writes osc_core.mag and osc_core.gds there.
# Sizes are in microns, the p half at negative x and the n half mirrored about x = 0.
set top osc_core
units internal
snap internal
load $top -force

# grid helpers
proc u {x} { return [expr {round($x * 200.0)}] }
proc um {n} { return [expr {$n / 200.0}] }

proc rect {layer x0 y0 x1 y1} {
    box values [u [expr {min($x0, $x1)}]] [u [expr {min($y0, $y1)}]] \
        [u [expr {max($x0, $x1)}]] [u [expr {max($y0, $y1)}]]
    paint $layer
}

# contact with both metals grown around it
array set below {mcon locali via1 metal1 via2 metal2 via3 metal3 via4 metal4}
array set above {mcon metal1 via1 metal2 via2 metal3 via3 metal4 via4 metal5}
array set grow {mcon 0.06 via1 0.09 via2 0.09 via3 0.09 via4 0.35}
proc via {type x0 y0 x1 y1 {narrow 0}} {
    global below above grow
    set x0 [expr {min($x0, $x1)}]; set x1 [expr {max($x0, $x1)}]
    set g $grow($type)
    set gx [expr {$narrow ? 0 : $g}]
    if {$type ne "mcon"} {
        rect $below($type) [expr {$x0 - $gx}] [expr {$y0 - $g}] [expr {$x1 + $gx}] [expr {$y1 + $g}]
    }
    rect $above($type) [expr {$x0 - $g}] [expr {$y0 - $g}] [expr {$x1 + $g}] [expr {$y1 + $g}]
    rect $type $x0 $y0 $x1 $y1
}

# vias from metal a up to metal b, centred at x y
proc stack {a b x y {size 0.5}} {
    set h [expr {$size / 2.0}]
    for {set level $a} {$level < $b} {incr level} {
        set s [expr {$level == 4 ? 0.8 : $h}]
        via via$level [expr {$x - $s}] [expr {$y - $s}] [expr {$x + $s}] [expr {$y + $s}]
    }
}

proc pin {name layer x y} {
    box values [u $x] [u $y] [u $x] [u $y]
    label $name c $layer
    port make
}

proc name {text layer x y} {
    box values [u $x] [u $y] [u $x] [u $y]
    label $text c $layer
}

# generate a kit device once and keep its shapes in microns about its origin
proc make {device args} {
    global top shapes
    set cell [magic::gencell_makecell sky130::$device {*}$args]
    if {![info exists shapes($cell)]} {
        load $cell
        save $cell
        load $top
        set handle [open $cell.mag r]
        set layer ""
        set shapes($cell) {}
        foreach line [split [read $handle] \n] {
            if {[regexp {^<< (\S+) >>} $line -> layer]} continue
            if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> a b c d]} {
                dict lappend shapes($cell) $layer [list [um $a] [um $b] [um $c] [um $d]]
            }
        }
        close $handle
    }
    return $cell
}

# place a cell with its origin at x y, flipped left to right when sign is -1, and return its shapes there
proc place {cell instance x y sign} {
    global shapes
    box values [u $x] [u $y] [u $x] [u $y]
    if {$sign < 0} {
        getcell $cell h child 0 0 parent [u $x] [u $y]
    } else {
        getcell $cell child 0 0 parent [u $x] [u $y]
    }
    identify $instance
    set moved {}
    dict for {layer list} $shapes($cell) {
        foreach r $list {
            lassign $r a b c d
            if {$sign < 0} { lassign [list [expr {-$c}] [expr {-$a}]] a c }
            dict lappend moved $layer [list [expr {$a + $x}] [expr {$b + $y}] [expr {$c + $x}] [expr {$d + $y}]]
        }
    }
    return $moved
}

proc bbox {rects} {
    set x0 Inf; set y0 Inf; set x1 -Inf; set y1 -Inf
    foreach r $rects {
        lassign $r a b c d
        set x0 [expr {min($x0, $a)}]; set y0 [expr {min($y0, $b)}]
        set x1 [expr {max($x1, $c)}]; set y1 [expr {max($y1, $d)}]
    }
    return [list $x0 $y0 $x1 $y1]
}

proc pick {shapes layer test} {
    set out {}
    if {[dict exists $shapes $layer]} {
        foreach r [dict get $shapes $layer] {
            lassign $r x0 y0 x1 y1
            if $test { lappend out $r }
        }
    }
    return [lsort -real -index 0 $out]
}

# MIM capacitor with the top edge of its top plate at y, centred on x
proc mim {instance size x y sign} {
    global shapes
    set cell [make sky130_fd_pr__cap_mim_m3_1 w $size l $size]
    lassign [bbox [dict get $shapes($cell) mimcap]] x0 y0 x1 y1
    set dx [expr {$x - $sign * ($x0 + $x1) / 2.0}]
    set dy [expr {$y - $y1}]
    set s [place $cell $instance $dx $dy $sign]
    lassign [bbox [dict get $s mimcap]] x0 y0 x1 y1
    lassign [bbox [dict get $s metal3]] p0 q0 p1 q1
    return [dict create x0 $x0 y0 $y0 x1 $x1 y1 $y1 plate [list $p0 $q0 $p1 $q1]]
}

# top plate up to a metal5 bus through one via4
proc mim_top {cap} {
    set xc [expr {([dict get $cap x0] + [dict get $cap x1]) / 2.0}]
    set yt [dict get $cap y1]
    via via4 [expr {$xc - 0.8}] [expr {$yt - 2.4}] [expr {$xc + 0.8}] [expr {$yt - 0.8}]
}

# bottom plate down as a metal3 tab at x, to y
proc mim_tab {cap x y {width 1.0}} {
    set bottom [lindex [dict get $cap plate] 1]
    rect metal3 [expr {$x - $width / 2}] [expr {$bottom + 0.3}] [expr {$x + $width / 2}] $y
}

# Multi-finger nfet with its guard ring. The odd columns form the drain bar and
# the even ones the source bar, both on metal2; the gates join on metal1 and
# leave on the side that gate_side names (-1 left, 1 right) as a via1 outside the ring.
proc fet {instance nf finger x y sign gate_side} {
    set cell [make sky130_fd_pr__nfet_01v8 w $finger nf $nf l 0.15 guard 1]
    set s [place $cell $instance $x $y $sign]
    set ::yc $y
    set cols [pick $s viali {$y1 - $y0 > 1.0}]
    set pads [pick $s polycont 1]
    lassign [bbox [dict get $s psubdiffcont]] r0 q0 r1 q1
    set half [expr {$finger / 2.0}]

    # drain and source bars
    set dbar [list [expr {$r0 + 0.4}] [expr {$y + 0.25}] [expr {$r1 - 0.4}] [expr {$y + $half - 0.25}]]
    set sbar [list [expr {$r0 + 0.4}] [expr {$y - $half + 0.25}] [expr {$r1 - 0.4}] [expr {$y - 0.25}]]
    rect metal2 {*}$dbar
    rect metal2 {*}$sbar
    set k 0
    foreach c $cols {
        set xc [expr {([lindex $c 0] + [lindex $c 2]) / 2.0}]
        set bar [expr {$k % 2 ? $dbar : $sbar}]
        via via1 [expr {$xc - 0.13}] [expr {[lindex $bar 1] + 0.1}] [expr {$xc + 0.13}] [expr {[lindex $bar 3] - 0.1}] 1
        incr k
    }

    # gate bars, joined inside the ring on the exit side
    set top_pads [pick $s polycont {$y0 > $::yc}]
    set bottom_pads [pick $s polycont {$y1 < $::yc}]
    if {$gate_side < 0} {
        set j1 [expr {[lindex $cols 0 0] - 0.2}]
        set join [expr {$j1 - 0.14}]
    } else {
        set join [expr {[lindex $cols end 2] + 0.2}]
        set j1 [expr {$join + 0.14}]
    }
    foreach group [list $top_pads $bottom_pads] {
        lassign [bbox $group] a b c d
        set m [expr {($b + $d) / 2.0}]
        rect metal1 [expr {min($a - 0.06, $join)}] [expr {$m - 0.07}] [expr {max($c + 0.06, $j1)}] [expr {$m + 0.07}]
    }
    lassign [bbox $top_pads] a tb c td
    lassign [bbox $bottom_pads] a bb c bd
    rect metal1 $join [expr {($bb + $bd) / 2.0 - 0.07}] $j1 [expr {($tb + $td) / 2.0 + 0.07}]
    set ty [expr {($tb + $td) / 2.0}]
    if {$gate_side < 0} {
        set gx [expr {$r0 - 0.5}]
        rect metal1 $gx [expr {$ty - 0.115}] $j1 [expr {$ty + 0.115}]
    } else {
        set gx [expr {$r1 + 0.5}]
        rect metal1 $join [expr {$ty - 0.115}] $gx [expr {$ty + 0.115}]
    }
    via via1 [expr {$gx - 0.13}] [expr {$ty - 0.13}] [expr {$gx + 0.13}] [expr {$ty + 0.13}]

    # ring rail on metal1 under the bottom of the ring, and the source tied to it
    set rail [list $r0 [expr {$q0 - 0.45}] $r1 [expr {$q0 + 0.2}]]
    rect metal1 {*}$rail
    for {set xm [expr {$r0 + 0.5}]} {$xm < $r1 - 0.6} {set xm [expr {$xm + 2.0}]} {
        rect mcon $xm $q0 [expr {$xm + 0.17}] [expr {$q0 + 0.17}]
    }
    set k 0
    foreach c $cols {
        if {$k % 4 == 0} {
            set xc [expr {([lindex $c 0] + [lindex $c 2]) / 2.0}]
            rect metal2 [expr {$xc - 0.15}] [expr {$q0 - 0.3}] [expr {$xc + 0.15}] [lindex $sbar 3]
            via via1 [expr {$xc - 0.13}] [expr {$q0 - 0.3}] [expr {$xc + 0.13}] [expr {$q0 - 0.04}]
        }
        incr k
    }
    return [dict create drain $dbar source $sbar gate [list $gx $ty] ring [list $r0 $q0 $r1 $q1]]
}

# Varactor group of fingers, wells joined on a metal2 bar across the middle
proc varactor {instance nf x y sign} {
    set cell [make sky130_fd_pr__cap_var_lvt w 8 l 0.25 nf $nf guard 0]
    set s [place $cell $instance $x $y $sign]
    set ::yc $y
    set gates [pick $s polycont 1]

    # The generator's well ends 15 nm past the gate contacts' poly, and the
    # rule asks for 150 nm, so every finger's well is drawn 0.2 um longer.
    foreach w [dict get $s nwell] {
        lassign $w a b c d
        rect nwell $a [expr {$b - 0.2}] $c [expr {$d + 0.2}]
    }
    lassign [bbox [dict get $s nwell]] r0 q0 r1 q1
    set q0 [expr {$q0 - 0.2}]
    set q1 [expr {$q1 + 0.2}]
    rect metal2 [expr {$r0 + 0.4}] [expr {$y - 0.4}] [expr {$r1 - 0.4}] [expr {$y + 0.4}]
    foreach g [pick $s polycont {$y0 > $::yc}] {
        set xc [expr {([lindex $g 0] + [lindex $g 2]) / 2.0}]
        via via1 [expr {$xc - 0.13}] [expr {$y - 0.2}] [expr {$xc + 0.13}] [expr {$y + 0.2}]
    }
    foreach group [list [pick $s polycont {$y0 > $::yc}] [pick $s polycont {$y1 < $::yc}]] {
        lassign [bbox $group] a b c d
        set m [expr {($b + $d) / 2.0}]
        rect metal1 [expr {$a - 0.06}] [expr {$m - 0.07}] [expr {$c + 0.06}] [expr {$m + 0.07}]
    }
    return [dict create ring [list $r0 $q0 $r1 $q1] gates $gates]
}

# Poly resistor standing upright, centred on x y; returns its two metal1 pads
proc resistor {instance device l x y sign} {
    set cell [make $device l $l guard 1]
    set s [place $cell $instance $x $y $sign]
    set pads [lsort -real -index 1 [dict get $s viali]]
    return [list [lindex $pads end] [lindex $pads 0]]
}

# pad of a resistor up to metal3 at its centre line
proc pad_up {pad} {
    lassign $pad x0 y0 x1 y1
    set xc [expr {($x0 + $x1) / 2.0}]
    set yc [expr {($y0 + $y1) / 2.0}]
    via via1 [expr {$xc - 0.13}] [expr {$yc - 0.5}] [expr {$xc + 0.13}] [expr {$yc + 0.5}]
    via via2 [expr {$xc - 0.2}] [expr {$yc - 0.3}] [expr {$xc + 0.2}] [expr {$yc + 0.3}]
    return [list $xc $yc]
}

# pad of a resistor down on metal2 to a metal1 bus at y
proc pad_down {pad ybus {dx 0}} {
    lassign $pad x0 y0 x1 y1
    set xc [expr {($x0 + $x1) / 2.0}]
    set yc [expr {($y0 + $y1) / 2.0}]
    via via1 [expr {$xc - 0.13}] [expr {$yc - 0.5}] [expr {$xc + 0.13}] [expr {$yc + 0.5}]
    set xd [expr {$xc + $dx}]
    rect metal2 [expr {min($xc, $xd) - 0.2}] [expr {$yc - 0.2}] [expr {max($xc, $xd) + 0.2}] [expr {$yc + 0.2}]
    rect metal2 [expr {$xd - 0.2}] $ybus [expr {$xd + 0.2}] $yc
    via via1 [expr {$xd - 0.13}] [expr {$ybus - 0.13}] [expr {$xd + 0.13}] [expr {$ybus + 0.13}]
}

# a gate on the side of a fet down on metal2 to a code bus
proc gate_down {dev ybus} {
    lassign [dict get $dev gate] gx gy
    rect metal2 [expr {$gx - 0.2}] $ybus [expr {$gx + 0.2}] $gy
    via via1 [expr {$gx - 0.13}] [expr {$ybus - 0.13}] [expr {$gx + 0.13}] [expr {$ybus + 0.13}]
}

# ring rails of a fet's two rows out to a metal2 strap up to the vss rail
proc vss_strap {a b x} {
    foreach dev [list $a $b] {
        lassign [dict get $dev ring] r0 q0 r1 q1
        set edge [expr {abs($x - $r0) < abs($x - $r1) ? $r0 : $r1}]
        set beyond [expr {$x > $edge ? $x + 0.3 : $x - 0.3}]
        rect metal1 $beyond [expr {$q0 - 0.45}] $edge [expr {$q0 + 0.2}]
        via via1 [expr {$x - 0.13}] [expr {$q0 - 0.255}] [expr {$x + 0.13}] [expr {$q0 + 0.005}]
    }
    lassign [dict get $b ring] r0 q0 r1 q1
    rect metal2 [expr {$x - 0.2}] [expr {$q0 - 0.3}] [expr {$x + 0.2}] $::vss_top
    via via1 [expr {$x - 0.13}] [expr {$::vss_top - 0.13}] [expr {$x + 0.13}] [expr {$::vss_top + 0.13}]
}

# One bank bit: switch in two rows under its capacitor, bias resistor below,
# the capacitor's plate as a metal3 strip down through both
proc bank_bit {switch resistor node cap fingers finger xc sign code} {
    global fet_a fet_b res_y bus_y vbank_y
    set a [fet x${switch}a $fingers $finger $xc $fet_a $sign [expr {-$sign}]]
    set b [fet x${switch}b $fingers $finger $xc $fet_b $sign [expr {-$sign}]]
    lassign [resistor x$resistor sky130_fd_pr__res_xhigh_po_0p35 20 $xc $res_y $sign] rtop rbottom
    mim_tab $cap $xc [expr {$res_y + 11.0}]
    foreach dev [list $a $b] {
        lassign [dict get $dev drain] p q r s
        via via2 [expr {$xc - 0.3}] [expr {$q + 0.2}] [expr {$xc + 0.3}] [expr {$s - 0.2}]
    }
    gate_down $a [dict get $bus_y $code]
    vss_strap $a $b [expr {$sign < 0 ? [lindex [dict get $a ring] 0] - 0.5 : [lindex [dict get $a ring] 2] + 0.5}]
    pad_up $rtop
    pad_down $rbottom $vbank_y [expr {$sign * 0.8}]
    name $node metal3 $xc [expr {$fet_a + 4.5}]
}

# metal1 bus with a substrate tap under it
proc tap_bus {x0 y0 x1 y1} {
    rect psubdiff $x0 $y0 $x1 $y1
    rect psubdiffcont [expr {$x0 + 0.2}] [expr {($y0 + $y1) / 2 - 0.085}] [expr {$x1 - 0.2}] [expr {($y0 + $y1) / 2 + 0.085}]
    rect locali [expr {$x0 + 0.12}] [expr {($y0 + $y1) / 2 - 0.17}] [expr {$x1 - 0.12}] [expr {($y0 + $y1) / 2 + 0.17}]
    for {set x [expr {$x0 + 0.4}]} {$x < $x1 - 0.6} {set x [expr {$x + 1.0}]} {
        rect mcon $x [expr {($y0 + $y1) / 2 - 0.085}] [expr {$x + 0.17}] [expr {($y0 + $y1) / 2 + 0.085}]
    }
    rect metal1 $x0 [expr {($y0 + $y1) / 2 - 0.3}] $x1 [expr {($y0 + $y1) / 2 + 0.3}]
}

# Floorplan

# rows: tank capacitors, drain and gate capacitors, devices, resistors
set row1 0.0
set row2 -25.0
set fet_a -50.5
set fet_b -59.0
set var_a -51.5
set var_b -62.2
set res_y -93.0

# code buses between the devices and the resistors, bias buses under the resistors
set bus_y {c0 -69.5 c1 -70.7 c2 -71.9 c3 -73.1 f0 -74.3 f1 -75.5 f2 -76.7 vctrl -77.9}
set vbank_y -107.5
set vdd_y -109.0
set vgate_y -110.5
set vss_y -112.5
set vss_top -42.8
set xmax 196.0

# gate crossing in the gap above the drain and gate capacitors
set cross_y {n -19.5 p -21.5}

# coarse bits: capacitor size, fingers a half, centre
set coarse {3 15.47 40 87.735 2 10.9 20 105.65 1 7.66 10 119.63 0 5.37 5 130.885}
# fine bits: capacitor size, fingers a half, finger width, centre
set fine {0 4.49 3 31.745 1 6.41 6 40.905 2 9.12 12 52.36}

foreach {side sign other} {p -1 n n 1 p} {
    proc sx {x} "return \[expr {$sign * \$x}\]"

    # tank capacitors and their bus
    set ctb [mim xctb_$other 17.17 [sx 10.585] $row1 $sign]
    set ctc [mim xctc_$side 21.06 [sx 40.03] $row1 $sign]
    set tank_caps [list $ctb $ctc]
    foreach {bit size fingers centre} $coarse {
        set ccs($bit) [mim xccs${bit}_$side $size [sx $centre] $row1 $sign]
        lappend tank_caps $ccs($bit)
    }
    set cvca [mim xcvca_$side 9.85 [sx 143.925] $row1 $sign]
    set cvcb [mim xcvcb_$side 9.85 [sx 159.925] $row1 $sign]
    lappend tank_caps $cvca $cvcb
    foreach cap $tank_caps { mim_top $cap }
    rect metal5 [sx 2.0] [expr {$row1 - 2.75}] [sx 165.0] [expr {$row1 - 0.45}]
    pin tank_$side metal5 [sx 100.0] [expr {$row1 - 1.6}]

    # gate capacitor, its bus and strip, and the crossing from the far tank
    # Both gate lines run their drop on metal3 and their cross on metal2 with
    # the same lengths and cross once, so the two halves see the same wiring.
    set cgate [mim xcgate_$side 15.66 [sx 9.83] $row2 $sign]
    mim_top $cgate
    rect metal5 [sx 1.5] [expr {$row2 - 2.75}] [sx 22.65] [expr {$row2 - 0.45}]
    stack 3 5 [sx 21.5] [expr {$row2 - 1.6}] 1.0
    mim_tab $cgate [sx 16.0] $vss_top
    stack 1 3 [sx 16.0] $vss_top 0.6
    set gx [sx 22.0]
    set cy [dict get $cross_y $side]
    rect metal3 [expr {$gx - 0.5}] [expr {$cy + 0.4}] [expr {$gx + 0.5}] [expr {$res_y + 11.0}]
    name gate_$side metal3 $gx [expr {$row2 - 8.0}]
    set cb [dict get $cross_y $other]
    set strip [sx -22.0]
    mim_tab $ctb [sx 10.0] [expr {$cb - 0.4}]
    via via2 [expr {[sx 10.0] - 0.3}] [expr {$cb - 0.3}] [expr {[sx 10.0] + 0.3}] [expr {$cb + 0.3}]
    rect metal2 [sx 10.0] [expr {$cb - 0.4}] $strip [expr {$cb + 0.4}]
    via via2 [expr {$strip - 0.3}] [expr {$cb - 0.3}] [expr {$strip + 0.3}] [expr {$cb + 0.3}]

    # drain capacitors on their bus; the drain strip joins ctc's plate in the gap
    set cdrv [mim xcdrv_$side 13.0 [sx 67.1] $row2 $sign]
    foreach {bit size fingers centre} $fine {
        set cfs($bit) [mim xcfs${bit}_$side $size [sx $centre] $row2 $sign]
        mim_top $cfs($bit)
    }
    mim_top $cdrv
    rect metal5 [sx 24.25] [expr {$row2 - 2.75}] [sx 77.0] [expr {$row2 - 0.45}]
    pin drv_$side metal5 [sx 50.0] [expr {$row2 - 1.6}]
    set dx [sx 25.25]
    rect metal3 [expr {$dx - 0.75}] [expr {$fet_b - 2.0}] [expr {$dx + 0.75}] -22.5
    rect metal3 [sx 24.5] -23.5 [sx 31.5] -22.5
    mim_tab $ctc [sx 30.75] -23.0 1.5
    stack 3 5 [sx 25.4] [expr {$row2 - 1.6}] 1.0


    # cross-coupled pair, two rows of 32 fingers in one p-well on deep n-well
    set pair_a [fet xpair_${side}a 32 5 [sx 11.0] $fet_a $sign [expr {$sign}]]
    set pair_b [fet xpair_${side}b 32 5 [sx 11.0] $fet_b $sign [expr {$sign}]]
    foreach dev [list $pair_a $pair_b] {
        lassign [dict get $dev drain] a b c d
        rect metal2 $a $b [sx 26.0] $d
        via via2 [expr {$dx - 0.5}] [expr {$b + 0.2}] [expr {$dx + 0.5}] [expr {$d - 0.2}]
        lassign [dict get $dev source] a b c d
        rect metal2 $a $b 0 $d
        lassign [dict get $dev gate] px py
        rect metal2 $px [expr {$py - 0.25}] $gx [expr {$py + 0.25}]
        via via2 [expr {$gx - 0.3}] [expr {$py - 0.2}] [expr {$gx + 0.3}] [expr {$py + 0.2}]
        lassign [dict get $dev ring] a b c d
        rect metal1 $a [expr {$b - 0.45}] 0 [expr {$b + 0.2}]
    }
    name drv_$side metal3 $dx [expr {$fet_a + 2.0}]

    # gate resistor to vgate
    lassign [resistor xrgate_$side sky130_fd_pr__res_high_po_0p35 20 $gx $res_y $sign] rtop rbottom
    pad_up $rtop
    pad_down $rbottom $vgate_y [sx 0.8]

    # fine bank under its capacitors
    foreach {bit size fingers centre} $fine {
        bank_bit swf${bit}_$side rfs${bit}_$side fs${bit}_$side $cfs($bit) $fingers 4.665 [sx $centre] $sign f$bit
    }

    # cdrv's plate, which is vss, down to a ring rail of the fine bank
    set vx [sx 63.5]
    mim_tab $cdrv $vx [expr {$fet_a - 4.0}]
    stack 1 3 $vx [expr {$fet_a - 3.8}] 0.6
    rect metal1 [sx 55.5] [expr {$fet_a - 4.2}] [sx 64.0] [expr {$fet_a - 3.4}]

    # coarse bank under its capacitors
    foreach {bit size fingers centre} $coarse {
        bank_bit sw${bit}_$side rcs${bit}_$side cs${bit}_$side $ccs($bit) $fingers 5 [sx $centre] $sign c$bit
    }

    # varactors, five fingers a row, under their coupling capacitors
    foreach {group cap centre rest} [list a $cvca 143.925 $vdd_y b $cvcb 159.925 $vbank_y] {
        set xc [sx $centre]
        set ya [varactor xvar_${side}${group}1 5 $xc $var_a $sign]
        set yb [varactor xvar_${side}${group}2 5 $xc $var_b $sign]
        mim_tab $cap $xc [expr {$res_y + 11.0}]
        foreach dev [list $ya $yb] yc [list $var_a $var_b] {
            lassign [dict get $dev ring] r0 q0 r1 q1
            # gates out over the ring at the centre finger, onto the strip
            foreach {from to} [list [expr {$yc + 4.2}] [expr {$q1 + 0.45}] [expr {$yc - 4.2}] [expr {$q0 - 0.45}]] {
                rect metal1 [expr {$xc - 0.15}] [expr {min($from, $to)}] [expr {$xc + 0.15}] [expr {max($from, $to)}]
                stack 1 3 $xc $to 0.4
            }
            # wells out on the inner side, down to vctrl
            set wx [expr {$sign < 0 ? $r1 + 0.6 : $r0 - 0.6}]
            rect metal2 $wx [expr {$yc - 0.4}] $xc [expr {$yc + 0.4}]
        }
        set wx [expr {$sign < 0 ? [lindex [dict get $ya ring] 2] + 0.6 : [lindex [dict get $ya ring] 0] - 0.6}]
        tap_bus [expr {$xc - 7.5}] -45.7 [expr {$xc + 7.5}] -44.9
        tap_bus [expr {$xc - 7.5}] -68.7 [expr {$xc + 7.5}] -67.9
        set tx [expr {$xc + $sign * 7.2}]
        rect metal2 [expr {$tx - 0.2}] -68.43 [expr {$tx + 0.2}] $vss_top
        foreach ty [list $vss_top -45.3 -68.3] {
            via via1 [expr {$tx - 0.13}] [expr {$ty - 0.13}] [expr {$tx + 0.13}] [expr {$ty + 0.13}]
        }
        rect metal2 [expr {$wx - 0.2}] [dict get $bus_y vctrl] [expr {$wx + 0.2}] $var_a
        via via1 [expr {$wx - 0.13}] [expr {[dict get $bus_y vctrl] - 0.13}] [expr {$wx + 0.13}] [expr {[dict get $bus_y vctrl] + 0.13}]
        lassign [resistor xrvar${group}_$side sky130_fd_pr__res_high_po_0p35 20 $xc $res_y $sign] rtop rbottom
        pad_up $rtop
        pad_down $rbottom $rest [sx 0.8]
        name var${group}_$side metal3 $xc [expr {$var_a + 6.0}]
    }

    # bank bias capacitor, half on each side, vbank on top and vss below
    set cbank [mim xcbank_$side 21.92 [sx 180.96] [expr {$row1 - 1.0}] $sign]
    set bx [sx 168.0]
    lassign [dict get $cbank plate] p0 q0 p1 q1
    set inner [expr {$sign < 0 ? [dict get $cbank x1] - 1.0 : [dict get $cbank x0] + 1.0}]
    rect metal4 $inner [expr {$row1 - 6.0}] [expr {$bx}] [expr {$row1 - 4.0}]
    stack 3 4 $bx [expr {$row1 - 5.0}] 1.0
    rect metal3 [expr {$bx - 0.5}] [expr {$vbank_y - 0.3}] [expr {$bx + 0.5}] [expr {$row1 - 4.6}]
    stack 1 3 $bx $vbank_y 0.6
    set sx2 [sx 175.0]
    mim_tab $cbank $sx2 $vss_y
    stack 1 3 $sx2 $vss_y 0.6
    stack 1 3 $sx2 $vss_top 0.6
}

# bank bias divider, top resistor on the p side and bottom on the n side
lassign [resistor xrbank_top sky130_fd_pr__res_high_po_0p35 2.0 -186.0 -87.0 -1] rtop rbottom
pad_down $rtop $vdd_y -1.2
pad_down $rbottom $vbank_y 1.2
lassign [resistor xrbank_bottom sky130_fd_pr__res_high_po_0p35 4.1 186.0 -87.0 1] rtop rbottom
pad_down $rtop $vbank_y 1.2
pad_down $rbottom $vss_y -1.2

# vss rail with its substrate tap above the devices
tap_bus -$xmax [expr {$vss_top - 0.5}] $xmax [expr {$vss_top + 0.5}]

# pair's tail at the axis, its deep n-well and the ring on vdd_osc
pin tail metal2 0 [expr {$fet_a - 1.0}]
rect metal2 -0.5 [expr {$fet_b - 1.0}] 0.5 [expr {$fet_a - 1.0}]
set dnw [list -21.5 [expr {$fet_b - 6.0}] 21.5 [expr {$fet_a + 5.5}]]
lassign $dnw d0 e0 d1 e1
rect dnwell $d0 $e0 $d1 $e1
foreach {a b c d} [list [expr {$d0 - 0.4}] [expr {$e0 - 0.4}] [expr {$d1 + 0.4}] [expr {$e0 + 1.03}] \
                       [expr {$d0 - 0.4}] [expr {$e1 - 1.03}] [expr {$d1 + 0.4}] [expr {$e1 + 0.4}] \
                       [expr {$d0 - 0.4}] $e0 [expr {$d0 + 1.03}] $e1 \
                       [expr {$d1 - 1.03}] $e0 [expr {$d1 + 0.4}] $e1] {
    rect nwell $a $b $c $d
}
set ty [expr {$e0 + 0.3}]
rect nsubdiff [expr {$d0 + 0.2}] [expr {$ty - 0.2}] [expr {$d1 - 0.2}] [expr {$ty + 0.25}]
rect nsubdiffcont [expr {$d0 + 0.4}] [expr {$ty - 0.035}] [expr {$d1 - 0.4}] [expr {$ty + 0.135}]
rect locali [expr {$d0 + 0.3}] [expr {$ty - 0.065}] [expr {$d1 - 0.3}] [expr {$ty + 0.165}]
for {set x [expr {$d0 + 1.0}]} {$x < $d1 - 1.0} {set x [expr {$x + 1.0}]} {
    rect mcon $x [expr {$ty - 0.035}] [expr {$x + 0.17}] [expr {$ty + 0.135}]
}
rect metal1 [expr {$d0 + 0.5}] [expr {$ty - 0.15}] [expr {$d1 - 0.5}] [expr {$ty + 0.25}]
rect metal2 -0.3 $vdd_y 0.3 [expr {$ty + 0.1}]
via via1 -0.13 [expr {$ty - 0.08}] 0.13 [expr {$ty + 0.18}]
via via1 -0.13 [expr {$vdd_y - 0.13}] 0.13 [expr {$vdd_y + 0.13}]

# buses and their pins at the p end
foreach {net y} $bus_y {
    rect metal1 -$xmax [expr {$y - 0.3}] $xmax [expr {$y + 0.3}]
    pin $net metal1 [expr {-$xmax + 0.5}] $y
}
foreach {net y} [list vbank $vbank_y vdd_osc $vdd_y vgate $vgate_y] {
    rect metal1 -$xmax [expr {$y - 0.3}] $xmax [expr {$y + 0.3}]
}
name vbank metal1 [expr {-$xmax + 0.5}] $vbank_y
pin vdd_osc metal1 [expr {-$xmax + 0.5}] $vdd_y
pin vgate metal1 [expr {-$xmax + 0.5}] $vgate_y
tap_bus -$xmax [expr {$vss_y - 0.6}] $xmax [expr {$vss_y + 0.6}]
pin vss metal1 [expr {-$xmax + 0.5}] $vss_y

# write
select top cell
save $top
gds write $top.gds
puts "layout: [box width] x [box height] internal units"
quit -noprompt
