# First integrator: OTA and CMFB core, capacitor array, switches and top cell

# OTA (ota12) and switched-capacitor CMFB as cell int1_core

# Finger counts, from the OTA and CMFB schematics
set core_ng(xm0) 8
set core_ng(xm1) 40
set core_ng(xm2) 40
set core_ng(xm3) 16
set core_ng(xm4) 16
set core_ng(xm5) 20
set core_ng(xm6) 20
set core_ng(xm7) 20
set core_ng(xm8) 20
set core_ng(xm9) 6
set core_ng(xm10) 6
set core_ng(xm11) 4
set core_ng(xm12) 4

# Rows each matched group is split into, and fingers in each cascode unit
set core_split(input) 2
set core_split(source) 2
set core_split(ncasc) 2
set core_split(sink) 2
set core_unit(pcasc) 4
set core_unit(ncasc) 2

# Finger widths and lengths in um
set core_wf(xm0) 16.0 ; set core_l(xm0) 1.0
set core_wf(xm1) 16.0 ; set core_l(xm1) 1.0
set core_wf(xm3) 16.0 ; set core_l(xm3) 0.6
set core_wf(xm5) 16.0 ; set core_l(xm5) 0.6
set core_wf(xm7) 5.0  ; set core_l(xm7) 0.8
set core_wf(xm9) 8.0  ; set core_l(xm9) 2.0
set core_tgate_wn 4.0
set core_tgate_wp 8.0
set core_tgate_l 0.45
set core_cap_side 12.9

# Placement rules in um
set core_seg_gap 0.5
set core_ring_gap 1.5
set core_ring_width 1.0
set core_margin 1.0
set core_well_gap 2.0
set core_trunk_width 0.4
set core_rail_width 1.4
set core_rail_room 4.0
set core_track_width 0.8
set core_track_gap 0.8
set core_full_contact 8.0

# Geometry helpers

proc core_snap {v} {
    return [format %.3f [expr {round($v / 0.005) * 0.005}]]
}

proc core_rect {layer x1 y1 x2 y2} {
    box values [core_snap $x1]um [core_snap $y1]um [core_snap $x2]um [core_snap $y2]um
    paint $layer
}

# Via2 and via3 keep the lower metal's extension along y and the upper
# metal's along x, which fits vertical Metal2/Metal4 and horizontal Metal3.
proc core_via {layer x y {w 0.2} {h 0.2}} {
    set lower [dict get {via1 m1 via2 m2 via3 m3 via4 m4} $layer]
    set upper [dict get {via1 m2 via2 m3 via3 m4 via4 m5} $layer]
    set hw [expr {$w / 2.0}]
    set hh [expr {$h / 2.0}]
    if {$layer eq "via3"} {
        core_rect $lower [expr {$x - $hw - 0.05}] [expr {$y - $hh}] [expr {$x + $hw + 0.05}] [expr {$y + $hh}]
        core_rect $upper [expr {$x - $hw}] [expr {$y - $hh - 0.05}] [expr {$x + $hw}] [expr {$y + $hh + 0.05}]
    } else {
        core_rect $lower [expr {$x - $hw}] [expr {$y - $hh - 0.05}] [expr {$x + $hw}] [expr {$y + $hh + 0.05}]
        core_rect $upper [expr {$x - $hw - 0.05}] [expr {$y - $hh}] [expr {$x + $hw + 0.05}] [expr {$y + $hh}]
    }
    core_rect $layer [expr {$x - $hw}] [expr {$y - $hh}] [expr {$x + $hw}] [expr {$y + $hh}]
}

# Finger pitch and single-finger width of the kit's MOS generator
proc core_pitch {l} {
    return [expr {$l + 0.38}]
}

proc core_devwidth {l nf} {
    return [expr {$nf * [core_pitch $l] + 0.3}]
}

# Horizontal Metal3 wires that Metal4 trunks may land on
proc core_bus {net x1 x2 y h} {
    global core_buses
    core_rect m3 $x1 [expr {$y - $h / 2.0}] $x2 [expr {$y + $h / 2.0}]
    lappend core_buses [list $net $x1 $x2 $y $h]
}

# Vertical Metal4 trunk with a via3 on every bus of its net that it crosses.
# A supply trunk is wider and doubled on Metal5.
proc core_trunk {net x y1 y2 {width 0}} {
    global core_buses core_trunk_width
    if {$width == 0} {
        set width $core_trunk_width
    }
    set hw [expr {$width / 2.0}]
    set lo 1e9
    set hi -1e9
    foreach bus $core_buses {
        lassign $bus bnet bx1 bx2 by bh
        if {$bnet ne $net || $by < $y1 || $by > $y2} continue
        if {$x - $hw < $bx1 || $x + $hw > $bx2} continue
        set vh [expr {min($bh - 0.1, 0.6)}]
        core_via via3 $x $by [expr {$width - 0.2}] $vh
        set lo [expr {min($lo, $by - $bh / 2.0)}]
        set hi [expr {max($hi, $by + $bh / 2.0)}]
    }
    if {$lo > $hi} {
        error "trunk $net at $x lands on no bus"
    }
    core_rect m4 [expr {$x - $hw}] $lo [expr {$x + $hw}] $hi
    if {$width > $core_trunk_width} {
        core_rect m5 [expr {$x - $hw}] $lo [expr {$x + $hw}] $hi
        core_rect via4 [expr {$x - $hw + 0.1}] [expr {$lo + 0.1}] [expr {$x + $hw - 0.1}] [expr {$hi - 0.1}]
    }
    return [list $lo $hi]
}

proc core_label {net x1 y1 x2 y2 layer} {
    global core_pin
    core_rect $layer $x1 $y1 $x2 $y2
    box values [core_snap $x1]um [core_snap $y1]um [core_snap $x2]um [core_snap $y2]um
    label $net c $layer
    select area label
    port make
    select clear
    set core_pin($net) [list [core_snap [expr {($x1 + $x2) / 2.0}]] [core_snap [expr {($y1 + $y2) / 2.0}]]]
    set core_pin($net,layer) $layer
}

# Tap ring around one row, stacked up to Metal3 on its top and bottom sides
proc core_ring {kind net x1 y1 x2 y2} {
    global core_ring_width
    set r $core_ring_width
    if {$kind eq "n"} {
        set diff hvpsd
        set cont hvpsc
    } else {
        set diff hvnsd
        set cont hvnsc
    }
    set sides [list \
        [list [expr {$x1 - $r}] [expr {$y1 - $r}] [expr {$x2 + $r}] $y1] \
        [list [expr {$x1 - $r}] $y2 [expr {$x2 + $r}] [expr {$y2 + $r}]] \
        [list [expr {$x1 - $r}] $y1 $x1 $y2] \
        [list $x2 $y1 [expr {$x2 + $r}] $y2]]
    foreach side $sides {
        lassign $side a b c d
        core_rect $diff $a $b $c $d
        core_rect m1 $a $b $c $d
    }
    foreach side $sides {
        lassign $side a b c d
        core_rect $cont [expr {$a + 0.2}] [expr {$b + 0.2}] [expr {$c - 0.2}] [expr {$d - 0.2}]
    }
    foreach side [lrange $sides 0 1] {
        lassign $side a b c d
        core_rect m2 $a $b $c $d
        core_rect via1 [expr {$a + 0.25}] [expr {$b + 0.15}] [expr {$c - 0.25}] [expr {$b + 0.45}]
        core_rect via2 [expr {$a + 0.25}] [expr {$d - 0.45}] [expr {$c - 0.25}] [expr {$d - 0.15}]
        core_bus $net $a $c [expr {($b + $d) / 2.0}] $r
    }
}

# Extent of a row's bus: its columns, plus the trunks and pins in
# core_reach, the full row for the rail; a bus outside the rows (rail "")
# is not held inside the rings
proc core_span {net rail xs} {
    global core_xl core_xr core_reach
    set x1 [expr {$core_xl + 0.3}]
    set x2 [expr {$core_xr - 0.3}]
    if {$net eq $rail} {
        return [list $x1 $x2]
    }
    if {[info exists core_reach($net)]} {
        lappend xs {*}$core_reach($net)
    }
    set lo [expr {[tcl::mathfunc::min {*}$xs] - 0.4}]
    set hi [expr {[tcl::mathfunc::max {*}$xs] + 0.4}]
    if {$rail ne ""} {
        set lo [expr {max($x1, $lo)}]
        set hi [expr {min($x2, $hi)}]
    }
    return [list $lo $hi]
}

# One generated MOS with its contact and gate positions
proc core_device {type name w l nf x0 yd0 {vias 100} {cover 100}} {
    set margin [expr {$type eq "p" ? 0.62 : 0.37}]
    set xmargin [expr {$type eq "p" ? 0.62 : 0.0}]
    set x [core_snap [expr {$x0 - $xmargin}]]
    set y [core_snap [expr {$yd0 - $margin}]]
    box values ${x}um ${y}um ${x}um ${y}um
    magic::gencell sg13g2::sg13_hv_${type}mos $name w $w l $l nf $nf doports 0 viasrc $vias viadrn $vias diffcov $cover
    select cell $name
    lassign [box values] bx1 by1 bx2 by2
    set expect [expr {[core_devwidth $l $nf] + ($type eq "p" ? 1.24 : 0.0)}]
    if {abs(($bx2 - $bx1) - $expect) > 0.01} {
        error "device $name is [expr {$bx2 - $bx1}] um wide, expected $expect"
    }
    select clear
}

# Tie a dummy finger's gate to a contact column with Metal1 at a gate pad row
proc core_dummy_tie {gx cx pady} {
    core_rect m1 [expr {min($gx, $cx) - 0.15}] [expr {$pady - 0.105}] [expr {max($gx, $cx) + 0.15}] [expr {$pady + 0.105}]
}

# A row of segments inside its own tap ring.  A segment is {nf nets gates},
# nets listing its nf+1 contact columns left to right and gates its fingers,
# where "*" marks a dummy finger tied to the row's rail.
proc core_row {type rail w l segments tracks gtop gbot ybase {centres {}}} {
    global core_xl core_xr core_ring_gap core_ring_width core_seg_gap core_rows core_track_width
    global core_track_gap core_full_contact
    set pitch [core_pitch $l]
    set yd0 [expr {$ybase + $core_ring_width + $core_ring_gap}]
    set yd1 [expr {$yd0 + $w}]
    set ytop [expr {$yd1 + $core_ring_gap + $core_ring_width}]
    set padtop [expr {$yd1 + 0.22}]
    set padbot [expr {$yd0 - 0.22}]
    set kind [expr {$type eq "p" ? "p" : "n"}]

    # Segment positions
    set total 0.0
    foreach seg $segments {
        set total [expr {$total + [core_devwidth $l [lindex $seg 0]] + $core_seg_gap}]
    }
    set total [expr {$total - $core_seg_gap}]
    set x [expr {($core_xl + $core_xr) / 2.0 - $total / 2.0}]
    set xs {}
    set i 0
    foreach seg $segments {
        if {[llength $centres] > 0} {
            set x [expr {[lindex $centres $i] - [core_devwidth $l [lindex $seg 0]] / 2.0}]
        }
        lappend xs $x
        set x [expr {$x + [core_devwidth $l [lindex $seg 0]] + $core_seg_gap}]
        incr i
    }
    if {[lindex $xs 0] < $core_xl + $core_ring_gap - 0.001 || $x - $core_seg_gap > $core_xr - $core_ring_gap + 0.001} {
        error "row of [llength $segments] segments is wider than the ring"
    }

    # Narrow tracks.  On wide fingers the source and drain contacts are cut
    # to the band that the tracks need, which shortens the Metal1 stripes
    # that couple neighbouring columns; narrow fingers keep full contacts
    # and spread their tracks over the finger.
    set ntrack [llength $tracks]
    set cover 100
    if {$ntrack > 0} {
        set usable [expr {$w - 0.6}]
        set bw [expr {min($core_track_width, ($usable - ($ntrack - 1) * $core_track_gap) / $ntrack)}]
        set bw [expr {max(0.5, floor($bw / 0.01) * 0.01)}]
        if {$ntrack * $bw + ($ntrack - 1) * 0.4 > $usable} {
            error "too many tracks for a $w um finger"
        }
        set step [expr {$ntrack > 1 ? ($usable - $bw) / ($ntrack - 1) : 0.0}]
        set ty [expr {$yd1 - 0.3 - $bw / 2.0}]
        if {$w > $core_full_contact} {
            set step [expr {$bw + $core_track_gap}]
            set band [expr {$ntrack * $bw + ($ntrack - 1) * $core_track_gap + 0.8}]
            set cover [expr {min(100, int(ceil(100.0 * $band / ($w - 0.3))))}]
            set ty [expr {($yd0 + $yd1) / 2.0 + ($ntrack - 1) * $step / 2.0}]
        }
        foreach net $tracks {
            set tracky($net) [expr {round($ty / 0.01) * 0.01}]
            set ty [expr {$ty - $step}]
        }
    }

    # Devices and their connections.  Rows with tracks get no source or
    # drain vias from the generator, so that Metal2 sits only where a
    # column meets its own track rather than along the whole finger.
    set vias [expr {$ntrack > 0 ? 0 : 100}]
    set columns {}
    set n 0
    foreach seg $segments x0 $xs {
        lassign $seg nf nets gates
        core_device $type "[lindex $core_rows end]_$n" $w $l $nf $x0 $yd0 $vias $cover
        incr n
        set c0 [expr {$x0 + 0.15}]
        for {set i 0} {$i <= $nf} {incr i} {
            set cx [expr {$c0 + $i * $pitch}]
            set net [lindex $nets $i]
            lappend columns [list $cx $net]
            lappend span($net) $cx
            if {[info exists tracky($net)]} {
                set ty $tracky($net)
                core_via via1 $cx $ty 0.2 [expr {$bw - 0.1}]
                core_via via2 $cx $ty 0.2 [expr {$bw - 0.1}]
                core_rect m2 [expr {$cx - 0.15}] [expr {$ty - $bw / 2.0}] [expr {$cx + 0.15}] [expr {$ty + $bw / 2.0}]
            }
        }
        for {set i 0} {$i < $nf} {incr i} {
            set gx [expr {$c0 + ($i + 0.5) * $pitch}]
            set gate [lindex $gates $i]
            lappend span($gate) $gx

            # The generator's gate pads are below Metal2's minimum area
            set hw [expr {($l - 0.22) / 2.0}]
            set reach [expr {max(0.29, 0.16 / ($l - 0.22)) - 0.145}]
            core_rect m2 [expr {$gx - $hw}] [expr {$padtop - 0.145}] [expr {$gx + $hw}] [expr {$padtop + $reach}]
            core_rect m2 [expr {$gx - $hw}] [expr {$padbot - $reach}] [expr {$gx + $hw}] [expr {$padbot + 0.145}]
            if {$gate eq "*"} {
                # Dummy gate to the outer column at the top and, in a lone
                # dummy, to the other column at the bottom
                set left [expr {$c0 + $i * $pitch}]
                set right [expr {$left + $pitch}]
                if {$gx < ($core_xl + $core_xr) / 2.0} {
                    set outer $left
                    set inner $right
                } else {
                    set outer $right
                    set inner $left
                }
                core_dummy_tie $gx $outer $padtop
                core_rect m1 [expr {$outer - 0.15}] [expr {($yd0 + $yd1) / 2.0}] [expr {$outer + 0.15}] $padtop
                if {$nf == 1} {
                    core_dummy_tie $gx $inner $padbot
                    core_rect m1 [expr {$inner - 0.15}] $padbot [expr {$inner + 0.15}] [expr {($yd0 + $yd1) / 2.0}]
                }
                # Outer column to the tap ring
                if {$outer < ($core_xl + $core_xr) / 2.0} {
                    core_rect m1 [expr {$core_xl - 0.5}] [expr {$yd0 + 0.1}] $outer [expr {$yd1 - 0.1}]
                } else {
                    core_rect m1 $outer [expr {$yd0 + 0.1}] [expr {$core_xr + 0.5}] [expr {$yd1 - 0.1}]
                }
            } elseif {$gate eq $gtop} {
                core_via via2 $gx $padtop
            } elseif {$gate eq $gbot} {
                core_via via2 $gx $padbot
            } else {
                error "gate $gate has no bus in its row"
            }
        }
    }

    # Tracks and gate buses cut to their own contacts, trunks and pins
    foreach net $tracks {
        core_bus $net {*}[core_span $net $rail $span($net)] $tracky($net) $bw
    }
    if {$gtop ne ""} {
        core_bus $gtop {*}[core_span $gtop $rail $span($gtop)] $padtop 0.3
    }
    if {$gbot ne ""} {
        core_bus $gbot {*}[core_span $gbot $rail $span($gbot)] $padbot 0.3
    }

    # Ring and well
    set rx1 $core_xl
    set rx2 $core_xr
    core_ring $kind $rail $rx1 [expr {$ybase + $core_ring_width}] $rx2 [expr {$ytop - $core_ring_width}]
    if {$type eq "p"} {
        core_rect nwell [expr {$rx1 - $core_ring_width - 0.62}] [expr {$ybase - 0.62}] \
            [expr {$rx2 + $core_ring_width + 0.62}] [expr {$ytop + 0.62}]
    }
    return [list $ytop $yd0 $yd1 $padtop $padbot $columns]
}

# Unit order of a matched pair, ABBA ABBA ..., as device indices
proc core_interleave {n {first 0}} {
    set order {}
    for {set i 0} {$i < $n} {incr i} {
        if {$i % 2 == 0} {
            lappend order $first [expr {1 - $first}]
        } else {
            lappend order [expr {1 - $first}] $first
        }
    }
    return $order
}

# Units of one device spread over rows as evenly as they go
proc core_split {n rows} {
    set sizes {}
    for {set r 0} {$r < $rows} {incr r} {
        lappend sizes [expr {($n + $rows - 1 - $r) / $rows}]
    }
    return $sizes
}

# Units of a pair that shares no terminal, each on its own diffusion with
# dummies on their own diffusion at both ends
proc core_unit_segments {devices gate count unit first rail} {
    set segs [list [list 1 [list $rail $rail] {*}]]
    foreach k [core_interleave $count $first] {
        lassign [lindex $devices $k] s d
        set nets [list $s]
        for {set i 0} {$i < $unit / 2} {incr i} {
            lappend nets $d $s
        }
        lappend segs [list $unit $nets [lrepeat $unit $gate]]
    }
    lappend segs [list 1 [list $rail $rail] {*}]
    return $segs
}

# One diffusion shared by every unit, two fingers around each drain
proc core_shared_segment {source drains gates order dummies} {
    set nets [list $source]
    set fingers {}
    for {set i 0} {$i < $dummies} {incr i} {
        lappend nets $source
        lappend fingers *
    }
    foreach k $order {
        lappend nets [lindex $drains $k] $source
        lappend fingers [lindex $gates $k] [lindex $gates $k]
    }
    for {set i 0} {$i < $dummies} {incr i} {
        lappend nets $source
        lappend fingers *
    }
    return [list [llength $fingers] $nets $fingers]
}

proc core_check_even {args} {
    global core_ng
    foreach device $args {
        if {$core_ng($device) % 2 != 0} {
            error "$device needs an even finger count, has $core_ng($device)"
        }
    }
}

# Cap with its plates brought out on Metal4 on its outer side
proc core_cap {name cx cy side top bottom dtop dbottom} {
    global core_cap_side
    set half [expr {$core_cap_side / 2.0 + 0.6}]
    box values [core_snap [expr {$cx - $half}]]um [core_snap [expr {$cy - $half}]]um [core_snap [expr {$cx - $half}]]um [core_snap [expr {$cy - $half}]]um
    magic::gencell sg13g2::cap_cmim $name w $core_cap_side l $core_cap_side doports 0

    # Top plate out on TopMetal1, down through TopVia1 beside the plate
    set xt [expr {$cx + $side * $dtop}]
    set inner [expr {$cx + $side * ($core_cap_side / 2.0 - 0.5)}]
    set outer [expr {$xt + $side * 0.95}]
    core_rect m6 [expr {min($inner, $outer)}] [expr {$cy + 2.0}] [expr {max($inner, $outer)}] [expr {$cy + 4.0}]
    core_rect m5 [expr {$xt - 0.5}] [expr {$cy + 2.15}] [expr {$xt + 0.5}] [expr {$cy + 3.75}]
    core_rect via5 [expr {$xt - 0.31}] [expr {$cy + 2.99}] [expr {$xt + 0.31}] [expr {$cy + 3.61}]
    core_via via4 $xt [expr {$cy + 2.4}]

    # Bottom plate out on a Metal5 tab
    set xb [expr {$cx + $side * $dbottom}]
    set edge [expr {$cx + $side * ($half - 0.1)}]
    set tab [expr {$xb + $side * 0.4}]
    core_rect m5 [expr {min($edge, $tab)}] [expr {$cy - 3.5}] [expr {max($edge, $tab)}] [expr {$cy - 2.5}]
    core_via via4 $xb [expr {$cy - 3.0}]
    return [list [list $top $xt [expr {$cy + 2.4}]] [list $bottom $xb [expr {$cy - 3.0}]]]
}

proc draw_int1_core {} {
    global core_ng core_wf core_l core_tgate_wn core_tgate_wp core_tgate_l
    global core_seg_gap core_ring_gap core_ring_width core_margin core_well_gap core_cap_side
    global core_xl core_xr core_buses core_rows core_pin core_size core_reach
    global core_split core_unit core_rail_width core_rail_room core_rails

    core_check_even xm0 xm1 xm2 xm3 xm4 xm5 xm6 xm7 xm8 xm9 xm10 xm11 xm12
    if {$core_ng(xm5) % $core_unit(pcasc) != 0 || $core_ng(xm7) % $core_unit(ncasc) != 0} {
        error "cascode finger counts must be multiples of their unit"
    }
    set previous [cellname list self]
    load int1_core -silent
    set oldunits [units]
    units microns
    set core_buses {}
    set core_rows {}

    # Segments of each row, bottom to top
    set rows {}

    # Sinks, the CMFB pair in the middle of the bias pair
    set ab [core_split [expr {$core_ng(xm9) / 2}] $core_split(sink)]
    set cd [core_split [expr {$core_ng(xm11) / 2}] $core_split(sink)]
    for {set r 0} {$r < $core_split(sink)} {incr r} {
        set first [expr {$r % 2}]
        set pair [core_interleave [lindex $ab $r] $first]
        set half [expr {[llength $pair] / 2}]
        set order [concat [lrange $pair 0 [expr {$half - 1}]] \
            [lmap k [core_interleave [lindex $cd $r] $first] {expr {$k + 2}}] [lrange $pair $half end]]
        lappend rows sink$r n VSS xm9 {VSS sp sn} vbn cm 0 \
            [list [core_shared_segment VSS {sp sn sp sn} {vbn vbn cm cm} $order 1]]
    }

    # NMOS cascodes, one diffusion for each unit
    set split [core_split [expr {$core_ng(xm7) / $core_unit(ncasc)}] $core_split(ncasc)]
    for {set r 0} {$r < $core_split(ncasc)} {incr r} {
        set tracks [expr {$r % 2 ? {sn outn sp outp} : {sp outp sn outn}}]
        lappend rows ncasc$r n VSS xm7 $tracks vbnc "" 0 \
            [core_unit_segments {{sp outp} {sn outn}} vbnc [lindex $split $r] $core_unit(ncasc) [expr {$r % 2}] VSS]
    }

    # PMOS cascodes
    lappend rows pcasc p AVDD xm5 {fp outp fn outn} vbpc "" 1 \
        [core_unit_segments {{fp outp} {fn outn}} vbpc [expr {$core_ng(xm5) / $core_unit(pcasc)}] $core_unit(pcasc) 0 AVDD]

    # PMOS sources, rows in cross-coupled order
    set split [core_split [expr {$core_ng(xm3) / 2}] $core_split(source)]
    for {set r 0} {$r < $core_split(source)} {incr r} {
        lappend rows source$r p AVDD xm3 {AVDD fp fn} vbp "" 0 \
            [list [core_shared_segment AVDD {fp fn} {vbp vbp} [core_interleave [lindex $split $r] [expr {$r % 2}]] 1]]
    }

    # Tail
    lappend rows tail n VSS xm0 {VSS tail} vbn "" 1 \
        [list [core_shared_segment VSS {tail} {vbn} [lrepeat [expr {$core_ng(xm0) / 2}] 0] 1]]

    # Input pair, rows in cross-coupled order, dummies on their own diffusion
    set dummy [list 1 {VSS VSS} {*}]
    set split [core_split [expr {$core_ng(xm1) / 2}] $core_split(input)]
    for {set r 0} {$r < $core_split(input)} {incr r} {
        set pair [core_shared_segment tail {fn fp} {vgp vgn} [core_interleave [lindex $split $r] [expr {$r % 2}]] 0]
        lappend rows input$r n VSS xm1 {tail fn fp} vgp vgn 0 [list $dummy $pair $dummy]
    }

    # Interior width from the widest row
    set widths {}
    foreach {row type rail lr tracks gtop gbot gap segs} $rows {
        set total 0.0
        foreach seg $segs {
            set total [expr {$total + [core_devwidth $core_l($lr) [lindex $seg 0]] + $core_seg_gap}]
        }
        lappend widths [expr {$total - $core_seg_gap}]
    }
    set capx [expr {$core_cap_side / 2.0 + 0.6 + 1.0}]
    set inner [expr {max([tcl::mathfunc::max {*}$widths] + 2 * $core_ring_gap, 2 * ($capx + 13.4 - $core_ring_width))}]
    set inner [expr {$inner + 2 * $core_rail_room}]
    set inner [expr {ceil($inner / 0.1) * 0.1}]
    set width [expr {$inner + 2 * ($core_ring_width + $core_margin)}]
    set xc [expr {$width / 2.0}]
    set core_xl [expr {$xc - $inner / 2.0}]
    set core_xr [expr {$xc + $inner / 2.0}]

    # Trunk positions, and the side pins that buses must reach
    array unset core_reach
    set trunks {
        vgn -1.0 vgp 1.0 outp -14.0 outn 14.0 tail 0.0 fp -3.0 fn 3.0
        sp -5.0 sn 5.0 vbn -7.0 vbn 7.0 vbp -9.0 vbp 9.0 vbnc -10.0 vbnc 10.0 cm 0.0
    }
    foreach {net dx} $trunks {
        lappend core_reach($net) [expr {$xc + $dx}]
    }
    foreach {net side} {vbp left vbn right vbpc right vbnc left ph1 left ph2 right ph1b left ph2b right} {
        lappend core_reach($net) [expr {$side eq "left" ? $core_xl + 0.3 : $core_xr - 0.3}]
    }
    set pinx(vcm) 0.5
    set pinx(cm) 0.5
    set pinx(vcmfb) [expr {$width - 0.5}]

    # Sensing and refreshed caps, 2 by 2
    set pitch [expr {$core_cap_side + 1.2 + 1.0}]
    set ycap [expr {$core_margin + $pitch / 2.0}]
    set drops {}
    lappend drops {*}[core_cap csp [expr {$xc - $capx}] $ycap -1 ap bp 11.5 12.9]
    lappend drops {*}[core_cap csn [expr {$xc + $capx}] $ycap 1 an bn 11.5 12.9]
    set ycap2 [expr {$ycap + $pitch}]
    lappend drops {*}[core_cap ccp [expr {$xc - $capx}] $ycap2 -1 outp cm 8.55 10.0]
    lappend drops {*}[core_cap ccn [expr {$xc + $capx}] $ycap2 1 outn cm 8.55 10.0]

    # Channel between the caps and the switches.  The halves of a pair
    # share a track, each bus cut to its own drops, switches and trunk.
    set y [expr {$ycap2 + $pitch / 2.0 + 0.5}]
    set channel {{bp bn} vcmfb vcm cm {ap an} {outp outn}}
    foreach track $channel {
        foreach net $track {
            set chan($net) [expr {$y + 0.25}]
        }
        set y [expr {$y + 1.2}]
    }
    foreach drop $drops {
        lassign $drop net x yv
        lappend core_reach($net) $x
        core_rect m4 [expr {$x - 0.2}] [expr {$yv - 0.25}] [expr {$x + 0.2}] [expr {$chan($net) + 0.25}]
        core_via via3 $x $chan($net) 0.2 0.3
    }
    core_label vcm 0 [expr {$chan(vcm) - 0.4}] 1.0 [expr {$chan(vcm) + 0.4}] metal3
    core_label cm 0 [expr {$chan(cm) - 0.4}] 1.0 [expr {$chan(cm) + 0.4}] metal3
    core_label vcmfb [expr {$width - 1.0}] [expr {$chan(vcmfb) - 0.4}] $width [expr {$chan(vcmfb) + 0.4}] metal3

    # Transmission gates, NMOS row below the PMOS row, switch k's two
    # columns joined on Metal4 and taken down to the channel
    set tgates {
        -9.0 ap outp ph2 -6.6 ap vcm ph1 -4.2 bp vcmfb ph1 -1.8 bp cm ph2
        1.8 cm bn ph2 4.2 vcmfb bn ph1 6.6 vcm an ph1 9.0 outn an ph2
    }
    set nsegs {}
    set centres {}
    foreach {dx a b en} $tgates {
        lappend nsegs [list 1 [list $a $b] [list $en]]
        lappend centres [expr {$xc + $dx}]
    }
    set ybase [expr {$y + 0.8}]
    lappend core_rows tgn
    lassign [core_row n VSS $core_tgate_wn $core_tgate_l $nsegs {} ph1 ph2 $ybase $centres] ytop nyd0 nyd1 npt npb ncols
    set psegs {}
    foreach seg $nsegs {
        lassign $seg nf nets gates
        lappend psegs [list 1 $nets [list [expr {[lindex $gates 0] eq "ph1" ? "ph1b" : "ph2b"}]]]
    }
    set ybase [expr {$ytop + $core_well_gap}]
    lappend core_rows tgp
    lassign [core_row p AVDD $core_tgate_wp $core_tgate_l $psegs {} ph1b ph2b $ybase $centres] ytop pyd0 pyd1 ppt ppb
    set nmid [expr {($nyd0 + $nyd1) / 2.0}]
    set pmid [expr {($pyd0 + $pyd1) / 2.0}]
    foreach col $ncols {
        lassign $col cx net
        foreach mid [list $nmid $pmid] {
            core_rect m3 [expr {$cx - 0.15}] [expr {$mid - 0.7}] [expr {$cx + 0.15}] [expr {$mid + 0.7}]
            core_via via2 $cx [expr {$mid - 0.4}]
            core_rect via3 [expr {$cx - 0.1}] [expr {$mid + 0.3}] [expr {$cx + 0.1}] [expr {$mid + 0.5}]
        }
        core_rect m4 [expr {$cx - 0.2}] [expr {$chan($net) - 0.25}] [expr {$cx + 0.2}] [expr {$pmid + 0.7}]
        core_via via3 $cx $chan($net) 0.2 0.3
    }
    foreach col $ncols {
        lassign $col cx net
        lappend core_reach($net) $cx
    }
    foreach track $channel {
        foreach net $track {
            set xs $core_reach($net)
            if {[info exists pinx($net)]} {
                lappend xs $pinx($net)
            }
            core_bus $net {*}[core_span $net "" $xs] $chan($net) 0.5
        }
    }

    set tgy(ph1) $npt
    set tgy(ph2) $npb
    set tgy(ph1b) $ppt
    set tgy(ph2b) $ppb

    # OTA rows, bottom to top
    set ybase [expr {$ytop + $core_well_gap}]
    set geometry {}
    foreach {row type rail device tracks gtop gbot gap segs} $rows {
        if {$gap} {
            set ybase [expr {$ybase + $core_well_gap}]
        }
        lappend core_rows $row
        set result [core_row $type $rail $core_wf($device) $core_l($device) $segs $tracks $gtop $gbot $ybase]
        dict set geometry $row $result
        set ybase [lindex $result 0]
    }
    set height [expr {$ybase + $core_margin + 0.5}]

    # Trunks between rows
    set top [expr {$height - 0.5}]
    set yinput [lindex [dict get $geometry input[expr {$core_split(input) - 1}]] 0]
    set ybottom [expr {$chan(bn) - 1.0}]
    foreach {net dx} {vgn -1.0 vgp 1.0 outp -14.0 outn 14.0} {
        core_label $net [expr {$xc + $dx - 0.5}] [expr {$height - 1.0}] [expr {$xc + $dx + 0.5}] $height metal3
        lappend core_buses [list $net [expr {$xc + $dx - 0.5}] [expr {$xc + $dx + 0.5}] [expr {$height - 0.5}] 1.0]
    }
    foreach {net dx} $trunks {
        core_trunk $net [expr {$xc + $dx}] $ybottom $height
    }
    # Supply trunks, 1.4 um of Metal4 and Metal5 each, two a rail for the
    # OTA's 2.5 mA at 2 mA/um; the top cell takes them down to the bus
    set core_rails {}
    foreach {net dx} {VSS 1.0 AVDD 3.2} {
        foreach x [list [expr {$core_xl + $dx}] [expr {$core_xr - $dx}]] {
            lassign [core_trunk $net $x $ybottom $height $core_rail_width] lo hi
            lappend core_rails [list $net $x $lo]
        }
    }

    # Side pins on gate buses and ring strips
    set edge [expr {$core_xl - $core_ring_width}]
    set redge [expr {$core_xr + $core_ring_width}]
    set pins [list \
        vbp left [lindex [dict get $geometry source0] 3] \
        vbn right [lindex [dict get $geometry tail] 3] \
        vbpc right [lindex [dict get $geometry pcasc] 3] \
        vbnc left [lindex [dict get $geometry ncasc0] 3] \
        ph1 left $tgy(ph1) ph2 right $tgy(ph2) \
        ph1b left $tgy(ph1b) ph2b right $tgy(ph2b) \
        VSS left [expr {$yinput - 0.5}] \
        AVDD right [expr {[lindex [dict get $geometry source[expr {$core_split(source) - 1}]] 0] - 0.5}]]
    foreach {net side py} $pins {
        set h [expr {$net in {VSS AVDD} ? 1.0 : 0.3}]
        if {$side eq "left"} {
            core_rect m3 0.5 [expr {$py - $h / 2.0}] [expr {$core_xl + 0.4}] [expr {$py + $h / 2.0}]
            core_label $net 0 [expr {$py - 0.4}] 1.0 [expr {$py + 0.4}] metal3
        } else {
            core_rect m3 [expr {$core_xr - 0.4}] [expr {$py - $h / 2.0}] [expr {$width - 0.5}] [expr {$py + $h / 2.0}]
            core_label $net [expr {$width - 1.0}] [expr {$py - 0.4}] $width [expr {$py + 0.4}] metal3
        }
    }

    set core_size [list [core_snap $width] [core_snap $height]]
    box values 0 0 [lindex $core_size 0]um [lindex $core_size 1]um
    units internal
    property FIXED_BBOX [box values]
    units {*}$oldunits
    if {$previous ne "int1_core" && $previous ne "(UNNAMED)"} {
        load $previous -silent
    }
    return $core_size
}

# Capacitor array, switches and top cell integrator1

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
set core_top -97.5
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

# Switch columns' vertical lines, left half: plate nodes, virtual ground,
# rails, then the control and reference lines
array set switch_line {b -123.0 a -127.0 vg -131.0 VSS -135.0 AVDD -158.0}
set i 0
foreach net {vcm ph1 ph1b ph2 ph2b ph1d ph1db refp refn} {
    set switch_line($net) [expr {-162.0 - 3.0 * $i}]
    incr i
}

# Plate buses between the array and the core, mirrored about their middle
# with VSS outside: VSS outp vgn vgp outn VSS. Every drop from the array and
# every riser from the core crosses the buses before its own, so each net
# crosses its twin's neighbours as often as its twin crosses its own.
set bus_y(VSS) -78.5
set bus_y(outp) -81.5
set bus_y(vgn) -84.5
set bus_y(vgp) -87.5
set bus_y(outn) -90.5
set bus_y(shield) -93.5
set bus_x 60.5
set shield_x 63.0

# Output collectors above the array, shielded by VSS on both sides
set top_y(VSS) 77.0
set top_y(outn) 80.0
set top_y(outp) 83.0
set top_y(shield) 86.0
set collector_x 56.5
set cell_top 92.0

# Virtual-ground lines leave their tracks on TopMetal1 under the array and
# drop on Metal5 of their own, 3 um outside their output line
set jog_y1 -76.6
set jog_y2 -74.4

# Track edges: Metal5 x1 x2, then TopMetal1 x1 x2, then the jog direction
set track(L) [list [expr {$channel_a + 0.6}] [expr {$channel_a + 2.6}] \
    [expr {$channel_a + 0.84}] [expr {$channel_a + 2.48}] -1]
set track(R) [list [expr {$channel_b - 2.6}] [expr {$channel_b - 0.6}] \
    [expr {$channel_b - 2.48}] [expr {$channel_b - 0.84}] 1]

proc int1_track {s which m5net tm1net} {
    global track_top bus_y top_y track jog_y1 jog_y2
    lassign $track($which) m1 m2 t1 t2 dir
    set ym $bus_y($m5net)
    set yt $bus_y($tm1net)

    # output line from its bus up through the array to its collector
    set yc $top_y($m5net)
    int1_mrect $s m5 $m1 [expr {$ym - 1.0}] $m2 [expr {$yc + 1.0}]
    int1_mrect $s via4 [expr {$m1 + 0.3}] [expr {$ym - 0.4}] [expr {$m2 - 0.3}] [expr {$ym + 0.4}]
    int1_mrect $s via4 [expr {$m1 + 0.3}] [expr {$yc - 0.4}] [expr {$m2 - 0.3}] [expr {$yc + 0.4}]

    # virtual-ground line, jogged out on TopMetal1 and down on Metal5
    set xv [expr {$dir < 0 ? $m1 - 3.0 : $m2 + 3.0}]
    int1_mrect $s m6 $t1 $jog_y1 $t2 $track_top
    int1_mrect $s m6 [expr {min($t1, $xv - 1.0)}] $jog_y1 [expr {max($t2, $xv + 1.0)}] $jog_y2
    int1_mrect $s via5 [expr {$xv - 0.6}] [expr {$jog_y1 + 0.5}] [expr {$xv + 0.6}] [expr {$jog_y2 - 0.5}]
    int1_mrect $s m5 [expr {$xv - 1.0}] [expr {$yt - 1.0}] [expr {$xv + 1.0}] [expr {$jog_y2 + 0.3}]
    int1_mrect $s via4 [expr {$xv - 0.7}] [expr {$yt - 0.4}] [expr {$xv + 0.7}] [expr {$yt + 0.4}]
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

# The top row's straps stop short of the channels, where the output lines pass
foreach c {-1 0} {
    int1_dummy_h $c 2
}
foreach r {-2 -1 0 1} {
    int1_dummy_v 0 $r
}
int1_dummy_h -1 0
int1_dummy_h 0 0
int1_dummy_h -1 -2
int1_dummy_h 0 -2

# Dummy plates tied to VSS under the bottom row and over the top row
set ybottom [expr {-2 * $cap_py - $cap_half}]
set ytop [expr {2 * $cap_py + $cap_half}]
foreach c {-2 -1 0 1 2} {
    set x [expr {$c * $cap_px}]
    int1_rect m6 [expr {$x - 3.0}] [expr {$ybottom + 1.0}] [expr {$x + 3.0}] [expr {$ybottom - 4.0}]
    int1_rect m5 [expr {$x - 3.0}] [expr {$ybottom + 0.1}] [expr {$x + 3.0}] [expr {$bus_y(VSS) - 1.0}]
    int1_rect via5 [expr {$x - 0.6}] [expr {$ybottom - 3.4}] [expr {$x + 0.6}] [expr {$ybottom - 2.2}]
    int1_rect m4 [expr {$x - 1.0}] [expr {$bus_y(VSS) - 1.0}] [expr {$x + 1.0}] [expr {$bus_y(VSS) + 1.0}]
    int1_drop $x $bus_y(VSS)

    int1_rect m6 [expr {$x - 3.0}] [expr {$ytop - 1.0}] [expr {$x + 3.0}] [expr {$ytop + 2.0}]
    int1_rect m5 [expr {$x - 3.0}] [expr {$ytop - 0.1}] [expr {$x + 3.0}] [expr {$top_y(VSS) + 0.6}]
    int1_rect via5 [expr {$x - 0.6}] [expr {$ytop + 0.2}] [expr {$x + 0.6}] [expr {$ytop + 1.4}]
    int1_rect via4 [expr {$x - 0.8}] [expr {$top_y(VSS) - 0.4}] [expr {$x + 0.8}] [expr {$top_y(VSS) + 0.4}]
}
set reach [expr {1.0 - $switch_line(VSS)}]
int1_rect m3 -$reach [expr {$bus_y(VSS) - 1.5}] $reach [expr {$bus_y(VSS) + 1.5}]

# Outer dummies beside the Cs units, tied to VSS under the array
foreach c {-3 3} {
    set x [expr {$c * $cap_px}]
    set ylow [expr {-$cap_half}]
    int1_place xcouter[expr {$c < 0 ? "l" : "r"}] $cap_unit $x 0
    int1_rect m6 [expr {$x - 3.0}] [expr {$ylow + 1.0}] [expr {$x + 3.0}] [expr {$ylow - 4.0}]
    int1_rect m5 [expr {$x - 3.0}] [expr {$ylow + 0.1}] [expr {$x + 3.0}] [expr {$bus_y(VSS) - 1.0}]
    int1_rect via5 [expr {$x - 0.6}] [expr {$ylow - 3.4}] [expr {$x + 0.6}] [expr {$ylow - 2.2}]
    int1_rect m4 [expr {$x - 1.0}] [expr {$bus_y(VSS) - 1.0}] [expr {$x + 1.0}] [expr {$bus_y(VSS) + 1.0}]
    int1_drop $x $bus_y(VSS)
}

# Shields of the plate buses, joined on Metal5 outside the buses
foreach y [list $bus_y(VSS) $bus_y(shield)] {
    int1_rect m4 -$shield_x [expr {$y - 0.6}] $shield_x [expr {$y + 0.6}]
}
foreach x [list [expr {-$shield_x + 1.0}] [expr {$shield_x - 1.0}]] {
    int1_rect m5 [expr {$x - 0.7}] [expr {$bus_y(shield) - 0.6}] [expr {$x + 0.7}] [expr {$bus_y(VSS) + 0.6}]
    foreach y [list $bus_y(VSS) $bus_y(shield)] {
        int1_rect via4 [expr {$x - 0.5}] [expr {$y - 0.4}] [expr {$x + 0.5}] [expr {$y + 0.4}]
    }
    int1_rect via3 [expr {$x - 0.5}] [expr {$bus_y(VSS) - 0.4}] [expr {$x + 0.5}] [expr {$bus_y(VSS) + 0.4}]
}

# Plate buses above the core, every one over the same span, the virtual
# grounds on to their switch lines
foreach net {outp outn vgn vgp} {
    lassign [int1_pin $net] px py
    set layer [int1_pin_layer $net]
    set y $bus_y($net)
    set reach [expr {0.5 - $switch_line(vg)}]
    set xa [expr {$net eq "vgn" ? -$reach : -$bus_x}]
    set xb [expr {$net eq "vgp" ? $reach : $bus_x}]
    int1_rect m4 $xa [expr {$y - 0.6}] $xb [expr {$y + 0.6}]
    int1_rect m3 [expr {$px - 0.3}] $py [expr {$px + 0.3}] [expr {$y + 0.4}]
    int1_rect via3 [expr {$px - 0.3}] [expr {$y - 0.4}] [expr {$px + 0.3}] [expr {$y + 0.4}]
    if {$layer eq "m4"} {
        int1_rect via3 [expr {$px - 0.3}] [expr {$py - 0.3}] [expr {$px + 0.3}] [expr {$py + 0.3}]
    }
}
foreach net {vgn vgp} {
    lassign [int1_pin $net] px py
    set yl [expr {$bus_y(shield) - 2.0}]
    int1_label $net m3 [expr {$px - 0.3}] [expr {$yl - 0.5}] [expr {$px + 0.3}] [expr {$yl + 0.5}]
}

# Output collectors over the array, between VSS shields, and the output
# pair at the top edge, which faces the second integrator
# The lower shield also reaches the ties of the corner dummies
foreach net {VSS shield} {
    set reach [expr {$net eq "VSS" ? 2 * $cap_px + 3.5 : $collector_x + 4.5}]
    int1_rect m4 -$reach [expr {$top_y($net) - 0.6}] $reach [expr {$top_y($net) + 0.6}]
}
foreach net {outp outn} {
    int1_rect m4 -$collector_x [expr {$top_y($net) - 0.6}] $collector_x [expr {$top_y($net) + 0.6}]
}
foreach x [list [expr {-$collector_x - 3.0}] [expr {$collector_x + 3.0}]] {
    int1_rect m5 [expr {$x - 0.7}] [expr {$top_y(VSS) - 0.6}] [expr {$x + 0.7}] [expr {$top_y(shield) + 0.6}]
    foreach net {VSS shield} {
        int1_rect via4 [expr {$x - 0.5}] [expr {$top_y($net) - 0.4}] [expr {$x + 0.5}] [expr {$top_y($net) + 0.4}]
    }
}
foreach {net x} {outp -2.0 outn 2.0} {
    int1_rect m5 [expr {$x - 1.0}] [expr {$top_y($net) - 0.6}] [expr {$x + 1.0}] $cell_top
    int1_rect via4 [expr {$x - 0.7}] [expr {$top_y($net) - 0.4}] [expr {$x + 0.7}] [expr {$top_y($net) + 0.4}]
    int1_label $net m5 [expr {$x - 1.0}] [expr {$cell_top - 1.0}] [expr {$x + 1.0}] $cell_top
}
foreach x {-6.0 6.0} {
    int1_rect m5 [expr {$x - 1.0}] [expr {$top_y(shield) - 0.6}] [expr {$x + 1.0}] $cell_top
    int1_rect via4 [expr {$x - 0.7}] [expr {$top_y(shield) - 0.4}] [expr {$x + 0.7}] [expr {$top_y(shield) + 0.4}]
}

# Global bus under the core
set global_nets {VSS AVDD vcm ph1 ph1b ph2 ph2b ph1d ph1db refp refn}
set global_x 191.0
set i 0
foreach net $global_nets {
    set gy($net) [expr {$core_y0 - 8.0 - 4.0 * $i}]
    set h [expr {$net in {VSS AVDD} ? 1.5 : 1.0}]
    int1_rect m5 -$global_x [expr {$gy($net) - $h}] $global_x [expr {$gy($net) + $h}]
    box values [expr {-$global_x}]um [expr {$gy($net) - 1.0}]um [expr {-$global_x + 2.0}]um [expr {$gy($net) + 1.0}]um
    label $net c m5
    select area label
    port make
    select clear
    incr i
}

# Supply trunks of the core down to their bus lines, on Metal4 under the
# other lines, each with a via array for 1.25 mA at 0.4 mA a via
foreach rail $core_rails {
    lassign $rail net x lo
    set x [expr {$core_x0 + $x}]
    int1_rect m4 [expr {$x - 0.7}] [expr {$gy($net) - 1.4}] [expr {$x + 0.7}] [expr {$core_y0 + $lo + 1.0}]
    int1_rect via4 [expr {$x - 0.6}] [expr {$gy($net) - 1.3}] [expr {$x + 0.6}] [expr {$gy($net) + 1.3}]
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
    if {[string match *,layer $name] || $name in {outp outn vgn vgp VSS AVDD}} continue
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
    global gy bus_y switch_line cap_px cap_half cap_top_half
    set xn -141.0
    set xp -151.0
    array set line [array get switch_line]
    set line($b) $line(b)
    set line($a) $line(a)
    set line($vg) $line(vg)
    set xlabel -195.0
    set x2 [expr {$s * $xn}]
    set x1 [expr {$s * $xp}]
    set side [expr {$s > 0 ? "p" : "n"}]
    # Rows from the top: input, DAC, top plate to VCM, top plate to the
    # virtual ground. The last sits lowest to keep its line to the plate bus short.
    set row_in 41.0
    set row_dac 19.0
    set row_ph1 -14.0
    set row_ph2 -52.0
    set rail_bottom -66.0

    # Top-plate switches to VCM (phase 1) and to the virtual ground (phase 2)
    foreach {row y net gn gp} [list 1 $row_ph1 vcm ph1 ph1b 2 $row_ph2 $vg ph2 ph2b] {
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
    set y $row_in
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
    set y $row_dac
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

    # Plate nodes of the Cs unit, over the outer dummy and down the gap
    # between the two: the bottom plate on Metal5, the top plate on TopMetal1
    set edge [expr {-2 * $cap_px - $cap_half}]
    set gap [expr {-3 * $cap_px + $cap_half}]
    set xa [expr {$gap + 0.8}]
    set xb [expr {$edge + $cap_top_half - $cap_half - 3.0}]
    int1_mrect $s m5 [expr {$line($a) - 1.0}] 23.0 [expr {$xa + 1.6}] 25.0
    int1_mrect $s via4 [expr {$line($a) - 0.8}] 23.4 [expr {$line($a) + 0.8}] 24.6
    int1_mrect $s m5 $xa -9.0 [expr {$xa + 1.6}] 25.0
    int1_mrect $s m5 $xa -9.0 [expr {$edge + 0.1}] -3.0
    int1_mrect $s m6 [expr {$line($b) - 1.5}] 18.0 [expr {$xb + 1.64}] 21.0
    int1_mrect $s m6 $xb 3.0 [expr {$xb + 1.64}] 21.0
    int1_mrect $s m6 $xb 3.0 [expr {$edge + $cap_half - $cap_top_half + 0.9}] 9.0
    int1_mrect $s m5 [expr {$line($b) - 1.5}] 18.0 [expr {$line($b) + 1.5}] 21.0
    int1_mrect $s via5 [expr {$line($b) - 0.6}] 18.9 [expr {$line($b) + 0.6}] 20.1
    int1_mrect $s via4 [expr {$line($b) - 0.8}] 18.4 [expr {$line($b) + 0.8}] 19.4

    # Metal4 lines
    int1_mrect $s m4 [expr {$line($b) - 0.5}] [expr {$row_ph2 + 1.5}] [expr {$line($b) + 0.5}] 21.0
    int1_mrect $s m4 [expr {$line($b) - 1.0}] 18.0 [expr {$line($b) + 1.0}] 21.0
    int1_mrect $s m4 [expr {$line($a) - 0.5}] [expr {$row_dac + 1.5}] [expr {$line($a) + 0.5}] [expr {$row_in + 3.5}]
    int1_mrect $s m4 [expr {$line($a) - 1.0}] 23.0 [expr {$line($a) + 1.0}] 25.0
    int1_mrect $s m4 [expr {$line($vg) - 0.5}] [expr {$bus_y($vg) - 0.6}] [expr {$line($vg) + 0.5}] [expr {$row_ph2 - 1.9}]
    foreach {net top} [list vcm [expr {$row_ph1 - 1.9}] ph1 [expr {$row_ph1 + 6.62}] \
            ph1b [expr {$row_ph1 + 12.62}] ph2 [expr {$row_ph2 + 6.62}] ph2b [expr {$row_ph2 + 12.62}] \
            ph1d [expr {$row_in + 5.87}] ph1db [expr {$row_in + 11.12}] \
            refp [expr {$row_dac + 0.6}] refn [expr {$row_dac - 2.0}]] {
        set x $line($net)
        int1_mrect $s m4 [expr {$x - 0.75}] [expr {$gy($net) - 1.0}] [expr {$x + 0.75}] $top
        int1_mrect $s via4 [expr {$x - 0.55}] [expr {$gy($net) - 0.8}] [expr {$x + 0.55}] [expr {$gy($net) + 0.8}]
    }

    # Rails
    foreach net {VSS AVDD} {
        set x $line($net)
        int1_mrect $s m1 [expr {$x - 1.0}] $rail_bottom [expr {$x + 1.0}] 55.0
        foreach via {via1 via2 via3} {
            int1_mrect $s $via [expr {$x - 0.8}] [expr {$rail_bottom + 0.2}] [expr {$x + 0.8}] [expr {$rail_bottom + 1.8}]
        }
        int1_mrect $s m4 [expr {$x - 1.0}] [expr {$gy($net) - 1.0}] [expr {$x + 1.0}] [expr {$rail_bottom + 2.0}]
        int1_mrect $s via4 [expr {$x - 0.8}] [expr {$gy($net) - 0.8}] [expr {$x + 0.8}] [expr {$gy($net) + 0.8}]
    }
    int1_mrect $s via3 [expr {$line(VSS) - 0.8}] [expr {$bus_y(VSS) - 1.0}] [expr {$line(VSS) + 0.8}] [expr {$bus_y(VSS) + 1.0}]
}

int1_switches 1 ap bp vgn inp ypu ypd
int1_switches -1 an bn vgp inn ynu ynd

# Output
select top cell
gds write integrator1.gds
quit -noprompt
