# First integrator: capacitor array, switches and top cell integrator1

# OTA and CMFB core, or a stand-in with its pins until it is drawn
set int1_here [file dirname [info script]]
set int1_core_file [file join $int1_here integrator1_core.tcl]
if {[file exists $int1_core_file]} {
    source $int1_core_file
} else {
    source [file join $int1_here .. build scratch array int1_core_stub.tcl]
}

# Geometry helpers

proc int1_snap {v} {
    return [format %.3f [expr {round($v / 0.005) * 0.005}]]
}

proc int1_rect {layer x1 y1 x2 y2} {
    set xa [int1_snap [expr {min($x1, $x2)}]]
    set xb [int1_snap [expr {max($x1, $x2)}]]
    set ya [int1_snap [expr {min($y1, $y2)}]]
    set yb [int1_snap [expr {max($y1, $y2)}]]
    box values ${xa}um ${ya}um ${xb}um ${yb}um
    paint $layer
}

# Left-half coordinates, mirrored for the right half when s is -1
proc int1_mrect {s layer x1 y1 x2 y2} {
    int1_rect $layer [expr {$s * $x1}] $y1 [expr {$s * $x2}] $y2
}

proc int1_label {net layer x1 y1 x2 y2} {
    int1_rect $layer $x1 $y1 $x2 $y2
    label $net c $layer
    select area label
    port make
    select clear
}

# Kit cells

proc int1_cell {type args} {
    global int1_cells
    set key [list $type {*}$args]
    if {![info exists int1_cells($key)]} {
        set int1_cells($key) [magic::gencell_makecell sg13g2::$type {*}$args]
        load integrator1 -silent
    }
    return $int1_cells($key)
}

proc int1_place {name cell x y} {
    set inst [getcell $cell child 0 0 parent [int1_snap $x]um [int1_snap $y]um]
    select cell $inst
    identify $name
    select clear
}

# Drains and sources stay 10 percent short of the gate ends, since the
# generator's full-length Metal2 strips break M2.b at the gate straps.
proc int1_mos {name type w nf x y} {
    int1_place $name [int1_cell sg13_hv_$type w $w l 0.45 nf $nf guard 1 \
        conn_gates 1 viasrc 90 viadrn 90] $x $y
}

# Metal2 strip k of a device centred at x
proc int1_strips {x nf parity} {
    set xs {}
    for {set k $parity} {$k <= $nf} {incr k 2} {
        lappend xs [expr {$x + ($k - $nf / 2.0) * 0.83}]
    }
    return $xs
}

# Metal3 strap over Metal2 strips, out to x1 and x2
proc int1_strap {xs y x1 x2} {
    int1_rect m3 $x1 [expr {$y - 0.6}] $x2 [expr {$y + 0.6}]
    foreach x $xs {
        int1_rect via2 [expr {$x - 0.1}] [expr {$y - 0.4}] [expr {$x + 0.1}] [expr {$y + 0.4}]
    }
}

proc int1_via3 {x y} {
    int1_rect via3 [expr {$x - 0.4}] [expr {$y - 0.4}] [expr {$x + 0.4}] [expr {$y + 0.4}]
}

# Gate strap of a device centred at x to a Metal4 line at xl
proc int1_gate {x ybar xl {tie 1}} {
    int1_rect via2 [expr {$x - 0.1}] [expr {$ybar - 0.1}] [expr {$x + 0.1}] [expr {$ybar + 0.1}]
    set end [expr {$xl < $x ? $x + 0.3 : $x - 0.3}]
    int1_rect m3 $end [expr {$ybar - 0.2}] $xl [expr {$ybar + 0.2}]
    int1_rect m3 [expr {$xl - 0.4}] [expr {$ybar - 0.4}] [expr {$xl + 0.4}] [expr {$ybar + 0.4}]
    if {$tie} {
        int1_via3 $xl $ybar
    }
}

# Metal3 to Metal5 on a bus line
proc int1_drop {x y} {
    int1_rect via3 [expr {$x - 0.4}] [expr {$y - 0.6}] [expr {$x + 0.4}] [expr {$y + 0.6}]
    int1_rect via4 [expr {$x - 0.4}] [expr {$y - 0.6}] [expr {$x + 0.4}] [expr {$y + 0.6}]
}

load integrator1 -silent
units microns

# Core
draw_int1_core
load integrator1 -silent
lassign $core_size core_w core_h
set core_top -103.0
set core_x0 [int1_snap [expr {-$core_w / 2.0}]]
set core_y0 [int1_snap [expr {$core_top - $core_h}]]
set int1_core [getcell int1_core child 0 0 parent ${core_x0}um ${core_y0}um]
select cell $int1_core
identify xcore
select clear

proc int1_pin {net} {
    global core_pin core_x0 core_y0
    lassign $core_pin($net) x y
    return [list [expr {$core_x0 + $x}] [expr {$core_y0 + $y}]]
}

proc int1_pin_layer {net} {
    global core_pin
    return [string map {metal m} [string tolower $core_pin($net,layer)]]
}

# Capacitor array
# Units on a 35 um by 30 um grid, columns -2..2 and rows -2..2. Rows 2 and
# -2, column 0 and two middle-row units are dummies. Both halves share the
# array centre: Cs at (-2,0) and (2,0), Ci of the positive half at
# (-1,1) (2,1) (-1,-1) (2,-1), of the negative half mirrored.
set cap_unit [int1_cell cap_cmim w 25.77 l 25.77]
set cap_px 35.0
set cap_py 30.0
set cap_half 13.485
set cap_top_half 12.685

set cap_role(-2,0) xcsp
set cap_role(2,0) xcsn
set cap_role(-1,1) xcip1
set cap_role(2,1) xcip2
set cap_role(-1,-1) xcip3
set cap_role(2,-1) xcip4
set cap_role(-2,1) xcin1
set cap_role(1,1) xcin2
set cap_role(-2,-1) xcin3
set cap_role(1,-1) xcin4

set dummy 0
for {set r -2} {$r <= 2} {incr r} {
    for {set c -2} {$c <= 2} {incr c} {
        if {[info exists cap_role($c,$r)]} {
            set name $cap_role($c,$r)
        } else {
            set name xcdummy[incr dummy]
        }
        int1_place $name $cap_unit [expr {$c * $cap_px}] [expr {$r * $cap_py}]
    }
}

# Ci plate tracks in the channels between columns -2/-1 and 1/2
# Each channel holds two tracks of a Metal5 line under a TopMetal1 line of
# the same unit's plates: vgp over outn on the left, vgn over outp on the right.
set channel_a [expr {-2 * $cap_px + $cap_half}]
set channel_b [expr {-$cap_px - $cap_half}]
set track_top [expr {$cap_py + 4.0}]
set bus_y(VSS) -79.0
set bus_y(outp) -84.0
set bus_y(outn) -88.0
set bus_y(vgn) -92.0
set bus_y(vgp) -98.0

# Track edges: Metal5 x1 x2, then TopMetal1 x1 x2
set track(L) [list [expr {$channel_a + 0.6}] [expr {$channel_a + 2.6}] \
    [expr {$channel_a + 0.84}] [expr {$channel_a + 2.48}]]
set track(R) [list [expr {$channel_b - 2.6}] [expr {$channel_b - 0.6}] \
    [expr {$channel_b - 2.48}] [expr {$channel_b - 0.84}]]

proc int1_track {s which m5net tm1net} {
    global track_top bus_y track
    lassign $track($which) m1 m2 t1 t2
    set ym $bus_y($m5net)
    set yt $bus_y($tm1net)
    int1_mrect $s m5 $m1 [expr {$ym - 1.0}] $m2 $track_top
    int1_mrect $s via4 [expr {$m1 + 0.3}] [expr {$ym - 0.6}] [expr {$m2 - 0.3}] [expr {$ym + 0.6}]
    int1_mrect $s m6 $t1 [expr {$yt - 1.0}] $t2 $track_top
    int1_mrect $s m5 $t1 [expr {$yt - 1.0}] $t2 [expr {$yt + 3.0}]
    int1_mrect $s via5 [expr {$t1 + 0.22}] [expr {$yt + 1.4}] [expr {$t2 - 0.22}] [expr {$yt + 2.6}]
    int1_mrect $s via4 [expr {$t1 + 0.3}] [expr {$yt - 0.4}] [expr {$t2 - 0.3}] [expr {$yt + 0.4}]
}

int1_track 1 L outn vgp
int1_track 1 R outp vgn
int1_track -1 R outn vgp
int1_track -1 L outp vgn

# Ci plate straps, one line per plate
proc int1_ci_plate {c r plate} {
    global cap_px cap_py cap_half cap_top_half track
    set s [expr {$c < 0 ? 1 : -1}]
    set xl [expr {-abs($c) * $cap_px}]
    set yc [expr {$r * $cap_py}]
    if {abs($c) == 2} {
        lassign $track(L) m1 m2 t1 t2
        set edge(bottom) [expr {$xl + $cap_half - 0.1}]
        set edge(top) [expr {$xl + $cap_top_half - 0.2}]
        set far(bottom) $m2
        set far(top) $t2
    } else {
        lassign $track(R) m1 m2 t1 t2
        set edge(bottom) [expr {$xl - $cap_half + 0.1}]
        set edge(top) [expr {$xl - $cap_top_half + 0.2}]
        set far(bottom) $m1
        set far(top) $t1
    }
    set layer [expr {$plate eq "top" ? "m6" : "m5"}]
    int1_mrect $s $layer $edge($plate) [expr {$yc - 4.0}] $far($plate) [expr {$yc + 4.0}]
}

int1_ci_plate -1 1 top
int1_ci_plate -1 1 bottom
int1_ci_plate 2 1 top
int1_ci_plate 2 1 bottom
int1_ci_plate -1 -1 top
int1_ci_plate -1 -1 bottom
int1_ci_plate 2 -1 top
int1_ci_plate 2 -1 bottom
int1_ci_plate -2 1 top
int1_ci_plate -2 1 bottom
int1_ci_plate 1 1 top
int1_ci_plate 1 1 bottom
int1_ci_plate -2 -1 top
int1_ci_plate -2 -1 bottom
int1_ci_plate 1 -1 top
int1_ci_plate 1 -1 bottom

# Dummy straps
proc int1_dummy_h {c r} {
    global cap_px cap_py cap_half cap_top_half
    set x1 [expr {$c * $cap_px}]
    set x2 [expr {($c + 1) * $cap_px}]
    set y [expr {$r * $cap_py}]
    int1_rect m5 [expr {$x1 + $cap_half - 0.1}] [expr {$y - 3.0}] [expr {$x2 - $cap_half + 0.1}] [expr {$y + 3.0}]
    int1_rect m6 [expr {$x1 + $cap_top_half - 0.2}] [expr {$y - 3.0}] [expr {$x2 - $cap_top_half + 0.2}] [expr {$y + 3.0}]
}

proc int1_dummy_v {c r} {
    global cap_px cap_py cap_half cap_top_half
    set x [expr {$c * $cap_px}]
    set y1 [expr {$r * $cap_py}]
    set y2 [expr {($r + 1) * $cap_py}]
    int1_rect m5 [expr {$x - 3.0}] [expr {$y1 + $cap_half - 0.1}] [expr {$x + 3.0}] [expr {$y2 - $cap_half + 0.1}]
    int1_rect m6 [expr {$x - 3.0}] [expr {$y1 + $cap_top_half - 0.2}] [expr {$x + 3.0}] [expr {$y2 - $cap_top_half + 0.2}]
}

foreach c {-2 -1 0 1} {
    int1_dummy_h $c 2
}
foreach r {-2 -1 0 1} {
    int1_dummy_v 0 $r
}
int1_dummy_h -1 0
int1_dummy_h 0 0
int1_dummy_h -1 -2
int1_dummy_h 0 -2

# Dummy plates tied to VSS under the bottom row
set ybottom [expr {-2 * $cap_py - $cap_half}]
foreach c {-2 -1 0 1 2} {
    set x [expr {$c * $cap_px}]
    int1_rect m6 [expr {$x - 3.0}] [expr {$ybottom + 1.0}] [expr {$x + 3.0}] [expr {$ybottom - 4.0}]
    int1_rect m5 [expr {$x - 3.0}] [expr {$ybottom + 0.1}] [expr {$x + 3.0}] [expr {$bus_y(VSS) - 1.0}]
    int1_rect via5 [expr {$x - 0.6}] [expr {$ybottom - 3.4}] [expr {$x + 0.6}] [expr {$ybottom - 2.2}]
    int1_rect m4 [expr {$x - 1.0}] [expr {$bus_y(VSS) - 1.0}] [expr {$x + 1.0}] [expr {$bus_y(VSS) + 1.0}]
    int1_drop $x $bus_y(VSS)
}
int1_rect m3 -101.0 [expr {$bus_y(VSS) - 1.5}] 101.0 [expr {$bus_y(VSS) + 1.5}]

# Plate buses above the core
foreach net {outp outn vgn vgp} {
    lassign [int1_pin $net] px py
    set layer [int1_pin_layer $net]
    set y $bus_y($net)
    set h [expr {$net in {vgn vgp} ? 0.6 : 1.0}]
    set inner [expr {[lindex $track(R) 0] - 0.1}]
    set outer [expr {-[lindex $track(L) 0] + 0.1}]
    switch $net {
        outp {set xa $inner ; set xb $outer}
        outn {set xa [expr {-$outer}] ; set xb [expr {-$inner}]}
        vgn {set xa -96.5 ; set xb $outer}
        vgp {set xa [expr {-$outer}] ; set xb 96.5}
    }
    set xa [expr {min($xa, $px - 0.4)}]
    set xb [expr {max($xb, $px + 0.4)}]
    int1_rect m4 $xa [expr {$y - $h}] $xb [expr {$y + $h}]
    int1_rect m3 [expr {$px - 0.3}] $py [expr {$px + 0.3}] [expr {$y + 0.4}]
    int1_rect via3 [expr {$px - 0.3}] [expr {$y - 0.4}] [expr {$px + 0.3}] [expr {$y + 0.4}]
    if {$layer eq "m4"} {
        int1_rect via3 [expr {$px - 0.3}] [expr {$py - 0.3}] [expr {$px + 0.3}] [expr {$py + 0.3}]
    }
    set yl [expr {$bus_y(vgp) - 2.0}]
    int1_label $net m3 [expr {$px - 0.3}] [expr {$yl - 0.5}] [expr {$px + 0.3}] [expr {$yl + 0.5}]
}

# Global bus under the core
set global_nets {VSS AVDD vcm ph1 ph1b ph2 ph2b ph1d ph1db refp refn}
set global_x 156.0
set i 0
foreach net $global_nets {
    set gy($net) [expr {$core_y0 - 8.0 - 4.0 * $i}]
    int1_rect m5 -$global_x [expr {$gy($net) - 1.0}] $global_x [expr {$gy($net) + 1.0}]
    box values [expr {-$global_x}]um [expr {$gy($net) - 1.0}]um [expr {-$global_x + 2.0}]um [expr {$gy($net) + 1.0}]um
    label $net c m5
    select area label
    port make
    select clear
    incr i
}

# Delayed phase 2 is a port of the schematic that nothing inside uses
set y [expr {$gy(refn) - 6.0}]
int1_label ph2d m5 -$global_x [expr {$y - 1.0}] [expr {-$global_x + 4.0}] [expr {$y + 1.0}]
int1_label ph2db m5 [expr {-$global_x + 8.0}] [expr {$y - 1.0}] [expr {-$global_x + 12.0}] [expr {$y + 1.0}]

# Core side pins
# Pins on the global bus jog out on Metal4 and run down on Metal3; the
# others carry their port label on a pad over the pin.
set jog(left) 0
set jog(right) 0
foreach name [lsort [array names core_pin]] {
    if {[string match *,layer $name] || $name in {outp outn vgn vgp}} continue
    lassign [int1_pin $name] px py
    set layer [int1_pin_layer $name]
    if {$name ni $global_nets} {
        int1_label $name $layer [expr {$px - 0.4}] [expr {$py - 0.3}] [expr {$px + 0.4}] [expr {$py + 0.3}]
        continue
    }
    if {$px < $core_x0 + $core_w / 2.0} {
        set xj [expr {$core_x0 - 3.0 - 2.0 * $jog(left)}]
        incr jog(left)
    } else {
        set xj [expr {$core_x0 + $core_w + 3.0 + 2.0 * $jog(right)}]
        incr jog(right)
    }
    set xe [expr {$xj < $px ? $core_x0 - 1.0 : $core_x0 + $core_w + 1.0}]
    if {$layer eq "m3"} {
        int1_rect m3 $px [expr {$py - 0.4}] $xe [expr {$py + 0.4}]
        int1_via3 $xe $py
        int1_rect m4 $xe [expr {$py - 0.4}] $xj [expr {$py + 0.4}]
    } else {
        int1_rect m4 $px [expr {$py - 0.4}] $xj [expr {$py + 0.4}]
    }
    int1_rect m4 [expr {$xj - 0.4}] [expr {$py - 0.4}] [expr {$xj + 0.4}] [expr {$py + 0.4}]
    int1_via3 $xj $py
    int1_rect m3 [expr {$xj - 0.4}] [expr {$gy($name) - 0.6}] [expr {$xj + 0.4}] [expr {$py + 0.4}]
    int1_drop $xj $gy($name)
}

# Switches
# One half, drawn in the left half's coordinates and mirrored for the
# right: tgate rows of PMOS beside NMOS on common Metal3 straps, Metal4
# lines beside them, Metal1 rails for the well and substrate ties.
proc int1_switches {s a b vg in yu yd} {
    global gy bus_y
    set xn -106.0
    set xp -116.0
    set line($b) -88.0
    set line($a) -92.0
    set line($vg) -96.0
    set line(VSS) -100.0
    set line(AVDD) -123.0
    set i 0
    foreach net {vcm ph1 ph1b ph2 ph2b ph1d ph1db refp refn} {
        set line($net) [expr {-127.0 - 3.0 * $i}]
        incr i
    }
    set xlabel -160.0
    set x2 [expr {$s * $xn}]
    set x1 [expr {$s * $xp}]
    set side [expr {$s > 0 ? "p" : "n"}]

    # Top-plate switches to VCM (phase 1) and to the virtual ground (phase 2)
    foreach {row y net gn gp} [list 1 45.0 vcm ph1 ph1b 2 15.0 $vg ph2 ph2b] {
        int1_mos xst${side}${row}_n nmos 12 2 $x2 $y
        int1_mos xst${side}${row}_p pmos 24 2 $x1 $y
        set yb [expr {$y + 2.5}]
        int1_strap [concat [int1_strips $x1 2 0] [int1_strips $x2 2 0]] $yb \
            [expr {$s * ($xp - 1.0)}] [expr {$s * ($line($b) + 1.0)}]
        int1_via3 [expr {$s * $line($b)}] $yb
        set yo [expr {$y - 2.5}]
        if {$net eq "vcm"} {
            int1_strap [concat [int1_strips $x1 2 1] [int1_strips $x2 2 1]] $yo \
                [expr {$s * ($line(vcm) - 0.75)}] [expr {$s * ($xn + 0.5)}]
        } else {
            int1_strap [concat [int1_strips $x1 2 1] [int1_strips $x2 2 1]] $yo \
                [expr {$s * ($xp - 1.0)}] [expr {$s * ($line($vg) + 1.0)}]
        }
        int1_via3 [expr {$s * $line($net)}] $yo
        int1_gate $x2 [expr {$y + 6.22}] [expr {$s * $line($gn)}]
        int1_gate $x1 [expr {$y + 12.22}] [expr {$s * $line($gp)}]
        int1_mrect $s m1 [expr {$xn + 0.83 + 0.43}] [expr {$y - 0.5}] $line(VSS) [expr {$y + 0.5}]
        int1_mrect $s m1 [expr {$xp - 0.83 - 0.43}] [expr {$y - 0.5}] $line(AVDD) [expr {$y + 0.5}]
    }

    # Input switch, phase 1 delayed
    set y -14.0
    int1_mos xsi${side}_n nmos 10.5 4 $x2 $y
    int1_mos xsi${side}_p pmos 21 4 $x1 $y
    set ya [expr {$y + 2.5}]
    int1_strap [concat [int1_strips $x1 4 0] [int1_strips $x2 4 0]] $ya \
        [expr {$s * ($xp - 2.0)}] [expr {$s * ($line($a) + 1.0)}]
    int1_via3 [expr {$s * $line($a)}] $ya
    set yi [expr {$y - 2.5}]
    int1_strap [concat [int1_strips $x1 4 1] [int1_strips $x2 4 1]] $yi \
        [expr {$s * $xlabel}] [expr {$s * ($xn + 1.5)}]
    int1_label $in m3 [expr {$s * $xlabel}] [expr {$yi - 0.6}] [expr {$s * ($xlabel + 1.0)}] [expr {$yi + 0.6}]
    int1_gate $x2 [expr {$y + 5.47}] [expr {$s * $line(ph1d)}]
    int1_gate $x1 [expr {$y + 10.72}] [expr {$s * $line(ph1db)}]
    int1_mrect $s m1 [expr {$xn + 1.66 + 0.43}] [expr {$y - 0.5}] $line(VSS) [expr {$y + 0.5}]
    int1_mrect $s m1 [expr {$xp - 1.66 - 0.43}] [expr {$y - 0.5}] $line(AVDD) [expr {$y + 0.5}]

    # DAC, PMOS to REFP and NMOS to REFN
    set y -36.0
    int1_mos xd${side}u pmos 10.5 8 $x1 $y
    int1_mos xd${side}d nmos 8.665 3 $x2 $y
    set ya [expr {$y + 2.6}]
    int1_strap [concat [int1_strips $x1 8 0] [int1_strips $x2 3 0]] $ya \
        [expr {$s * ($xp - 3.5)}] [expr {$s * ($line($a) + 1.0)}]
    int1_via3 [expr {$s * $line($a)}] $ya
    int1_strap [int1_strips $x1 8 1] $y \
        [expr {$s * ($line(refp) - 0.75)}] [expr {$s * ($xp + 3.0)}]
    int1_via3 [expr {$s * $line(refp)}] $y
    set yr [expr {$y - 2.6}]
    int1_strap [int1_strips $x2 3 1] $yr \
        [expr {$s * ($line(refn) - 0.75)}] [expr {$s * ($xn + 1.5)}]
    int1_via3 [expr {$s * $line(refn)}] $yr
    set yg [expr {$y + 5.47}]
    int1_gate $x1 $yg [expr {$s * $xlabel}] 0
    int1_label $yu m3 [expr {$s * $xlabel}] [expr {$yg - 0.4}] [expr {$s * ($xlabel + 1.0)}] [expr {$yg + 0.4}]
    set yg [expr {$y + 4.555}]
    set xend [expr {$xlabel + 3.0}]
    int1_gate $x2 $yg [expr {$s * $xend}] 0
    int1_label $yd m3 [expr {$s * $xend}] [expr {$yg - 0.4}] [expr {$s * ($xend + 1.0)}] [expr {$yg + 0.4}]
    int1_mrect $s m1 [expr {$xn + 1.245 + 0.43}] [expr {$y - 0.5}] $line(VSS) [expr {$y + 0.5}]
    int1_mrect $s m1 [expr {$xp - 3.32 - 0.43}] [expr {$y - 0.5}] $line(AVDD) [expr {$y + 0.5}]

    # Plate nodes from the Cs unit
    int1_mrect $s m5 [expr {$line($a) - 1.0}] -9.0 -83.4 -3.0
    int1_mrect $s via4 [expr {$line($a) - 0.8}] -8.6 [expr {$line($a) + 0.8}] -3.4
    int1_mrect $s m6 [expr {$line($b) - 1.5}] 3.0 -82.6 9.0
    int1_mrect $s m5 [expr {$line($b) - 1.5}] 3.0 [expr {$line($b) + 1.5}] 9.0
    int1_mrect $s via5 [expr {$line($b) - 0.6}] 6.6 [expr {$line($b) + 0.6}] 7.8
    int1_mrect $s via4 [expr {$line($b) - 0.8}] 3.4 [expr {$line($b) + 0.8}] 5.6

    # Metal4 lines
    int1_mrect $s m4 [expr {$line($b) - 1.0}] 3.0 [expr {$line($b) + 1.0}] 48.1
    int1_mrect $s m4 [expr {$line($a) - 1.0}] [expr {-36.0 + 2.0}] [expr {$line($a) + 1.0}] -3.0
    int1_mrect $s m4 [expr {$line($vg) - 0.5}] [expr {$bus_y($vg) - 0.6}] [expr {$line($vg) + 0.5}] 13.1
    foreach {net top} {vcm 43.1 ph1 51.62 ph1b 57.62 ph2 21.62 ph2b 27.62 ph1d -8.13 ph1db -2.88 refp -35.4 refn -38.0} {
        set x $line($net)
        int1_mrect $s m4 [expr {$x - 0.75}] [expr {$gy($net) - 1.0}] [expr {$x + 0.75}] $top
        int1_mrect $s via4 [expr {$x - 0.55}] [expr {$gy($net) - 0.8}] [expr {$x + 0.55}] [expr {$gy($net) + 0.8}]
    }

    # Rails
    foreach net {VSS AVDD} {
        set x $line($net)
        int1_mrect $s m1 [expr {$x - 1.0}] -46.0 [expr {$x + 1.0}] 59.0
        foreach via {via1 via2 via3} {
            int1_mrect $s $via [expr {$x - 0.8}] -45.8 [expr {$x + 0.8}] -44.2
        }
        int1_mrect $s m4 [expr {$x - 1.0}] [expr {$gy($net) - 1.0}] [expr {$x + 1.0}] -44.0
        int1_mrect $s via4 [expr {$x - 0.8}] [expr {$gy($net) - 0.8}] [expr {$x + 0.8}] [expr {$gy($net) + 0.8}]
    }
    int1_mrect $s via3 -100.8 [expr {$bus_y(VSS) - 1.0}] -99.2 [expr {$bus_y(VSS) + 1.0}]
}

int1_switches 1 ap bp vgn inp ypu ypd
int1_switches -1 an bn vgp inn ynu ynd

# Output
select top cell
gds write integrator1.gds
quit -noprompt
