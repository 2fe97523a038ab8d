# sizes from cells/pa_bank.spice (um)
set unit_cap  6.1
set switch_w  120
set switch_nf 12
set switch_l  0.45
set fixed_cap 9.5

# straps (um)
set drain_strap 3.0
set drain_bus   8.0
set vss_trunk   3.0
set bit_width   0.4
set bit_pitch   0.8
set trunk_width 0.5
set trunk_pitch 1.0

set out_dir build/layout

# bit col row on a 5 x 5 grid with the fixed part in its middle 3 x 3: bits 1 to 3 are
# symmetric about the centre, and the dummy faces bit 0 so that the ring stays whole
set placement {
    3 -1  2   3  1  2   3 -1 -2   3  1 -2
    3 -2  1   3  2  1   3 -2 -1   3  2 -1
    2 -2  2   2  2  2   2 -2 -2   2  2 -2
    1  0  2   1  0 -2
    0  2  0
}
set dummies {-2 0}

drc off
cellname create pa_bank
load pa_bank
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

# a rect in a unit's own frame; side -1 mirrors it about the unit's centre line
proc urect {layer cx cy side x1 y1 x2 y2} {
    rect $layer [expr {$cx + $side * $x1}] [expr {$cy + $y1}] [expr {$cx + $side * $x2}] [expr {$cy + $y2}]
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

# device cells
set switch [device sg13_hv_nmos w [expr {double($switch_w) / $switch_nf}] l $switch_l nf $switch_nf \
    guard 1 conn_gates 1 topc 1 botc 1 viasrc 0 viadrn 0 viagate 100 doports 0]
set unit [device cap_cmim w $unit_cap l $unit_cap doports 0]
set fixed [device cap_cmim w $fixed_cap l $fixed_cap wmax 75 lmax 75 doports 0]

# switch frame from the generated cell's outline. The offsets are those of the kit's HV NMOS
# generator: first contact column 0.97 um inside the outline, finger ends 1.12 um, gate strap
# 0.73 to 0.93 um, contact pitch L + 2 x 0.19 um.
box values 0 0 0 0
set probe [getcell $switch child 0 0 parent 0 0]
lassign [box values] left bottom right top
select cell $probe
delete
set finger_pitch [expr {$switch_l + 0.38}]
set contact0 [expr {$left + 0.97}]
set finger_bottom [expr {$bottom + 1.12}]
set finger_top [expr {$top - 1.12}]
set middle [expr {($finger_bottom + $finger_top) / 2.0}]
set gate_low [expr {$top - 0.93}]
set gate_high [expr {$top - 0.73}]
set plate_lo [expr {$middle + 0.5}]
set plate_hi [expr {$middle + 1.5}]
set vss_lo [expr {$middle - 1.5}]
set vss_hi [expr {$middle - 0.5}]
set contact_last [expr {$contact0 + $switch_nf * $finger_pitch}]

# cap frame: MIM half side, Metal5 plate half side (MIM.c), and the tab that takes the via to
# the bottom plate, kept 0.85 um off the MIM (Magic's MIM.i)
set cap_half [expr {$unit_cap / 2.0}]
set plate_half [expr {$cap_half + 0.6}]
set tab_in [expr {$cap_half + 0.85}]
set tab_out [expr {$tab_in + 0.7}]
set fixed_half [expr {$fixed_cap / 2.0}]
set fixed_plate [expr {$fixed_half + 0.6}]

# pitch: units clear each other and the fixed part with its vss taps
set unit_width [expr {max(-$left, $plate_half) + $tab_out}]
set pitch_x [expr {max($unit_width + 1.0, ($fixed_plate + 1.6 + 1.0 + max(-$left, $plate_half)) / 2.0)}]
set pitch_x [expr {ceil($pitch_x * 10) / 10.0}]
set channel [expr {$top + 0.5}]
set pitch_y [expr {$channel + 4 * $bit_pitch + 0.5 - $bottom}]
set pitch_y [expr {max($pitch_y, ($fixed_plate + 1.0 + $plate_half) / 2.0)}]
set pitch_y [expr {ceil($pitch_y * 10) / 10.0}]

proc slot {bit} {
    global channel bit_pitch
    return [expr {$channel + $bit * $bit_pitch}]
}

# switch straps: Metal2 across the fingers, odd contacts to the plate, even ones to vss
proc switch_straps {cx cy} {
    global switch_nf contact0 finger_pitch plate_lo plate_hi vss_lo vss_hi contact_last
    global finger_bottom finger_top left
    for {set i 0} {$i <= $switch_nf} {incr i} {
        set x [expr {$contact0 + $i * $finger_pitch}]
        if {$i % 2} {
            urect via1 $cx $cy 1 [expr {$x - 0.1}] $plate_lo [expr {$x + 0.1}] $plate_hi
        } else {
            urect via1 $cx $cy 1 [expr {$x - 0.1}] $vss_lo [expr {$x + 0.1}] $vss_hi
        }
    }
    urect metal2 $cx $cy 1 [expr {$contact0 - 0.15}] $plate_lo [expr {$contact_last + 0.15}] $plate_hi
    urect metal2 $cx $cy 1 [expr {$contact0 - 0.15}] $vss_lo [expr {$contact_last + 0.15}] $vss_hi
    urect via2 $cx $cy 1 [expr {$contact0 - 0.1}] [expr {$plate_lo + 0.05}] [expr {$contact_last + 0.1}] [expr {$plate_hi - 0.05}]
    urect via2 $cx $cy 1 [expr {$contact0 - 0.1}] [expr {$vss_lo + 0.05}] [expr {$contact_last + 0.1}] [expr {$vss_hi - 0.05}]

    # guard ring tied to the outer vss contacts
    urect metal1 $cx $cy 1 [expr {$left + 0.38}] $finger_bottom [expr {$contact0 + 0.13}] $finger_top
    if {$switch_nf % 2 == 0} {
        urect metal1 $cx $cy 1 [expr {-$left - 0.38}] $finger_bottom [expr {$contact_last - 0.13}] $finger_top
    }
}

# unit placement
foreach {bit col row} $placement {
    set cx [expr {$col * $pitch_x}]
    set cy [expr {$row * $pitch_y}]
    place $switch $cx $cy
    place $unit $cx $cy
    switch_straps $cx $cy
}

# plate pad on Metal3 and gate riser to the bit's track
foreach {bit col row} $placement {
    set cx [expr {$col * $pitch_x}]
    set cy [expr {$row * $pitch_y}]
    set side [expr {$col < 0 ? -1 : 1}]
    urect metal3 $cx $cy $side [expr {$contact0 - 0.15}] $plate_lo $tab_out $plate_hi
    set track [slot $bit]
    urect metal2 $cx $cy 1 -0.3 $gate_low 0.3 [expr {$track + $bit_width}]
    urect via2 $cx $cy 1 -0.15 [expr {$track + 0.05}] 0.15 [expr {$track + $bit_width - 0.05}]
}

# bottom-plate links: plate tab on Metal5 down to the Metal3 pad
foreach {bit col row} $placement {
    set cx [expr {$col * $pitch_x}]
    set cy [expr {$row * $pitch_y}]
    set side [expr {$col < 0 ? -1 : 1}]
    urect metal5 $cx $cy $side [expr {$plate_half - 0.1}] $plate_lo $tab_out $plate_hi
    urect metal4 $cx $cy $side [expr {$tab_in - 0.1}] $plate_lo $tab_out $plate_hi
    urect via4 $cx $cy $side $tab_in [expr {$plate_lo + 0.1}] [expr {$tab_out - 0.1}] [expr {$plate_hi - 0.1}]
    urect via3 $cx $cy $side $tab_in [expr {$plate_lo + 0.1}] [expr {$tab_out - 0.1}] [expr {$plate_hi - 0.1}]
}

# dummy: cap shorted on the drain (bottom plate up to TopMetal1), switch shorted on vss
foreach {col row} $dummies {
    set cx [expr {$col * $pitch_x}]
    set cy [expr {$row * $pitch_y}]
    set side [expr {$col < 0 ? -1 : 1}]
    place $switch $cx $cy
    place $unit $cx $cy
    switch_straps $cx $cy
    urect metal3 $cx $cy 1 [expr {$contact0 - 0.15}] $vss_lo [expr {$contact_last + 0.15}] $gate_high
    urect via2 $cx $cy 1 -0.3 $gate_low 0.3 $gate_high
    set via_in [expr {$cap_half - 0.2 + 1.2}]
    urect metal5 $cx $cy $side [expr {$plate_half - 0.1}] [expr {$middle - 1.2}] [expr {$via_in + 0.75}] [expr {$middle + 1.2}]
    urect via5 $cx $cy $side $via_in [expr {$middle - 0.85}] [expr {$via_in + 0.7}] [expr {$middle + 0.85}]
    urect metal6 $cx $cy $side 0 [expr {$middle - 1.2}] [expr {$via_in + 1.05}] [expr {$middle + 1.2}]
}

# fixed part and its vss taps on both sides, down to the rails of the middle rows
place $fixed 0 0
set rail_bottom [expr {-$pitch_y + $vss_lo}]
set rail_top [expr {$pitch_y + $vss_hi}]
foreach side {-1 1} {
    set tap_in [expr {$fixed_half + 0.85}]
    set tap_out [expr {$tap_in + 0.6}]
    set tap_y [expr {$fixed_plate - 1.0}]
    urect metal5 0 0 $side [expr {$fixed_plate - 0.1}] -$tap_y [expr {$tap_out + 0.1}] $tap_y
    urect via4 0 0 $side $tap_in [expr {-$tap_y + 0.1}] $tap_out [expr {$tap_y - 0.1}]
    urect metal4 0 0 $side [expr {$tap_in - 0.1}] [expr {min($rail_bottom, -$tap_y)}] [expr {$tap_out + 0.1}] [expr {max($rail_top, $tap_y)}]
    foreach row {-1 0 1} {
        set cy [expr {$row * $pitch_y}]
        urect via3 0 $cy $side $tap_in [expr {$vss_lo + 0.1}] $tap_out [expr {$vss_hi - 0.1}]
    }
}

# vss rails on Metal3, one a row, to the vss trunk on the right
set rail_left [expr {-2 * $pitch_x - $contact_last - 0.15}]
set trunk_x [expr {2 * $pitch_x + $tab_out + 1.0}]
foreach row {-2 -1 0 1 2} {
    set cy [expr {$row * $pitch_y}]
    rect metal3 $rail_left [expr {$cy + $vss_lo}] [expr {$trunk_x + $vss_trunk}] [expr {$cy + $vss_hi}]
    rect via3 [expr {$trunk_x + 0.2}] [expr {$cy + $vss_lo + 0.1}] [expr {$trunk_x + $vss_trunk - 0.2}] [expr {$cy + $vss_hi - 0.1}]
}
set port_y [expr {-2 * $pitch_y + $bottom - 2.0}]
rect metal4 $trunk_x $port_y [expr {$trunk_x + $vss_trunk}] [expr {2 * $pitch_y + $vss_hi + 0.5}]

# bit lines: Metal4 trunks on the left, one Metal3 track a bit in each row's channel
foreach {bit col row} $placement {
    set key $bit,$row
    if {![info exists reach($key)] || $col > $reach($key)} {
        set reach($key) $col
    }
}
for {set bit 0} {$bit < 4} {incr bit} {
    set tx [expr {-2 * $pitch_x - $tab_out - 1.0 - $trunk_width - $bit * $trunk_pitch}]
    set highest $port_y
    foreach row {-2 -1 0 1 2} {
        if {![info exists reach($bit,$row)]} {
            continue
        }
        set y [expr {$row * $pitch_y + [slot $bit]}]
        rect metal3 $tx $y [expr {$reach($bit,$row) * $pitch_x + 0.3}] [expr {$y + $bit_width}]
        rect via3 [expr {$tx + 0.1}] [expr {$y + 0.05}] [expr {$tx + $trunk_width - 0.1}] [expr {$y + $bit_width - 0.05}]
        set highest [expr {$y + $bit_width}]
    }
    rect metal4 $tx $port_y [expr {$tx + $trunk_width}] $highest
    set bit_x($bit) [expr {$tx + $trunk_width / 2.0}]
}

# drain mesh on TopMetal1 and the drain bus above the top row
set half_strap [expr {$drain_strap / 2.0}]
set bus_y [expr {2 * $pitch_y + max($top + 1.0, $plate_half + 1.7)}]
foreach row {-2 0 2} {
    set cy [expr {$row * $pitch_y}]
    rect metal6 [expr {-2 * $pitch_x}] [expr {$cy - $half_strap}] [expr {2 * $pitch_x}] [expr {$cy + $half_strap}]
}
foreach col {-2 0 2} {
    set cx [expr {$col * $pitch_x}]
    rect metal6 [expr {$cx - $half_strap}] [expr {-2 * $pitch_y}] [expr {$cx + $half_strap}] $bus_y
}
rect metal6 [expr {-2 * $pitch_x - $plate_half}] $bus_y [expr {2 * $pitch_x + $plate_half}] [expr {$bus_y + $drain_bus}]

# ports
label_port drain metal6 0 [expr {$bus_y + $drain_bus / 2.0}] 1
for {set bit 0} {$bit < 4} {incr bit} {
    label_port b$bit metal4 $bit_x($bit) [expr {$port_y + 0.3}] [expr {$bit + 2}]
}
label_port vss metal4 [expr {$trunk_x + $vss_trunk / 2.0}] [expr {$port_y + 0.3}] 6

select top cell
puts "pa_bank: pitch $pitch_x x $pitch_y um, bbox [box values] um"
file mkdir $out_dir
gds write $out_dir/pa_bank.gds
quit -noprompt
