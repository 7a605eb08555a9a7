# pa_power_stage: neutralized class-B pair, drawn for Magic in batch

# Sizes shared with xschem/pa_power_stage.sch
set neutralization_side 12
set gate_res_length 0.6
set gate_res_segments 7
set bridge_res_length 2.75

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
    box values [um $x1] [um $y1] [um $x2] [um $y2]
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

set vss_inner 51.0
set vss_outer 54.5
set ring_y 28.5
set ring_left -105.0
set cap_x [expr {$vss_outer + 2.43 + $neutralization_side / 2.0}]
set cap_half [expr {$neutralization_side / 2.0}]
set ring_right [expr {$cap_x + $cap_half + 3.0}]
set bus_inner 18.0
set bus_outer 26.0
set strap_width 8.0
set strap_offset 1.0

# Sources to the vss stripe, drains to their own stripe in metal2 and metal3
foreach {side center} [list 1 [expr {-$device_x}] 1 $device_x -1 [expr {-$device_x}] -1 $device_x] {
    for {set k 0} {$k <= $half_fingers} {incr k} {
        set x [expr {$center + ($k - $half_fingers / 2.0) * $pitch}]
        if {$k % 2 == 0} {
            row_via1 $side [expr {$x - 0.13}] -4.5 [expr {$x + 0.13}] -0.7
            if {$k > 0 && $k < $half_fingers} {
                row_rect via2 $side [expr {$x - 0.3}] 0.2 [expr {$x + 0.3}] 2.3
            }
        } else {
            row_via1 $side [expr {$x - 0.13}] 0.0 [expr {$x + 0.13}] 4.85
        }
    }
    set left [expr {$center - $half_span + $pitch - 0.3}]
    set right [expr {$center + $half_span - $pitch + 0.3}]
    row_rect metal2 $side $left -0.1 $right 4.95
    row_rect metal3 $side $left -0.1 $right 4.95

    # guard ring to the vss stripe
    foreach x [list [expr {$center - $ring_side}] [expr {$center + $ring_side}]] {
        row_via1 $side [expr {$x - 0.13}] -4.5 [expr {$x + 0.13}] -0.7
    }

    # Gate pads to the channel by a bar and a comb. Metal1 wider than 3 um
    # would need 0.28 um from the source and drain fingers (m1.3b).
    set gate_edge [expr {$half_span - $pitch / 2.0 + 0.23}]
    row_rect metal1 $side [expr {$center - $gate_edge}] -5.9 [expr {$center + $gate_edge}] -5.005
    for {set x [expr {$center - $gate_edge}]} {$x < $center + $gate_edge - 0.5} {set x [expr {$x + 2.0}]} {
        rect metal1 $x [expr {$side * 2.0}] [expr {min($x + 1.0, $center + $gate_edge)}] \
            [expr {$side * ($row_y - 5.9)}]
    }
}
foreach side {1 -1} {
    row_rect metal2 $side [expr {-$vss_outer}] -4.6 $vss_outer -0.6
}

# Gate tracks. Each side keeps its track next to its own upper or lower half
# and the two cross once at the centre, gate_n over gate_p in metal2.
set track_lo 2.0
set track_hi 3.5
set track_left -102.5
set track_right [expr {$cap_x + 2.0}]
rect metal1 $track_left $track_lo 0.5 $track_hi
rect metal1 -0.5 [expr {-$track_hi}] 0.5 $track_hi
rect metal1 -0.5 [expr {-$track_hi}] $track_right [expr {-$track_lo}]
rect metal1 $track_left [expr {-$track_hi}] -1.2 [expr {-$track_lo}]
rect metal1 1.2 $track_lo $track_right $track_hi
rect via1 -2.1 [expr {-$track_hi + 0.1}] -1.3 [expr {-$track_lo - 0.1}]
rect metal2 -2.2 [expr {-$track_hi}] -1.2 $track_hi
rect metal2 -2.2 $track_lo 2.2 $track_hi
rect via1 1.3 [expr {$track_lo + 0.1}] 2.1 [expr {$track_hi - 0.1}]

# Drains. The upper left half and the lower left half reach their buses
# directly; the two right halves reach theirs by straps of equal length, side
# by side, each crossing both gate tracks.
# The buses stop short of the strip of metal4 that the kit's MIM puts on its
# bottom plate.
set bus_right [expr {$cap_x + $cap_half - 1.0}]
rect metal4 [expr {-$device_x - $half_width}] $bus_inner $bus_right $bus_outer
rect metal4 [expr {-$device_x - $half_width}] [expr {-$bus_outer}] $bus_right [expr {-$bus_inner}]
set left [expr {-$device_x - $half_span + $pitch - 0.3}]
set right [expr {-$device_x + $half_span - $pitch + 0.3}]
foreach side {1 -1} {
    rect metal3 $left [expr {$side * ($row_y + 4.0)}] $right [expr {$side * ($bus_outer - 0.5)}]
    rect via3 [expr {$left + 0.3}] [expr {$side * ($bus_inner + 0.5)}] \
        [expr {$right - 0.3}] [expr {$side * ($bus_outer - 1.0)}]
}
set strap_p [expr {$device_x - $strap_offset - $strap_width}]
set strap_n [expr {$device_x + $strap_offset}]
foreach {side x} [list -1 $strap_p 1 $strap_n] {
    row_rect via3 $side [expr {$x + 0.3}] 2.8 [expr {$x + $strap_width - 0.3}] 4.65
    rect metal4 $x [expr {$side * ($row_y + 4.95)}] [expr {$x + $strap_width}] [expr {-$side * $bus_inner}]
}

# Neutralization. C1 sits above the centre line and C2 below, mirrored.
place $cap c1 $cap_x $row_y
place $cap c2 $cap_x [expr {-$row_y}] v
set plate_edge [expr {$row_y - $neutralization_side / 2.0 - 0.2}]
set plate_top [expr {$row_y + $neutralization_side / 2.0 - 0.4}]
foreach side {1 -1} {
    rect metal4 [expr {$cap_x - 6.0}] [expr {$side * $plate_top}] [expr {$cap_x + 4.0}] [expr {$side * $bus_outer}]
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

# Series gate resistors beside the gate tracks, gate_p above, gate_n below,
# and the gate-to-gate resistor across the channel at the end of the tracks
set bridge_x -56.5
set res_pitch 6.21
set res_half [expr {($gate_res_segments - 1) * $res_pitch / 2.0 + 2.845}]
set res_x [expr {$bridge_x - 2.0 - $res_half}]
set res_y 8.0
place $gate_res rp $res_x $res_y
place $gate_res rn $res_x [expr {-$res_y}] v
place $bridge_res rg $bridge_x 0
foreach side {1 -1} {
    rect metal1 [expr {$res_x - $res_half}] [expr {$side * $track_lo}] \
        [expr {$res_x + $res_half}] [expr {$side * ($res_y - 0.275)}]
    rect metal1 [expr {$res_x - $res_half}] [expr {$side * ($res_y + 0.275)}] \
        [expr {$res_x + $res_half}] [expr {$side * ($res_y + 2.32)}]
}

# Substrate ring and vss columns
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

# Ports, and the gate nets for probes
port_label in_p metal1 [expr {$res_x - 2.0}] [expr {$res_y + 0.5}] [expr {$res_x + 2.0}] [expr {$res_y + 2.0}] 1
port_label in_n metal1 [expr {$res_x - 2.0}] [expr {-$res_y - 2.0}] [expr {$res_x + 2.0}] [expr {-$res_y - 0.5}] 2
port_label out_p metal4 20.0 [expr {$bus_inner + 1.0}] 30.0 [expr {$bus_outer - 1.0}] 3
port_label out_n metal4 20.0 [expr {-$bus_outer + 1.0}] 30.0 [expr {-$bus_inner - 1.0}] 4
port_label vss metal1 -20.0 [expr {$ring_y - 0.5}] 20.0 [expr {$ring_y + 0.5}] 5
box values [um -30.0] [um $track_lo] [um -20.0] [um $track_hi]
label gate_p c metal1
box values [um 20.0] [um $track_lo] [um 30.0] [um $track_hi]
label gate_n c metal1

# Write the GDS; the .mag files stay in build/ too
select top cell
cd $out_dir
writeall force
gds write pa_power_stage.gds
quit -noprompt
