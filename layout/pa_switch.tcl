# switch sizes from cells/pa_switch.spice (um)
set switch_w     100
set switch_nf    12
set switch_l     0.45
set switch_count 5

# last stage rows, lowest first, with the device count at the west and the east end:
# device w ng l west east drain gate source body
set last_stage {
    sg13_lv_nmos 104 20 0.13 4 4 xn   nd  vss  vss
    sg13_hv_nmos 64  8  0.45 5 5 gate vlo xn   vss
    sg13_hv_nmos 64  8  0.45 4 4 gate vlo xn   vss
    sg13_hv_nmos 64  8  0.45 4 4 gate vlo xn   vss
    sg13_hv_pmos 64  8  0.45 5 5 gate gp  vgd  vgd
    sg13_hv_pmos 64  8  0.45 5 5 gate gp  vgd  vgd
    sg13_hv_pmos 64  8  0.45 4 4 gate gp  vgd  vgd
    sg13_hv_nmos 60  12 0.45 1 0 ts   vgd gate vss
}

# spines at each end, from the array outward; gate must stay first
set spine_nets {gate vss vgd vlo gp nd xn ts}

# straps (um)
set gate_rail    3.0
set drain_bus    6.0
set drain_straps 3
set strap_gap    5.0
set spine_width  1.0
set gate_spine   3.0
set spine_pitch  2.0
set track_width  1.2
set track_pitch  2.0
set device_gap   0.6
set row_gap      3.0
set row_clear    2.0

set out_dir build/layout

drc off
cellname create pa_switch
load pa_switch
units microns

proc grid {v} {
    return [expr {round($v / 0.005) * 0.005}]
}

proc rect {layer x1 y1 x2 y2} {
    set xa [grid [expr {min($x1, $x2)}]]
    set xb [grid [expr {max($x1, $x2)}]]
    set ya [grid [expr {min($y1, $y2)}]]
    set yb [grid [expr {max($y1, $y2)}]]
    box values ${xa}um ${ya}um ${xb}um ${yb}um
    paint $layer
}

proc device {name args} {
    set parameters [magic::gencell_defaults $name sg13g2 [dict create {*}$args]]
    set parameters [sg13g2::${name}_check $parameters]
    return [magic::gencell_makecell sg13g2::$name {*}$parameters]
}

proc place {cell x y} {
    set x [grid $x]
    set y [grid $y]
    box values ${x}um ${y}um ${x}um ${y}um
    getcell $cell child 0 0 parent ${x}um ${y}um
}

proc label_port {name layer x y index} {
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    label $name c $layer
    select area label
    port make $index
    select clear
}

# a device cell and its frame: finger half height, column pitch, outer column, outline
proc frame {name w nf l} {
    set finger [expr {floor(100.0 * $w / $nf) / 100.0}]
    set cell [device $name w $finger l $l nf $nf guard 1 conn_gates 1 topc 1 botc 1 \
        viasrc 0 viadrn 0 viagate 100 doports 0]
    box values 0 0 0 0
    set probe [getcell $cell child 0 0 parent 0 0]
    lassign [box values] left bottom right top
    select cell $probe
    delete
    set pitch [expr {$l + 0.38}]
    return [dict create cell $cell nf $nf half [expr {$finger / 2.0}] pitch $pitch \
        outer [expr {$nf / 2.0 * $pitch}] width [expr {$right - $left}] height [expr {$top - $bottom}]]
}

# metal and via layers from m1 up; a stack paints every metal between two levels and the
# vias between them, each via kept inside its metals
set metals {metal1 metal2 metal3 metal4 metal5 metal6 metal7}
set vias   {via1 via2 via3 via4 via5 via6}
set via_in {0.06 0.06 0.06 0.06 0.1 0.5}

proc stack {x1 y1 x2 y2 from to} {
    global metals vias via_in
    for {set i $from} {$i <= $to} {incr i} {
        rect [lindex $metals [expr {$i - 1}]] $x1 $y1 $x2 $y2
    }
    for {set i $from} {$i < $to} {incr i} {
        set d [lindex $via_in [expr {$i - 1}]]
        rect [lindex $vias [expr {$i - 1}]] [expr {min($x1, $x2) + $d}] [expr {min($y1, $y2) + $d}] \
            [expr {max($x1, $x2) - $d}] [expr {max($y1, $y2) - $d}]
    }
}

# column vias: odd columns (drains) within the stripe on side up, even ones (sources) within the other.
# Stripes stop 0.17 um inside the finger ends, 0.245 um from the gate strips, since Metal2 lines
# that run in parallel for over 1 um need 0.24 um (M2.e).
proc columns {f cx cy {up 1}} {
    set half [dict get $f half]
    set pitch [dict get $f pitch]
    set nf [dict get $f nf]
    for {set k 0} {$k <= $nf} {incr k} {
        set x [expr {$cx + ($k - $nf / 2.0) * $pitch}]
        set s [expr {$k % 2 ? $up : -$up}]
        rect via1 [expr {$x - 0.1}] [expr {$cy + $s * 0.56}] [expr {$x + 0.1}] [expr {$cy + $s * ($half - 0.23)}]
    }
}

# guard ring sides joined along a row on metal1
proc ring_rails {f x1 x2 cy} {
    set half [dict get $f half]
    foreach side {-1 1} {
        rect metal1 $x1 [expr {$cy + $side * ($half + 0.51)}] $x2 [expr {$cy + $side * ($half + 0.67)}]
    }
}

# switch array: two rows, drains outward, sources toward the channel between them
set switch [frame sg13_hv_nmos $switch_w $switch_nf $switch_l]
set half [dict get $switch half]
set outer [dict get $switch outer]
set pitch_x [expr {ceil(([dict get $switch width] + $device_gap) * 10) / 10.0}]
set array_left [expr {-($switch_count - 1) / 2.0 * $pitch_x - $outer - 0.59}]
set array_right [expr {-$array_left}]
set strip_left [expr {$array_left + 0.44}]
set strip_right [expr {$array_right - 0.44}]
set bus_left [expr {$array_left - 0.5}]
set bus_right [expr {$array_right + 0.5}]
set rail_in [expr {$half + 0.075}]
set rail_out [expr {$rail_in + $gate_rail}]

# spine x positions at each end, the wide gate spine first
set spine_x0 [expr {$array_right + 1.5}]
proc spine_half {net} {
    global spine_width gate_spine
    return [expr {($net eq "gate" ? $gate_spine : $spine_width) / 2.0}]
}
proc spine_x {net side} {
    global spine_nets spine_x0 spine_pitch spine_width gate_spine
    set i [lsearch $spine_nets $net]
    if {$i == 0} {
        return [expr {$side * ($spine_x0 + $gate_spine / 2.0)}]
    }
    set x [expr {$spine_x0 + $gate_spine + $spine_pitch - $spine_width / 2.0 + ($i - 1) * $spine_pitch}]
    return [expr {$side * $x}]
}
set spines_out [expr {[spine_x [lindex $spine_nets end] 1] + $spine_width / 2.0}]
set gate_reach [expr {[spine_x gate 1] + [spine_half gate]}]

# channel rows: north row at the origin, then the tracks, then the south row
set track_nets [lrange $spine_nets 1 end]
set channel_top [expr {-$rail_out - 1.0}]
set channel_bottom [expr {$channel_top - ([llength $track_nets] - 1) * $track_pitch - $track_width}]
set row_y [list 0 [expr {$channel_bottom - 1.0 - $rail_out}]]

foreach cy $row_y up {1 -1} {
    for {set i 0} {$i < $switch_count} {incr i} {
        set cx [expr {($i - ($switch_count - 1) / 2.0) * $pitch_x}]
        place [dict get $switch cell] $cx $cy
        columns $switch $cx $cy $up
        foreach side {-1 1} {
            rect metal1 [expr {$cx + $side * ($outer + 0.59)}] [expr {$cy - $half + 0.07}] \
                [expr {$cx + $side * ($outer - 0.13)}] [expr {$cy + $half - 0.07}]
        }
    }
    ring_rails $switch $array_left $array_right $cy

    # drain and source stacks over the whole row, each up to TopMetal1
    foreach s [list $up [expr {-$up}]] {
        stack $strip_left [expr {$cy + $s * 0.5}] $strip_right [expr {$cy + $s * ($half - 0.17)}] 2 5
        rect via5 $strip_left [expr {$cy + $s * 1.2}] $strip_right [expr {$cy + $s * ($half - 0.2)}]
    }

    # gate rails on Metal2 and Metal3 along both edges, out to the gate spines
    foreach side {-1 1} {
        rect metal2 -$gate_reach [expr {$cy + $side * $rail_in}] $gate_reach [expr {$cy + $side * $rail_out}]
        rect metal3 -$gate_reach [expr {$cy + $side * ($half + 0.3)}] $gate_reach [expr {$cy + $side * $rail_out}]
        rect via2 [expr {-$gate_reach + 0.06}] [expr {$cy + $side * ($half + 0.45)}] \
            [expr {$gate_reach - 0.06}] [expr {$cy + $side * ($rail_out - 0.06)}]
    }

    # drain bus on TopMetal1 outside the row, kept 1.64 um from the vss bus
    set outside [expr {$cy + $up * ($rail_out + $drain_bus)}]
    set drain_edge($up) $outside
    rect metal6 $bus_left [expr {$cy + $up * 0.82}] $bus_right $outside
}
set south_y [lindex $row_y 1]
set array_top $drain_edge(1)
set array_bottom $drain_edge(-1)

# vss bus on TopMetal1 between the rows. TopMetal2 straps join the two drain buses over it, kept
# narrower than 30 um because wider TopMetal2 needs slits (Slt.c.TM2), and 5 um apart because
# they are wider than 5 um and run 56 um side by side (TM2.bR).
rect metal6 $bus_left [expr {$south_y + 0.82}] $bus_right -0.82
set strap_width [expr {($bus_right - $bus_left - ($drain_straps - 1) * $strap_gap) / $drain_straps}]
for {set i 0} {$i < $drain_straps} {incr i} {
    set x1 [expr {$bus_left + $i * ($strap_width + $strap_gap)}]
    set x2 [expr {$x1 + $strap_width}]
    rect metal7 $x1 $array_bottom $x2 $array_top
    foreach up {1 -1} cy $row_y {
        rect via6 [expr {$x1 + 0.5}] [expr {$cy + $up * 1.32}] [expr {$x2 - 0.5}] [expr {$drain_edge($up) - $up * 0.5}]
    }
}

# channel: one Metal4 track a net, joining the two ends; the vss track goes up to the vss bus
foreach net $track_nets {
    set i [lsearch $track_nets $net]
    set y [expr {$channel_top - $i * $track_pitch}]
    set track_y($net) [list [expr {$y - $track_width}] $y]
    set x [expr {[spine_x $net 1] + $spine_width / 2.0}]
    rect metal4 -$x [expr {$y - $track_width}] $x $y
    foreach side {-1 1} {
        set sx [spine_x $net $side]
        rect via3 [expr {$sx - $spine_width / 2.0 + 0.06}] [expr {$y - $track_width + 0.06}] \
            [expr {$sx + $spine_width / 2.0 - 0.06}] [expr {$y - 0.06}]
    }
}
lassign $track_y(vss) y1 y2
stack $array_left $y1 $array_right $y2 4 6

# last stage: rows stacked upward, centred on the array, the same at both ends
set stack_height [expr {-$row_gap}]
foreach {name w nf l west east drain gate source body} $last_stage {
    set key $name/$w/$nf/$l
    if {![info exists frames($key)]} {
        set frames($key) [frame $name $w $nf $l]
    }
    set stack_height [expr {$stack_height + [dict get $frames($key) height] + $row_gap}]
}

proc stripe {net side x_row y1 y2} {
    set sx [spine_x $net $side]
    set width [spine_half $net]
    rect metal2 $x_row $y1 [expr {$sx - $side * $width}] $y2
    rect via2 [expr {$sx - $width + 0.06}] [expr {min($y1, $y2) + 0.06}] \
        [expr {$sx + $width - 0.06}] [expr {max($y1, $y2) - 0.06}]
}

set row_bottom [expr {($array_top + $array_bottom - $stack_height) / 2.0}]
set spine_bottom [expr {min($row_bottom, $south_y - $rail_out)}]
foreach {name w nf l west east drain gate source body} $last_stage {
    set f $frames($name/$w/$nf/$l)
    set half [dict get $f half]
    set outer [dict get $f outer]
    set width [dict get $f width]
    set cy [expr {$row_bottom + [dict get $f height] / 2.0}]
    foreach side {-1 1} count [list $west $east] {
        if {$count == 0} continue
        set x_in [expr {$side * ($spines_out + $row_clear)}]
        set x_out [expr {$x_in + $side * ($count * ($width + $device_gap) - $device_gap)}]
        for {set j 0} {$j < $count} {incr j} {
            set cx [expr {$x_in + $side * ($width / 2.0 + $j * ($width + $device_gap))}]
            place [dict get $f cell] $cx $cy
            columns $f $cx $cy
        }
        set first [expr {$x_in + $side * ($width / 2.0 - $outer)}]
        set last [expr {$x_out - $side * ($width / 2.0 - $outer)}]
        ring_rails $f [expr {$first - $side * 0.59}] [expr {$last + $side * 0.59}] $cy
        if {$name eq "sg13_hv_pmos"} {
            rect nwell $x_in [expr {$cy - $half - 1.36}] $x_out [expr {$cy + $half + 1.36}]
        }

        # drain and source stripes, gate strips top and bottom, body tab from the ring
        stripe $drain $side [expr {$last + $side * 0.15}] [expr {$cy + 0.5}] [expr {$cy + $half - 0.17}]
        stripe $source $side [expr {$last + $side * 0.15}] [expr {$cy - $half + 0.17}] [expr {$cy - 0.5}]
        foreach edge {-1 1} {
            rect metal2 [expr {$last + $side * 0.15}] [expr {$cy + $edge * ($half + 0.075)}] \
                $first [expr {$cy + $edge * ($half + 0.365)}]
            stripe $gate $side $first [expr {$cy + $edge * ($half + 0.075)}] [expr {$cy + $edge * ($half + 0.6)}]
        }
        set bx [spine_x $body $side]
        rect metal1 [expr {$first - $side * 0.5}] [expr {$cy - 0.2}] $bx [expr {$cy + 0.2}]
        rect metal1 [expr {$bx - $spine_width / 2.0}] [expr {$cy - 0.2}] [expr {$bx + $spine_width / 2.0}] [expr {$cy + 0.2}]
        stack [expr {$bx - $spine_width / 2.0}] [expr {$cy - 0.2}] [expr {$bx + $spine_width / 2.0}] [expr {$cy + 0.2}] 1 3
    }
    set spine_top [expr {$row_bottom + [dict get $f height]}]
    set row_bottom [expr {$spine_top + $row_gap}]
}

# spines on Metal3
set spine_top [expr {max($spine_top, $rail_out)}]
foreach net $spine_nets {
    foreach side {-1 1} {
        set sx [spine_x $net $side]
        set width [spine_half $net]
        rect metal3 [expr {$sx - $width}] $spine_bottom [expr {$sx + $width}] $spine_top
    }
}

# ports
label_port drain metal7 0 [expr {$array_top - 1.0}] 1
label_port gate metal3 [spine_x gate -1] [expr {$spine_top - 0.3}] 2
label_port vss metal6 0 [expr {$south_y / 2.0}] 3
set index 4
foreach net {gp nd ts vlo vgd} {
    label_port $net metal3 [spine_x $net -1] [expr {$spine_top - 0.3}] $index
    incr index
}

select top cell
puts "pa_switch: pitch $pitch_x um, bbox [box values] um"
file mkdir $out_dir
gds write $out_dir/pa_switch.gds
quit -noprompt
