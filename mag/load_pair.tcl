# load_pair: the two reflective loads and rf_bias, common-centroid, for IHP SG13G2

# load, as in xschem/load.sch
set c1_count 32
set c2_count 52
set varactor_width 1.0
set varactor_length 0.25
set varactor_fingers 4
set switch_count 21
set switch_width 2.0
set switch_fingers 2
set switch_length 0.13
set cin_size {13.02 13.02}
set cpi_size {22.46 22.46}
set cbyp_size {36.8 36.8}
set feed_size {1.0 7.4}

# rf_bias, as in xschem/rf_bias.sch: resistors w l, transistors w l ng, caps w l
set rtop_size {2.0 149.5}
set rbot_size {1.0 409.4}
set rmix_size {2.0 38.53}
set rdiode_size {0.5 466.6}
set rbias_size {1.0 95}
set diode_size {110 0.5 22}
set rep_size {400 0.25 80}
set sink_size {160 0.45 32}
set src_size {20 0.45 10}
set sink_device sg13_hv_nmos
set cvm_size {66 66}
set cvrf_size {80 80}

# A failed run must not leave the last good GDS behind, since Magic exits 0 after a script error.
set out build/mag/load_pair.gds
file delete $out
set plate_max 30.0
set finger_max 5.0

# bank rows: centre to centre, and from a row's axis to its gate buses, which are Metal2 of the least width
set row_pitch 4.2
set bus_offset 1.55

# painting
proc snap {value} { return [expr {round($value * 200.0) / 200.0}] }

proc rect {layer x1 y1 x2 y2} {
    box values [snap [expr {min($x1, $x2)}]]um [snap [expr {min($y1, $y2)}]]um \
        [snap [expr {max($x1, $x2)}]]um [snap [expr {max($y1, $y2)}]]um
    paint $layer
}

# a via of side a (um) centred on x y; pads of 0.4 keep the metal's minimum area
proc via {level x y {a 0.4}} {
    if {$level == 5} {
        rect metal6 [expr {$x - 0.82}] [expr {$y - 0.82}] [expr {$x + 0.82}] [expr {$y + 0.82}]
        set a [expr {max($a, 0.62)}]
    }
    set h [expr {$a / 2.0}]
    rect via$level [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

proc stack {low high x y} {
    for {set level $low} {$level < $high} {incr level} { via $level $x $y }
}

# a port: its label sits at the end that reaches the block's edge
proc pin {name layer x1 y1 x2 y2} {
    global edge
    rect $layer $x1 $y1 $x2 $y2
    set low [expr {min($x1, $x2)}]
    set high [expr {max($x1, $x2)}]
    if {abs($low - $edge) < 0.01} {
        set high [expr {$low + 1.0}]
    } elseif {abs($high + $edge) < 0.01} {
        set low [expr {$high - 1.0}]
    }
    rect $layer $low $y1 $high $y2
    label $name c $layer
}

proc place {cell x y {orient 0}} {
    box position [snap $x]um [snap $y]um
    getcell $cell $orient child 0 0
}

# half width and height of a generated cell, to the centre of its guard ring
proc half {cell} { return [lrange [cellname list property $cell FIXED_BBOX] 2 3] }

# device cells
proc tiles {size} {
    global plate_max
    lassign $size w l
    set nx [expr {int(ceil($w / $plate_max))}]
    set ny [expr {int(ceil($l / $plate_max))}]
    return [list $nx $ny [expr {round(100.0 * $w / $nx) / 100.0}] [expr {round(100.0 * $l / $ny) / 100.0}]]
}

# a cap of the same area in tiles that fill the given width; LVS compares a cap's area only
proc fill {size width} {
    global plate_max
    lassign $size w l
    set area [expr {$w * $l}]
    set nx [expr {int(ceil(($width + 0.6) / ($plate_max + 1.8)))}]
    set tile [expr {floor(100.0 * (($width + 0.6) / $nx - 1.8)) / 100.0}]
    set ny [expr {int(ceil($area / ($nx * $tile * $plate_max)))}]
    return [list $nx $ny $tile [expr {round(100.0 * $area / ($nx * $ny * $tile)) / 100.0}]]
}

proc cmim {tile} {
    lassign $tile nx ny w l
    return [magic::gencell_makecell sg13g2::cap_cmim w $w l $l nx $nx ny $ny]
}

# half width and height of a cap array, tabs included
proc plates {tile} {
    lassign $tile nx ny w l
    return [list [expr {$nx * ($w + 1.2) / 2.0 + ($nx - 1) * 0.3}] \
        [expr {$ny * ($l + 1.2) / 2.0 + ($ny - 1) * 0.3 + ($ny > 1 ? 0.3 : 0.0)}]]
}

# plate column centres of a cap array
proc columns {x tile} {
    lassign $tile nx - w
    set spread [expr {($nx - 1) * ($w + 1.8) / 2.0}]
    set found {}
    for {set j 0} {$j < $nx} {incr j} { lappend found [expr {$x - $spread + $j * ($w + 1.8)}] }
    return $found
}

# Wide bias transistors are drawn with fingers of at most finger_max; LVS compares total width.
proc fingers {size} {
    global finger_max
    lassign $size w l ng
    return [expr {max($ng, int(ceil($w / $finger_max)))}]
}

# Source and drain vias are shortened so that their Metal2 keeps 0.21 um from the gate bar (M2.b).
proc bias_mos {size {device sg13_lv_nmos}} {
    lassign $size w l
    set ng [fingers $size]
    set finger [expr {double($w) / $ng}]
    set cover [expr {int(100.0 * ($finger - 0.27) / ($finger - 0.06))}]
    return [magic::gencell_makecell sg13g2::$device w $finger l $l nf $ng m 1 guard 1 conn_gates 1 \
        viasrc $cover viadrn $cover]
}

# Magic writes no EXTBlock for rppd, so the cell carries it as a mask hint.
proc rppd {w l n {guard 1}} {
    set cell [magic::gencell_makecell sg13g2::rppd w $w l $l nx $n bar 0 guard $guard]
    set x [expr {($n - 1) * ($w + 0.48) / 2.0 + $w / 2.0 + 0.18}]
    set y [expr {$l / 2.0 + 0.61}]
    cellname property $cell MASKHINTS_EXTBLOCK "[expr {-$x}] [expr {-$y}] $x $y"
    return $cell
}

# a resistor as an even number of series stripes, so that both ends are at the bottom
proc stripes {size limit} {
    lassign $size w length
    set n [expr {2 * int(ceil($length / (2.0 * $limit)))}]
    return [list $n [expr {round(100.0 * $length / $n) / 100.0}]]
}

proc stripes_width {size limit} {
    lassign $size w
    lassign [stripes $size $limit] n
    return [expr {($n - 1) * ($w + 0.48) + $w + 1.12 + 0.36}]
}

# A bank of count units is count / varactor_fingers rfnmos cells per load in two rows. Row 0 reads
# A B B A from the left; row 1 is row 0 turned half round with A and B swapped, so that the whole bank
# is its own image turned half round with the loads swapped and both loads see the same wiring.
proc bank_patterns {count} {
    global varactor_fingers
    set n [expr {$count / $varactor_fingers}]
    set row0 {}
    for {set i 0} {$i < $n} {incr i} { lappend row0 [expr {$i % 4 == 0 || $i % 4 == 3 ? "a" : "b"}] }
    set row1 [lmap load [lreverse $row0] { expr {$load eq "a" ? "b" : "a"} }]
    return [list $row0 $row1]
}

# Rows of the bank centred at height yc, and its gate buses {load y}, lowest first. Every row has its
# A bus above and its B bus below; a Metal1 vss line runs between the rows and the ring closes them.
proc bank_plan {count yc} {
    global row_pitch bus_offset
    set rows [list [expr {$yc - $row_pitch / 2.0}] [expr {$yc + $row_pitch / 2.0}]]
    set gaps {}
    foreach y $rows { lappend gaps [list b [expr {$y - $bus_offset}]] [list a [expr {$y + $bus_offset}]] }
    return [list [bank_patterns $count] $rows $gaps]
}

# A varactor bank centred at 0 yc. Each cell's gate ring takes one via at its middle: A cells up to
# their bus above the row, B cells down to theirs below. A buses leave to the left, B buses to the
# right. Sources and drains join on a Metal2 strap along the row's axis and reach vrf on Metal3 at
# x = 0. Neighbouring cells share their guard ring sides, whose contacts run up and down on Metal1 to
# the vss lines. A dummy cell at each row end has its gate, sources and drains on its guard ring.
proc bank {count yc} {
    global varactor_cell cell_hx cell_hy row_pitch bus_offset
    lassign [bank_plan $count $yc] patterns rows gaps
    set pitch [expr {2.0 * $cell_hx}]
    set n [llength [lindex $patterns 0]]
    set row_half [expr {($n + 2) * $cell_hx}]
    set ring_in [expr {$row_half + 1.0}]
    set joiner [expr {$ring_in + 1.45}]
    set vss_reach [expr {$row_pitch / 2.0}]
    set ring_inner [expr {$vss_reach - 0.15}]
    set bottom [expr {$yc - $row_pitch / 2.0 - $ring_inner}]
    set top [expr {$yc + $row_pitch / 2.0 + $ring_inner}]

    foreach y $rows pattern $patterns {
        # cells, dummies at the ends
        set centres {}
        for {set k 0} {$k < $n + 2} {incr k} { lappend centres [expr {-$row_half + $cell_hx + $k * $pitch}] }
        foreach x $centres { place $varactor_cell $x $y }
        set active [lrange $centres 1 end-1]

        # gate vias and stubs, and the buses
        set far(a) -$joiner
        set far(b) $joiner
        foreach x $active load $pattern {
            set side [expr {$load eq "a" ? 1 : -1}]
            rect metal1 [expr {$x - 0.2}] [expr {$y + $side * 0.615}] [expr {$x + 0.2}] [expr {$y + $side * 0.825}]
            via 1 $x [expr {$y + $side * 0.72}] 0.2
            rect metal2 [expr {$x - 0.1}] [expr {$y + $side * 0.575}] [expr {$x + 0.1}] [expr {$y + $side * ($bus_offset + 0.1)}]
            if {$load eq "a"} { set far(a) [expr {max($far(a), $x)}] } else { set far(b) [expr {min($far(b), $x)}] }
        }
        rect metal2 -$joiner [expr {$y + $bus_offset - 0.1}] [expr {$far(a) + 0.1}] [expr {$y + $bus_offset + 0.1}]
        rect metal2 [expr {$far(b) - 0.1}] [expr {$y - $bus_offset - 0.1}] $joiner [expr {$y - $bus_offset + 0.1}]

        # sources and drains to vrf
        set reach [expr {$cell_hx - 0.67}]
        rect metal2 [expr {[lindex $active 0] - $reach}] [expr {$y - 0.15}] [expr {[lindex $active end] + $reach}] [expr {$y + 0.15}]
        via 2 0 $y 0.2

        # guard ring sides up and down to the vss lines
        for {set k 0} {$k <= $n + 2} {incr k} {
            set x [expr {-$row_half + $k * $pitch}]
            rect metal1 [expr {$x - 0.08}] [expr {$y - $vss_reach}] [expr {$x + 0.08}] [expr {$y + $vss_reach}]
        }

        # dummies: gate ring and sources and drains on the outer guard ring side, which joins the ring
        foreach side {-1 1} {
            set x [expr {$side * ($row_half - $cell_hx)}]
            set edge [expr {$side * $row_half}]
            rect metal1 [expr {$x + $side * ($cell_hx - 0.44)}] [expr {$y - 0.3}] [expr {$edge + $side * 0.08}] [expr {$y + 0.3}]
            rect metal2 [expr {$x - $side * $reach}] [expr {$y - 0.15}] [expr {$edge + $side * 0.1}] [expr {$y + 0.15}]
            via 1 $edge $y 0.2
            rect metal1 $edge [expr {$y - 0.15}] [expr {$side * ($ring_in + 0.23)}] [expr {$y + 0.15}]
        }
    }

    # vss line between the rows
    rect metal1 [expr {-$ring_in - 0.23}] [expr {$yc - 0.15}] [expr {$ring_in + 0.23}] [expr {$yc + 0.15}]

    # vss ring, with contacts along its straight sides
    foreach {x1 y1 x2 y2} [list -$ring_in [expr {$bottom - 0.3}] $ring_in $bottom -$ring_in $top $ring_in [expr {$top + 0.3}] \
            [expr {-$ring_in - 0.3}] [expr {$bottom - 0.3}] -$ring_in [expr {$top + 0.3}] \
            $ring_in [expr {$bottom - 0.3}] [expr {$ring_in + 0.3}] [expr {$top + 0.3}]] {
        rect psubdiff $x1 $y1 $x2 $y2
    }
    set m [expr {$ring_in + 0.15}]
    foreach {x1 y1 x2 y2} [list -$m [expr {$bottom - 0.15}] $m [expr {$bottom - 0.15}] -$m [expr {$top + 0.15}] $m [expr {$top + 0.15}] \
            -$m [expr {$bottom - 0.15}] -$m [expr {$top + 0.15}] $m [expr {$bottom - 0.15}] $m [expr {$top + 0.15}]] {
        rect metal1 [expr {$x1 - 0.08}] [expr {$y1 - 0.08}] [expr {$x2 + 0.08}] [expr {$y2 + 0.08}]
    }
    foreach {x1 y1 x2 y2} [list [expr {-$m + 0.3}] [expr {$bottom - 0.15}] [expr {$m - 0.3}] [expr {$bottom - 0.15}] \
            [expr {-$m + 0.3}] [expr {$top + 0.15}] [expr {$m - 0.3}] [expr {$top + 0.15}] \
            -$m [expr {$bottom + 0.3}] -$m [expr {$top - 0.3}] $m [expr {$bottom + 0.3}] $m [expr {$top - 0.3}]] {
        rect psubdiffcont [expr {$x1 - 0.08}] [expr {$y1 - 0.08}] [expr {$x2 + 0.08}] [expr {$y2 + 0.08}]
    }

    # The joiners span all the buses, A's and B's alike, so that the two are mirror images.
    set buses [lmap gap $gaps { lindex $gap 1 }]
    set low [tcl::mathfunc::min {*}$buses]
    set high [tcl::mathfunc::max {*}$buses]
    foreach side {-1 1} {
        rect metal2 [expr {$side * $joiner - 0.15}] [expr {$low - 0.15}] [expr {$side * $joiner + 0.15}] [expr {$high + 0.15}]
    }
    rect metal3 -0.2 [expr {$bottom - 0.3}] 0.2 [expr {$top + 0.3}]
    return [list $joiner [expr {$bottom - 0.3}] [expr {$top + 0.3}] $low $high]
}

load load_pair
drc off
box values 0 0 0 0

set switch_nf [expr {$switch_fingers * $switch_count}]
set switch [magic::gencell_makecell sg13g2::sg13_lv_rfnmos w [expr {$switch_width / $switch_fingers}] \
    l $switch_length nf $switch_nf m 1]
set spare [magic::gencell_makecell sg13g2::sg13_lv_rfnmos w [expr {$switch_width / $switch_fingers}] \
    l $switch_length nf $switch_fingers m 1]
# Varactor cells: the gate ring takes one via of ours, the guard ring keeps its side contacts, and the
# source and drain vias are shortened to keep Metal2 clear of that via.
set varactor_cell [magic::gencell_makecell sg13g2::sg13_lv_rfnmos w $varactor_width l $varactor_length \
    nf $varactor_fingers m 1 viagate 0 gtc 0 gbc 0 full_metal 0 viasrc 70 viadrn 70]
lassign [half $varactor_cell] cell_hx cell_hy
foreach name {rep src diode} { set $name [bias_mos [set ${name}_size]] }
set sink [bias_mos $sink_size $sink_device]
set feed [rppd {*}$feed_size 1 0]

set cin_tiles [tiles $cin_size]
set cpi_tiles [tiles $cpi_size]
set cbyp_tiles [tiles $cbyp_size]
foreach name {cin cpi cbyp} { set $name [cmim [set ${name}_tiles]] }
foreach name {cin cpi cbyp} { lassign [plates [set ${name}_tiles]] ${name}_hx ${name}_hy }

# rf_bias device row: Msink, Mrep on the axis, Msrc, Mdiode
lassign [half $rep] rep_hx rep_hy
lassign [half $src] src_hx src_hy
lassign [half $sink] sink_hx sink_hy
lassign [half $diode] diode_hx diode_hy
set row_hy [expr {max($rep_hy, $src_hy, $sink_hy, $diode_hy)}]
set src_x [expr {$rep_hx + $src_hx + 0.96}]
set diode_x [expr {$src_x + $src_hx + $diode_hx + 0.96}]
set sink_x [expr {-$rep_hx - $sink_hx - 0.96}]
set row_half [expr {max($diode_x + $diode_hx + 3.5, -$sink_x + $sink_hx + 2.0)}]

load load_pair
select top cell
box values 0 0 0 0

# dummy switch: gate ring, drain and source tied to the guard ring
proc dummy {x yc half gate} {
    foreach side {1 -1} {
        rect metal1 [expr {$x + $side * ($half - 0.44)}] [expr {$yc - $gate + 0.22}] \
            [expr {$x + $side * ($half + 0.08)}] [expr {$yc + $gate - 0.22}]
        via 1 [expr {$x + $side * ($half - 0.18)}] $yc 0.3
    }
    rect metal2 [expr {$x - $half + 0.03}] [expr {$yc - 0.15}] [expr {$x + $half - 0.03}] [expr {$yc + 0.15}]
}

# Unused gate pads are widened to the Metal2 minimum area (M2.d).
proc pads {x yc gate} {
    foreach side {1 -1} {
        rect metal2 [expr {$x - 0.3}] [expr {$yc + $side * ($gate - 0.1)}] \
            [expr {$x + 0.3}] [expr {$yc + $side * ($gate + 0.25)}]
    }
}

# vss bus to the guard ring at a cell boundary; a ring widened along the gate ring breaks M1.e
proc tie {x} {
    global vss_low ys sy
    stack 1 3 $x [expr {$vss_low + 0.25}]
    rect metal1 [expr {$x - 0.2}] [expr {$vss_low + 0.05}] [expr {$x + 0.2}] [expr {$ys - $sy}]
}

# switch row: load A's switch left of the axis, load B's right of it, a dummy at each end
lassign [half $switch] switch_hx switch_hy
lassign [half $spare] sx sy
set sfinger [expr {$switch_length + 0.38}]
set sgate [expr {$switch_width / $switch_fingers / 2.0 + 0.22}]
set ys 0.0
set s_low [expr {$ys + $sy + 0.5}]
set vss_low [expr {$ys - $sy - 0.6}]
set sw_low [expr {$ys - $sy - 1.5}]
set spare_x [expr {2.0 * $switch_hx + $sx}]
foreach side {-1 1} {
    set centre [expr {$side * $switch_hx}]
    place $switch $centre $ys
    for {set k 0} {$k <= $switch_nf} {incr k} {
        set xs [expr {$centre + ($k - $switch_nf / 2.0) * $sfinger}]
        if {$k % 2} {
            rect via2 [expr {$xs - 0.1}] [expr {$ys + 0.015}] [expr {$xs + 0.1}] [expr {$ys + 0.315}]
            rect metal3 [expr {$xs - 0.1}] [expr {$ys + 0.015}] [expr {$xs + 0.1}] $s_low
            lappend s_contacts($side) $xs
        } else {
            rect via2 [expr {$xs - 0.1}] [expr {$ys - 0.315}] [expr {$xs + 0.1}] [expr {$ys - 0.015}]
            rect metal3 [expr {$xs - 0.1}] [expr {$ys - 0.015}] [expr {$xs + 0.1}] [expr {$vss_low + 0.3}]
        }
    }

    # gate pads joined above and below, and one drop to the sw bus
    set span [expr {($switch_nf - 1) / 2.0 * $sfinger + 0.1}]
    foreach k {1 -1} {
        rect metal2 [expr {$centre - $span}] [expr {$ys + $k * 0.575}] [expr {$centre + $span}] [expr {$ys + $k * 0.865}]
    }
    rect metal2 [expr {$centre - 0.5}] [expr {$ys - 0.865}] [expr {$centre + 0.5}] [expr {$sw_low + 0.5}]

    set xs [expr {$side * $spare_x}]
    place $spare $xs $ys
    pads $xs $ys $sgate
    dummy $xs $ys $sx $sgate
    tie [expr {$side * 2.0 * $switch_hx}]
    tie [expr {$side * (2.0 * $switch_hx + 2.0 * $sx)}]
}
tie 0
set inside [expr {$switch_hx + $switch_nf / 2.0 * $sfinger + 0.1}]
rect metal3 [expr {-$inside}] $vss_low $inside [expr {$vss_low + 0.5}]

# vertical plan of the RF part
set feed_hx [expr {[lindex $feed_size 0] / 2.0 + 0.18}]
set feed_end [expr {[lindex $feed_size 1] / 2.0 + 0.24}]
lassign [bank_plan $c2_count 0] - - gaps
set feed2_join [expr {[lindex $gaps 0 1] - 1.0}]
set vb_y [expr {$s_low + 2.0}]
set y2 [expr {$vb_y + max($cpi_hy + 2.0, 2.0 * $feed_end + 0.8 - $feed2_join)}]
set y1 [expr {$y2 + $cpi_hy + 1.5 + $cin_hy}]
set feed2_join [expr {$y2 + $feed2_join}]

lassign [bank $c2_count $y2] joiner2 ring2_low ring2_high joiner2_low joiner2_high
lassign [bank $c1_count $y1] joiner1 ring1_low ring1_high joiner1_low joiner1_high

set feed2_x [expr {$joiner2 + 1.15 + $feed_hx}]
set feed1_x [expr {$joiner1 + 1.15 + $feed_hx}]
set feed1_join [expr {$joiner1_high + 1.0}]
set feed1_y [expr {$feed1_join + $feed_end}]
set va_y [expr {max($y1 + $cin_hy, $feed1_y + $feed_end + 0.5, $ring1_high) + 1.5}]
set vref_y [expr {$va_y + 1.0}]

# block width
set core2 [expr {$feed2_x + $feed_hx + 1.0 + 2.0 * $cpi_hx}]
set core1 [expr {$feed1_x + $feed_hx + 1.0 + 2.0 * $cin_hx}]
set half [expr {max($core1, $core2, $row_half + 1.0, $spare_x + $sx + 1.0, 2.0 * $cbyp_hx + 4.25)}]
set half [expr {ceil($half)}]
set edge [expr {-$half}]

foreach mirror {-1 1} side {a b} {
    set outer [expr {$mirror * $half}]

    # Cpi and Cin beside the banks
    place $cpi [expr {$mirror * ($core2 - $cpi_hx)}] $y2
    place $cin [expr {$mirror * ($core1 - $cin_hx)}] $y1
    foreach joiner [list $joiner2 $joiner1] y [list [expr {($joiner2_low + $joiner2_high) / 2.0}] [expr {($joiner1_low + $joiner1_high) / 2.0}]] \
            plate [list [expr {$mirror * ($core2 - 2.0 * $cpi_hx + 1.0)}] [expr {$mirror * ($core1 - 2.0 * $cin_hx + 1.0)}]] {
        stack 2 5 [expr {$mirror * $joiner}] $y
        rect metal5 [expr {$mirror * $joiner}] [expr {$y - 0.25}] $plate [expr {$y + 0.25}]
    }

    # RF ports out to the edge
    pin p2$side metal6 $outer [expr {$y2 - 1.0}] [expr {$mirror * ($core2 - 2.0)}] [expr {$y2 + 1.0}]
    pin t$side metal6 $outer [expr {$y1 - 1.0}] [expr {$mirror * ($core1 - 2.0)}] [expr {$y1 + 1.0}]
    pin n1$side metal5 $outer [expr {$y1 - 2.75}] [expr {$mirror * ($core1 - 2.0)}] [expr {$y1 - 2.25}]

    # C2 feed, down to vb
    set x [expr {$mirror * $feed2_x}]
    place $feed $x [expr {$feed2_join - $feed_end}]
    rect metal2 [expr {$mirror * $joiner2 - 0.15}] [expr {$feed2_join - 0.2}] [expr {$mirror * $joiner2 + 0.15}] $joiner2_low
    rect metal2 [expr {$mirror * $joiner2}] [expr {$feed2_join - 0.2}] [expr {$x + $mirror * 0.43}] [expr {$feed2_join + 0.2}]
    set far [expr {$feed2_join - 2.0 * $feed_end}]
    via 2 $x $far
    rect metal3 [expr {$x - 0.2}] $vb_y [expr {$x + 0.2}] $far
    via 3 $x $vb_y

    # C1 feed, up to va
    set x [expr {$mirror * $feed1_x}]
    place $feed $x $feed1_y
    rect metal2 [expr {$mirror * $joiner1 - 0.15}] $joiner1_high [expr {$mirror * $joiner1 + 0.15}] [expr {$feed1_join + 0.2}]
    rect metal2 [expr {$mirror * $joiner1}] [expr {$feed1_join - 0.2}] [expr {$x + $mirror * 0.43}] [expr {$feed1_join + 0.2}]
    set far [expr {$feed1_y + $feed_end}]
    via 2 $x $far
    rect metal3 [expr {$x - 0.2}] $far [expr {$x + 0.2}] $va_y
    via 3 $x $va_y
}

# va and vb across the whole block
pin va metal4 $edge [expr {$va_y - 0.25}] [expr {-$edge}] [expr {$va_y + 0.25}]
rect metal4 $edge [expr {$vb_y - 0.25}] [expr {-$edge}] [expr {$vb_y + 0.25}]
pin vb metal4 [expr {-$edge - 1.0}] [expr {$vb_y - 0.25}] [expr {-$edge}] [expr {$vb_y + 0.25}]

# rf_bias devices
set u1 [expr {$vref_y + 1.5}]
set yd [expr {$u1 + $row_hy + 0.18}]
place $rep 0 $yd
place $src $src_x $yd
place $sink $sink_x $yd
place $diode $diode_x $yd

# vss and vrf up the axis: switch row to C2, C2 to C1, C1 to Mrep
rect metal1 -0.25 [expr {$ys + $sy}] 0.25 [expr {$ring2_low + 0.3}]
rect metal1 -0.25 [expr {$ring2_high - 0.3}] 0.25 [expr {$ring1_low + 0.3}]
rect metal3 -0.2 $ring2_high 0.2 $ring1_low
rect metal1 -0.25 [expr {$ring1_high - 0.3}] 0.25 [expr {$yd - $rep_hy}]

# comb of a device: odd stubs join the bar below the centre line, even ones the bar above
proc comb {x yd size low high} {
    lassign $size w l
    set ng [fingers $size]
    set pitch [expr {$l + 0.38}]
    set c [expr {max(0.215, double($w) / $ng / 4.0)}]
    for {set k 0} {$k <= $ng} {incr k} {
        set xs [expr {$x + ($k - $ng / 2.0) * $pitch}]
        if {$k % 2 && $low} {
            rect via2 [expr {$xs - 0.1}] [expr {$yd - $c - 0.15}] [expr {$xs + 0.1}] [expr {$yd - $c + 0.15}]
        } elseif {!($k % 2) && $high} {
            rect via2 [expr {$xs - 0.1}] [expr {$yd + $c - 0.15}] [expr {$xs + 0.1}] [expr {$yd + $c + 0.15}]
        }
    }
    set span [expr {$ng / 2.0 * $pitch + 0.1}]
    if {$low} { rect metal3 [expr {$x - $span}] [expr {$yd - $c - 0.2}] [expr {$x + $span}] [expr {$yd - $c + 0.1}] }
    if {$high} { rect metal3 [expr {$x - $span}] [expr {$yd + $c - 0.1}] [expr {$x + $span}] [expr {$yd + $c + 0.2}] }
    return [list $c $span [expr {double($w) / $ng / 2.0 + 0.22}]]
}

# drains: Mrep on x, Msrc on vref, Msink on vrf, Mdiode on d
# The bars below the centre line are vrf, except Mdiode's, whose sources go to vss.
lassign [comb 0 $yd $rep_size 1 1] rep_c rep_span rep_gate
lassign [comb $src_x $yd $src_size 1 1] src_c src_span src_gate
lassign [comb $sink_x $yd $sink_size 1 1] sink_c sink_span sink_gate
lassign [comb $diode_x $yd $diode_size 1 1] diode_c diode_span diode_gate
set tie_x [expr {$diode_x + $diode_hx + 0.5}]
rect metal3 [expr {$diode_x + $diode_span}] [expr {$yd - $diode_c - 0.2}] $tie_x [expr {$yd - $diode_c + 0.1}]
stack 1 3 $tie_x [expr {$yd - $diode_c}]
rect metal1 [expr {$diode_x + $diode_hx - 0.08}] [expr {$yd - $diode_c - 0.2}] [expr {$tie_x + 0.2}] [expr {$yd - $diode_c + 0.2}]
rect metal3 -0.2 $ring1_high 0.2 [expr {$yd - $rep_c}]
set vrf_low [expr {$yd - max($rep_c, $src_c, $sink_c) - 0.2}]
rect metal3 [expr {$sink_x + $sink_span - 0.1}] $vrf_low [expr {$src_x - $src_span + 0.1}] \
    [expr {$yd - min($rep_c, $src_c, $sink_c) + 0.1}]

# Msink's sources to its guard ring
set sink_tie [expr {$sink_x - $sink_hx - 0.8}]
rect metal3 $sink_tie [expr {$yd + $sink_c - 0.1}] [expr {$sink_x - $sink_span}] [expr {$yd + $sink_c + 0.2}]
stack 1 3 $sink_tie [expr {$yd + $sink_c}]
rect metal1 [expr {$sink_tie - 0.2}] [expr {$yd + $sink_c - 0.2}] [expr {$sink_x - $sink_hx + 0.08}] [expr {$yd + $sink_c + 0.2}]

# gates of Mrep and Msrc joined on Metal2
set middle [expr {($rep_span + $src_x - $src_span) / 2.0}]
rect metal2 [expr {$rep_span - 0.4}] [expr {$yd + $rep_gate - 0.1}] [expr {$middle + 0.15}] [expr {$yd + $rep_gate + 0.1}]
rect metal2 [expr {$middle - 0.15}] [expr {$yd + $src_gate - 0.1}] [expr {$src_x - $src_span + 0.4}] [expr {$yd + $src_gate + 0.1}]
rect metal2 [expr {$middle - 0.15}] [expr {$yd + min($rep_gate, $src_gate) - 0.1}] \
    [expr {$middle + 0.15}] [expr {$yd + max($rep_gate, $src_gate) + 0.1}]

# guard rings joined
foreach {left right} [list [expr {$sink_x + $sink_hx}] -$rep_hx $rep_hx [expr {$src_x - $src_hx}] \
        [expr {$src_x + $src_hx}] [expr {$diode_x - $diode_hx}]] {
    rect metal1 [expr {$left - 0.08}] [expr {$yd - 0.5}] [expr {$right + 0.08}] [expr {$yd + 0.5}]
}

# rf_bias tracks between the devices and the resistors; straps that cross them keep 0.8 um apart
set yr [expr {$yd + $row_hy + 0.18}]
foreach net {vm x vref d} offset {0.85 1.85 2.85 3.85} {
    set track($net) [expr {$yr + $offset}]
    set users($net) {}
}
set taken {}

proc free {low high} {
    global taken
    for {set x $low} {$x <= $high} {set x [expr {$x + 0.05}]} {
        set clear 1
        foreach other $taken { if {abs($x - $other) < 0.8} { set clear 0; break } }
        if {$clear} { lappend taken $x; return $x }
    }
    error "no room for a strap between $low and $high um"
}

proc drop {net x y} {
    global track users taken
    via 2 $x $y
    rect metal3 [expr {$x - 0.2}] $y [expr {$x + 0.2}] $track($net)
    via 3 $x $track($net)
    lappend users($net) $x
    lappend taken $x
}

proc rise {net x y} {
    global track users
    rect metal3 [expr {$x - 0.15}] $y [expr {$x + 0.15}] $track($net)
    via 3 $x $track($net)
    lappend users($net) $x
}

# resistor band: stripes lengthened until the five fit the block's width
set band [expr {$yd + $row_hy + 0.18 + 4.6}]
set inner [expr {-$half + 0.5}]
set resistors {rdiode rmix rtop rbot rbias}
set limit 10.0
while 1 {
    set width [expr {0.6 * ([llength $resistors] - 1)}]
    foreach name $resistors { set width [expr {$width + [stripes_width [set ${name}_size] $limit]}] }
    if {$width <= -2.0 * $inner - 1.0} break
    set limit [expr {$limit * 1.1}]
}
select top cell
box values 0 0 0 0
foreach name $resistors {
    set ${name}_stripes [stripes [set ${name}_size] $limit]
    set ${name}_cell [rppd [lindex [set ${name}_size] 0] [lindex [set ${name}_stripes] 1] [lindex [set ${name}_stripes] 0]]
}

# Cvm and Cvrf as wide as the block
foreach name {cvm cvrf} {
    set ${name}_tiles [fill [set ${name}_size] [expr {2.0 * ($half - 4.0)}]]
    set $name [cmim [set ${name}_tiles]]
    lassign [plates [set ${name}_tiles]] ${name}_hx ${name}_hy
}
load load_pair
select top cell

# resistors, each with both ends at the bottom of its outer stripes
set cursor [expr {$inner + 0.5}]
set band_top $band
set ring {}
foreach {name start end} {rdiode d vref rmix d vm rtop vref vm rbot vm vss rbias vref x} {
    set cell [set ${name}_cell]
    lassign [set ${name}_stripes] n l
    set w [lindex [set ${name}_size] 0]
    set pitch [expr {$w + 0.48}]
    lassign [half $cell] hx hy
    set xr [expr {$cursor + $hx + 0.18}]
    set yr_centre [expr {$band + $hy + 0.18}]
    place $cell $xr $yr_centre
    if {$ring ne {}} {
        rect metal1 [expr {$ring - 0.08}] [expr {$band + 1.0}] [expr {$xr - $hx + 0.08}] [expr {$band + 1.6}]
    }
    set ring [expr {$xr + $hx}]
    set cursor [expr {$xr + $hx + 0.78}]
    set band_top [expr {max($band_top, $yr_centre + $hy + 0.18)}]
    set head [expr {$l / 2.0 + 0.24}]
    set m1 [expr {$w / 2.0 - 0.02}]
    set m2 [expr {max(0.2, $w / 2.0 - 0.07)}]
    for {set i 0} {$i < $n - 1} {incr i} {
        set y [expr {$yr_centre + ($i % 2 ? -$head : $head)}]
        set x1 [expr {$xr + ($i - ($n - 1) / 2.0) * $pitch}]
        set x2 [expr {$x1 + $pitch}]
        rect metal1 [expr {$x1 - $m1}] [expr {$y - 0.145}] [expr {$x2 + $m1}] [expr {$y + 0.145}]
        rect metal2 [expr {$x1 - $m2}] [expr {$y - 0.185}] [expr {$x2 + $m2}] [expr {$y + 0.185}]
    }
    set bottom [expr {$yr_centre - $head}]
    foreach net [list $start $end] x [list [expr {$xr - ($n - 1) / 2.0 * $pitch}] [expr {$xr + ($n - 1) / 2.0 * $pitch}]] {
        rect metal2 [expr {$x - $m2}] [expr {$bottom - 0.2}] [expr {$x + $m2}] [expr {$bottom + 0.2}]
        if {$net eq "vss"} {
            rect metal1 [expr {$x - $m1}] [expr {$bottom - 0.145}] [expr {$xr + $hx + 0.08}] [expr {$bottom + 0.145}]
        } else {
            drop $net $x $bottom
        }
    }
    if {abs($xr) < $rep_hx - 1.0} {
        rect metal1 [expr {$xr - 0.25}] [expr {$yd + $rep_hy - 0.08}] [expr {$xr + 0.25}] [expr {$band + 0.26}]
    }
}

# device straps up to the tracks
set x [free [expr {-$rep_span + 0.5}] [expr {$rep_span - 0.5}]]
rect via2 [expr {$x - 0.15}] [expr {$yd + $rep_gate - 0.1}] [expr {$x + 0.15}] [expr {$yd + $rep_gate + 0.1}]
rise vm $x [expr {$yd + $rep_gate - 0.1}]
rise x [free [expr {$x + 0.8}] [expr {$rep_span - 0.5}]] [expr {$yd + $rep_c}]
rise vref [free [expr {$src_x - $src_span + 0.3}] [expr {$src_x + $src_span - 0.3}]] [expr {$yd + $src_c}]
set x [free [expr {$sink_x - $sink_span + 0.3}] [expr {$sink_x + $sink_span - 0.3}]]
rect via2 [expr {$x - 0.15}] [expr {$yd + $sink_gate - 0.1}] [expr {$x + 0.15}] [expr {$yd + $sink_gate + 0.1}]
rise x $x [expr {$yd + $sink_gate - 0.1}]
set x [free [expr {$diode_x - $diode_span + 0.3}] [expr {$diode_x + $diode_span - 0.3}]]
rect via2 [expr {$x - 0.15}] [expr {$yd + $diode_gate - 0.1}] [expr {$x + 0.15}] [expr {$yd + $diode_gate + 0.1}]
rise d $x [expr {$yd + $diode_c}]

# vref down to its line across the block, vm up to Cvm over the resistors
lappend taken $tie_x
set vref_x [free [expr {$tie_x + 1.0}] [expr {-$inner - 2.0}]]
via 3 $vref_x $track(vref)
lappend users(vref) $vref_x
rect metal3 [expr {$vref_x - 0.25}] $vref_y [expr {$vref_x + 0.25}] $track(vref)
via 2 $vref_x $vref_y
rect metal2 $edge [expr {$vref_y - 0.25}] [expr {-$edge}] [expr {$vref_y + 0.25}]
pin vref metal2 [expr {$vref_x + 0.5}] [expr {$vref_y - 0.25}] [expr {$vref_x + 1.5}] [expr {$vref_y + 0.25}]

set cvm_cols [columns 0 $cvm_tiles]
set vm_x [expr {[llength $cvm_cols] > 1 ? ([lindex $cvm_cols 0] + [lindex $cvm_cols 1]) / 2.0 : [lindex $cvm_tiles 2] / 4.0}]
via 4 $vm_x $track(vm)
lappend users(vm) $vm_x

foreach net {vm x vref d} {
    rect metal4 [expr {[tcl::mathfunc::min {*}$users($net)] - 0.25}] [expr {$track($net) - 0.25}] \
        [expr {[tcl::mathfunc::max {*}$users($net)] + 0.25}] [expr {$track($net) + 0.25}]
}

# cap field: Cvm, the two Cbyp, Cvrf
set u2 [expr {$band_top + 2.0}]
set u3 [expr {$u2 + 2.0 * $cvm_hy + 2.0}]
set u4 [expr {$u3 + 2.0 * $cbyp_hy + 3.0}]
set cbyp_x [expr {$cbyp_hx + 0.75}]
place $cvm 0 [expr {$u2 + $cvm_hy}]
place $cbyp [expr {-$cbyp_x}] [expr {$u3 + $cbyp_hy}]
place $cbyp $cbyp_x [expr {$u3 + $cbyp_hy}]
place $cvrf 0 [expr {$u4 + $cvrf_hy}]

# Cvm's plates take vm from below
rect metal5 [expr {$vm_x - 0.5}] $track(vm) [expr {$vm_x + 0.5}] [expr {$u2 - 1.0}]
via 5 $vm_x [expr {$u2 - 1.0}]
rect metal6 [expr {min([lindex $cvm_cols 0], $vm_x) - 0.82}] [expr {$u2 - 1.82}] \
    [expr {max([lindex $cvm_cols end], $vm_x) + 0.82}] [expr {$u2 + 1.5}]

# Straps reach into the plates, because a strap that only touches the tabs leaves notches (M5.f, TM1.b).
# Metal5 joins the bottoms of all three on vss, and TopMetal1 the tops of Cbyp and Cvrf on vrf.
set side_x [expr {$half - 1.5}]
set cbyp_cols [concat [columns -$cbyp_x $cbyp_tiles] [columns $cbyp_x $cbyp_tiles]]
set ends [concat $cbyp_cols $cvm_cols]
rect metal5 [expr {[tcl::mathfunc::min {*}$ends] - 0.5}] [expr {$u3 - 2.8}] [expr {$side_x + 1.0}] [expr {$u3 + 0.8}]
set ends [concat $cbyp_cols [columns 0 $cvrf_tiles]]
set low [tcl::mathfunc::min {*}$ends]
set high [tcl::mathfunc::max {*}$ends]
rect metal5 [expr {$low - 0.5}] [expr {$u4 - 3.8}] [expr {$high + 0.5}] [expr {$u4 + 0.8}]
rect metal6 [expr {-$side_x - 1.0}] [expr {$u4 - 4.5}] [expr {$high + 0.82}] [expr {$u4 + 1.5}]

# vss down the right side, vrf down the left
set vss_y [expr {$yd - $diode_c}]
stack 3 5 $tie_x $vss_y
rect metal5 $tie_x [expr {$vss_y - 0.5}] [expr {$side_x + 1.0}] [expr {$vss_y + 0.5}]
rect metal5 [expr {$side_x - 1.0}] [expr {$vss_y - 0.5}] [expr {$side_x + 1.0}] [expr {$u3 - 2.8}]
set vrf_y [expr {$yd - $sink_c - 0.05}]
set vrf_x [expr {$sink_x - $sink_span - 0.6}]
rect metal3 $vrf_x [expr {$yd - $sink_c - 0.2}] [expr {$sink_x - $sink_span}] [expr {$yd - $sink_c + 0.1}]
via 3 $vrf_x $vrf_y
rect metal4 [expr {-$side_x}] [expr {$vrf_y - 0.25}] $vrf_x [expr {$vrf_y + 0.25}]
stack 4 6 [expr {-$side_x}] $vrf_y
rect metal6 [expr {-$side_x - 1.0}] [expr {$vrf_y - 0.82}] [expr {-$side_x + 1.0}] [expr {$u4 - 4.5}]
pin vrf metal6 [expr {-$side_x - 1.0}] [expr {$vrf_y + 1.0}] [expr {-$side_x + 1.0}] [expr {$vrf_y + 2.0}]
pin vss metal1 -0.25 [expr {$ring1_high + 0.5}] 0.25 [expr {$ring1_high + 1.0}]
pin sw metal2 [expr {-2.0 * $switch_hx}] $sw_low [expr {2.0 * $switch_hx}] [expr {$sw_low + 0.5}]
pin sa metal3 $edge $s_low [expr {[tcl::mathfunc::max {*}$s_contacts(-1)] + 0.1}] [expr {$s_low + 0.5}]
pin sb metal3 [expr {[tcl::mathfunc::min {*}$s_contacts(1)] - 0.1}] $s_low [expr {-$edge}] [expr {$s_low + 0.5}]

select top cell
file mkdir [file dirname $out]
gds write $out
quit -noprompt
