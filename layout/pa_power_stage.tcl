# pa_power_stage: neutralized class-B pair, drawn for Magic in batch

# Sizes shared with xschem/pa_power_stage.sch
set neutralization_side 12.0
set series_res_length 0.6
set series_res_segments 13
set gate_res_length 0.6
set gate_res_segments 9
set bridge_res_length 0.6

set finger_width 10
set half_fingers 60

set out_dir [file normalize [file join [file dirname [info script]] .. build layout]]
file mkdir $out_dir

drc off
snap internal
# A new cell in memory; load alone would read an old .mag from the folder
cellname create pa_power_stage
load pa_power_stage
cellname delete (UNNAMED)
box values 0 0 0 0

# Coordinates in um, on the 5 nm grid
proc um {value} {
    return [expr {round($value * 200.0)}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

# A via1 whose metal1 runs on 0.06 um past both ends, for via.5a
proc via1_rect {x1 y1 x2 y2} {
    rect metal1 $x1 [expr {min($y1, $y2) - 0.06}] $x2 [expr {max($y1, $y2) + 0.06}]
    rect via1 $x1 $y1 $x2 $y2
}

proc row_via1 {side x1 y1 x2 y2} {
    global row_y
    via1_rect $x1 [expr {$side * ($row_y + $y1)}] $x2 [expr {$side * ($row_y + $y2)}]
}

proc place {cell name x y {orient 0}} {
    box values 0 0 0 0
    getcell $cell $orient child 0 0 parent [um $x] [um $y]
    identify $name
}

proc port_label {name layer x1 y1 x2 y2 index} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port $name make $index
}

# Kit devices
set mos [magic::gencell_makecell sky130::sky130_fd_pr__nfet_g5v0d10v5 \
    w $finger_width l 0.5 nf $half_fingers guard 1 topc 0 botc 1 viagl 100 viagr 100]
set cap [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 \
    w $neutralization_side l $neutralization_side]
set series_res [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_5p73 \
    l $series_res_length nx $series_res_segments]
set gate_res [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_5p73 \
    l $gate_res_length nx $gate_res_segments]
set bridge_res [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_1p41 \
    l $bridge_res_length]
load pa_power_stage

# Device half: 0.79 um finger pitch, guard ring M1 at 24.37 um and pwell at
# 6.135 um from the centre
set pitch 0.79
set half_span [expr {$half_fingers * $pitch / 2.0}]
set ring_side [expr {$half_span + 0.67}]
set half_width [expr {$half_span + 0.995}]
set device_x [expr {$half_width + 0.5}]
set channel 4.5
set row_y [expr {$channel + 6.135}]

# Common centroid, A B over B A; the lower row is the upper one mirrored
place $mos m1a [expr {-$device_x}] $row_y
place $mos m2a $device_x $row_y
place $mos m2b [expr {-$device_x}] [expr {-$row_y}] v
place $mos m1b $device_x [expr {-$row_y}] v

# Paint in the coordinates of a row, y measured from the row centre away
# from the channel
proc row_rect {layer side x1 y1 x2 y2} {
    global row_y
    rect $layer $x1 [expr {$side * ($row_y + $y1)}] $x2 [expr {$side * ($row_y + $y2)}]
}

# Row bands. Sources are tapped next to the gate contacts and drains at the
# far end of the fingers, so the drain metal stays 8 um from the gate bar.
set source_lo -4.6
set source_hi -2.4
set drain_lo 3.1
set drain_hi 4.95
set gate_bar_lo -5.6
set gate_bar_hi -5.005
set comb_step 4.74

set vss_inner 51.0
set vss_outer 54.5
set track_lo 2.3
set track_hi 3.5
set strap_width 5.0
set strap_offset 1.0

# Drain bus in metal5 beyond the row, clear of the other side's drain strap
set bus_inner [expr {$row_y + 6.7}]
set bus_outer 24.0
set bus_left [expr {-$device_x - $half_span}]
set bus_right 50.0

set cap_half [expr {$neutralization_side / 2.0}]
set cap_x [expr {$vss_outer + 1.0 + $cap_half + 0.93}]
set ring_y 26.0
set ring_right [expr {$cap_x + $cap_half + 3.0}]

foreach {side center} [list 1 [expr {-$device_x}] 1 $device_x -1 [expr {-$device_x}] -1 $device_x] {
    set left [expr {$center - $half_span + $pitch - 0.3}]
    set right [expr {$center + $half_span - $pitch + 0.3}]

    # Source and drain fingers
    for {set k 0} {$k <= $half_fingers} {incr k} {
        set x [expr {$center + ($k - $half_fingers / 2.0) * $pitch}]
        if {$k % 2 == 0} {
            row_via1 $side [expr {$x - 0.13}] [expr {$source_lo + 0.1}] [expr {$x + 0.13}] [expr {$source_hi - 0.1}]
            if {$k > 0 && $k < $half_fingers} {
                row_rect via2 $side [expr {$x - 0.3}] [expr {$drain_lo + 0.25}] [expr {$x + 0.3}] [expr {$drain_hi - 0.25}]
            }
        } else {
            row_via1 $side [expr {$x - 0.13}] [expr {$drain_lo + 0.1}] [expr {$x + 0.13}] [expr {$drain_hi - 0.1}]
        }
    }

    # Drain strap, metal2 to metal4
    foreach layer {metal2 metal3 metal4} {
        row_rect $layer $side $left $drain_lo $right $drain_hi
    }
    row_rect via3 $side [expr {$left + 0.3}] [expr {$drain_lo + 0.25}] [expr {$right - 0.3}] [expr {$drain_hi - 0.25}]

    # Guard ring to the vss stripe
    foreach x [list [expr {$center - $ring_side}] [expr {$center + $ring_side}]] {
        row_via1 $side [expr {$x - 0.13}] [expr {$source_lo + 0.1}] [expr {$x + 0.13}] [expr {$source_hi - 0.1}]
    }

    # Gate pads joined by a narrow bar, and a sparse comb down to the track
    set gate_edge [expr {$half_span - $pitch / 2.0 + 0.23}]
    row_rect metal1 $side [expr {$center - $gate_edge}] $gate_bar_lo [expr {$center + $gate_edge}] $gate_bar_hi
    for {set x [expr {$center - $gate_edge}]} {$x < $center + $gate_edge - 0.5} {set x [expr {$x + $comb_step}]} {
        rect metal1 $x [expr {$side * $track_lo}] [expr {min($x + 1.0, $center + $gate_edge)}] \
            [expr {$side * ($row_y + $gate_bar_hi)}]
    }
}
foreach side {1 -1} {
    row_rect metal2 $side [expr {-$vss_outer}] $source_lo $vss_outer $source_hi
}

# Gate tracks. Each side keeps its track next to its own upper or lower half
# and the two cross once at the centre, gate_n over gate_p in metal2.
set track_right [expr {$cap_x + 2.0}]
set bridge_x [expr {-$vss_outer - 2.5}]
set res_pitch 6.21
set res_half [expr {($gate_res_segments - 1) * $res_pitch / 2.0 + 2.845}]
set res_x [expr {$bridge_x - 1.535 - 1.0 - $res_half - 0.85}]
set track_left $res_x
rect metal1 $track_left $track_lo 0.5 $track_hi
rect metal1 -0.5 [expr {-$track_hi}] 0.5 $track_hi
rect metal1 -0.5 [expr {-$track_hi}] $track_right [expr {-$track_lo}]
rect metal1 $track_left [expr {-$track_hi}] -1.2 [expr {-$track_lo}]
rect metal1 1.2 $track_lo $track_right $track_hi
rect via1 -2.1 [expr {-$track_hi + 0.1}] -1.3 [expr {-$track_lo - 0.1}]
rect metal2 -2.2 [expr {-$track_hi}] -1.2 $track_hi
rect metal2 -2.2 $track_lo 2.2 $track_hi
rect via1 1.3 [expr {$track_lo + 0.1}] 2.1 [expr {$track_hi - 0.1}]

# Drain buses in metal5. Each left half sits under its own bus; the two
# right halves reach theirs by straps of equal length, side by side, each
# crossing both gate tracks.
foreach side {1 -1} {
    row_rect metal5 $side $bus_left $drain_lo [expr {-$device_x + $half_span}] [expr {$bus_outer - $row_y}]
    rect metal5 $bus_left [expr {$side * $bus_inner}] $bus_right [expr {$side * $bus_outer}]
    set left [expr {-$device_x - $half_span + $pitch + 0.2}]
    set right [expr {-$device_x + $half_span - $pitch - 0.2}]
    row_rect via4 $side $left [expr {$drain_lo + 0.05}] $right [expr {$drain_hi - 0.05}]
}
set strap_p [expr {$device_x - $strap_offset - $strap_width}]
set strap_n [expr {$device_x + $strap_offset}]
foreach {side x} [list -1 $strap_p 1 $strap_n] {
    row_rect via4 $side [expr {$x + 0.5}] [expr {$drain_lo + 0.05}] [expr {$x + $strap_width - 0.5}] [expr {$drain_hi - 0.05}]
    rect metal5 $x [expr {$side * ($row_y + $drain_hi)}] [expr {$x + $strap_width}] [expr {-$side * $bus_outer}]
}

# Series resistors under the buses. The outer heads sit on the drain bus,
# the inner heads feed the capacitor's top plate.
set series_half [expr {($series_res_segments - 1) * $res_pitch / 2.0 + 2.845}]
set series_x [expr {$vss_inner - 0.5 - 0.85 - $series_half}]
set series_y [expr {$row_y + 6.135 + 0.5 + $series_res_length / 2.0 + 2.91}]
set head_inner [expr {$series_res_length / 2.0 - 0.025}]
set head_outer [expr {$series_res_length / 2.0 + 2.02}]
place $series_res r1 $series_x $series_y
place $series_res r2 $series_x [expr {-$series_y}] v
set head_left [expr {$series_x - $series_half}]
set head_right [expr {$series_x + $series_half}]
foreach side {1 -1} {
    foreach {sign} {1 -1} {
        set near [expr {$series_y + $sign * ($head_inner + 0.025)}]
        set far [expr {$series_y + $sign * ($head_outer - 0.025)}]
        rect metal1 $head_left [expr {$side * $near}] $head_right [expr {$side * $far}]
        foreach layer {metal2 metal3 metal4} {
            rect $layer $head_left [expr {$side * $near}] $head_right [expr {$side * $far}]
        }
        set near [expr {$series_y + $sign * ($head_inner + 0.2)}]
        set far [expr {$series_y + $sign * ($head_outer - 0.2)}]
        foreach layer {via1 via2 via3} {
            rect $layer [expr {$head_left + 0.2}] [expr {$side * $near}] [expr {$head_right - 0.2}] [expr {$side * $far}]
        }
    }
    set middle [expr {$series_y + ($head_inner + $head_outer) / 2.0}]
    rect via4 [expr {$head_left + 0.5}] [expr {$side * ($middle - 0.85)}] [expr {$head_right - 0.5}] [expr {$side * ($middle + 0.85)}]
}

# Neutralization. C1 sits above the centre line and C2 below, mirrored.
place $cap c1 $cap_x $row_y
place $cap c2 $cap_x [expr {-$row_y}] v
set plate_edge [expr {$row_y - $neutralization_side / 2.0 - 0.2}]
set plate_top [expr {$row_y + $neutralization_side / 2.0 - 0.4}]
foreach side {1 -1} {
    set near [expr {$series_y - $head_outer + 0.025}]
    set far [expr {$series_y - $head_inner - 0.025}]
    rect metal4 [expr {$head_right - 1.0}] [expr {$side * $near}] [expr {$cap_x + 4.0}] [expr {$side * $far}]
    rect metal4 [expr {$cap_x - 6.0}] [expr {$side * $plate_top}] [expr {$cap_x + 4.0}] [expr {$side * $far}]
}

# Each bottom plate lands on the track next to it, the other side's gate:
# C1 on gate_n above the centre line, C2 on gate_p below it
set c1_track_lo $track_lo
set c1_track_hi $track_hi
set c2_track_lo [expr {-$track_hi}]
set c2_track_hi [expr {-$track_lo}]
foreach {side low high} [list 1 $c1_track_lo $c1_track_hi -1 $c2_track_lo $c2_track_hi] {
    set plate [expr {$side * $plate_edge}]
    rect metal3 [expr {$cap_x - 6.0}] [expr {min($plate, $low)}] [expr {$cap_x - 2.0}] [expr {max($plate, $high)}]
    rect via2 [expr {$cap_x - 5.8}] [expr {$low + 0.1}] [expr {$cap_x - 2.2}] [expr {$high - 0.1}]
    rect metal2 [expr {$cap_x - 6.0}] $low [expr {$cap_x + 2.0}] $high
    rect via1 [expr {$cap_x - 1.5}] [expr {$low + 0.1}] [expr {$cap_x + 1.5}] [expr {$high - 0.1}]
}

# Series gate resistors at the left end of the tracks, gate_p above and
# gate_n below, their inner heads on the tracks; the gate-to-gate resistor
# bridges the tracks beside them
set res_y [expr {$track_lo + $gate_res_length / 2.0 + 2.02}]
place $gate_res rp $res_x $res_y
place $gate_res rn $res_x [expr {-$res_y}] v
place $bridge_res rg $bridge_x 0
set gate_head_inner [expr {$gate_res_length / 2.0 - 0.025}]
set gate_head_outer [expr {$gate_res_length / 2.0 + 2.02}]
foreach side {1 -1} {
    foreach sign {1 -1} {
        rect metal1 [expr {$res_x - $res_half}] [expr {$side * ($res_y + $sign * $gate_head_inner)}] \
            [expr {$res_x + $res_half}] [expr {$side * ($res_y + $sign * $gate_head_outer)}]
    }
}

# Substrate ring and vss columns
set ring_left [expr {$res_x - $res_half - 0.85 - 2.0}]
foreach y [list [expr {-$ring_y}] $ring_y] {
    rect psubdiff $ring_left [expr {$y - 0.5}] $ring_right [expr {$y + 0.5}]
    rect locali [expr {$ring_left + 0.1}] [expr {$y - 0.4}] [expr {$ring_right - 0.1}] [expr {$y + 0.4}]
    rect psubdiffcont [expr {$ring_left + 0.25}] [expr {$y - 0.25}] [expr {$ring_right - 0.25}] [expr {$y + 0.25}]
    rect metal1 $ring_left [expr {$y - 0.6}] $ring_right [expr {$y + 0.6}]
    rect viali [expr {$ring_left + 0.25}] [expr {$y - 0.25}] [expr {$ring_right - 0.25}] [expr {$y + 0.25}]
}
foreach x [list $ring_left [expr {$ring_right - 1.0}]] {
    rect psubdiff $x [expr {-$ring_y - 0.5}] [expr {$x + 1.0}] [expr {$ring_y + 0.5}]
    rect locali [expr {$x + 0.1}] [expr {-$ring_y - 0.4}] [expr {$x + 0.9}] [expr {$ring_y + 0.4}]
    rect psubdiffcont [expr {$x + 0.25}] [expr {-$ring_y + 0.25}] [expr {$x + 0.75}] [expr {$ring_y - 0.25}]
    rect metal1 [expr {$x - 0.1}] [expr {-$ring_y - 0.6}] [expr {$x + 1.1}] [expr {$ring_y + 0.6}]
    rect viali [expr {$x + 0.25}] [expr {-$ring_y + 0.25}] [expr {$x + 0.75}] [expr {$ring_y - 0.25}]
}
foreach x [list [expr {-$vss_outer}] $vss_inner] {
    rect metal2 $x [expr {-$ring_y - 0.6}] [expr {$x + 3.5}] [expr {$ring_y + 0.6}]
    foreach y [list [expr {-$ring_y}] $ring_y] {
        rect via1 [expr {$x + 0.2}] [expr {$y - 0.45}] [expr {$x + 3.3}] [expr {$y + 0.45}]
    }
}

# Ports, and the inner nets for probes
port_label in_p metal1 [expr {$res_x - 2.0}] [expr {$res_y + 0.5}] [expr {$res_x + 2.0}] [expr {$res_y + 2.0}] 1
port_label in_n metal1 [expr {$res_x - 2.0}] [expr {-$res_y - 2.0}] [expr {$res_x + 2.0}] [expr {-$res_y - 0.5}] 2
port_label out_p metal5 -30.0 [expr {$bus_inner + 1.0}] -20.0 [expr {$bus_outer - 1.0}] 3
port_label out_n metal5 -30.0 [expr {-$bus_outer + 1.0}] -20.0 [expr {-$bus_inner - 1.0}] 4
port_label vss metal1 -20.0 [expr {$ring_y - 0.5}] 20.0 [expr {$ring_y + 0.5}] 5
box values [um -30.0] [um $track_lo] [um -20.0] [um $track_hi]
label gate_p c metal1
box values [um 20.0] [um $track_lo] [um 30.0] [um $track_hi]
label gate_n c metal1
box values [um [expr {$cap_x - 5.0}]] [um [expr {$plate_top}]] [um [expr {$cap_x + 3.0}]] [um [expr {$plate_top + 1.0}]]
label cap_top_p c metal4
box values [um [expr {$cap_x - 5.0}]] [um [expr {-$plate_top - 1.0}]] [um [expr {$cap_x + 3.0}]] [um [expr {-$plate_top}]]
label cap_top_n c metal4

# Write the GDS; the .mag files stay in build/ too
select top cell
cd $out_dir
writeall force
gds write pa_power_stage.gds
quit -noprompt
