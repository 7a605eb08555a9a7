# pa_power_stage: neutralized class-B pair, drawn for Magic in batch

# Drawings. Each set overrides the defaults below; DRAWING (make layout
# DRAWING=name) picks one, and the first, "columns", is the one signed off.
# "direct" drives the gates straight from in_p and in_n, because the heads of a
# drawn gate resistor alone cost more than the series resistance the design can
# take. "tuned" is direct with a lower gate-to-gate resistor (about 270 Ohm),
# which gives back the damping the gate resistors took with them.
# "middle_fed" is tuned with each pad feeding its track through a metal3 lead
# that lands at the middle of the near half, and with the tracks 0.5 um wider
# except under the drain columns, so that the fingers' gate feed is even.
# "columns" is middle_fed with each right-half drain column joined to its band
# by one via4 field across the column's width, because a single 2 um tile
# left 2 cuts carrying 2.4 mA.
# The earlier sets keep their capacitors, series and gate resistors and wiring.
set earlier {neutralization_side 12.0 gate_track_width 3.0 series_res_segments 13 series_res_rows 1
    gate_res_width 26.5 gate_res_segments 1 gate_res_contact 0 track_gap 1.0 track_metal2_to_pads 1 track_metal3 0
    band_gap 0.4 vss_landing 0 vss_bridges 6 drain_via4_tile 2.0 drain_via4_step 3.0}
set drawings [list \
    columns {gate_res_width 0 landing_metal4 1 crossing_joined 1 bridge_res_width 2p85 bridge_res_length 1.2
        track_gap 2.0 gate_track_width 3.0 far_track_gap 3.0 gate_lead 1 column_via4_field 1} \
    middle_fed {gate_res_width 0 landing_metal4 1 crossing_joined 1 bridge_res_width 2p85 bridge_res_length 1.2
        track_gap 2.0 gate_track_width 3.0 far_track_gap 3.0 gate_lead 1} \
    tuned {gate_res_width 0 landing_metal4 1 crossing_joined 1 bridge_res_width 2p85 bridge_res_length 1.2} \
    direct {gate_res_width 0 landing_metal4 1 crossing_joined 1} \
    damped {} \
    landing $earlier \
    both_ends [concat $earlier {finger_width 10 gate_contact_ends 2}] \
    short_fingers [concat $earlier {finger_width 5 gate_contact_ends 1}]]

# Sizes shared with xschem/pa_power_stage.sch
set total_width 1200
set finger_width 10
set rows 2
set gate_contact_ends 1
set source_metals {metal2 metal3 metal4}
set drain_metals {metal2 metal3 metal4 metal5}
set neutralization_side 12.3
set series_res_length 0.6
set series_res_segments 15
set series_res_rows 2
set gate_res_width 2.95
set gate_res_length 1.65
set gate_res_segments 10
set bridge_res_width 1p41
set bridge_res_length 0.6
set drain_res_length 7.5

# Wiring
set gate_track_width 2.5
set track_gap 3.0
set track_metal2_to_pads 0
set track_metal3 1
set crossing_joined 0
set band_gap 1.0
set drain_column_pairs 4
set vss_bridges 0
set vss_bridge_width 4.0
set vss_landing 1
set landing_width 16.0
set landing_metal4 0
set port_pad 3.0
set gate_lead 0
set far_track_gap 0
set drain_via4_tile 2.0
set drain_via4_step 3.0
set column_via4_field 0

# Gate resistor heads: 0 keeps the generator's single row of contacts 2 um
# from the body, otherwise the rows of contacts drawn right against it
set gate_res_contact 4

set drawing [expr {[info exists env(DRAWING)] && $env(DRAWING) ne "" ? $env(DRAWING) : [lindex $drawings 0]}]
if {![dict exists $drawings $drawing]} {
    puts stderr "error: no drawing named $drawing"
    exit 1
}
foreach {name value} [dict get $drawings $drawing] {
    set $name $value
}
if {$rows != 2} {
    puts stderr "error: the common centroid is drawn in two rows only"
    exit 1
}
set half_fingers [expr {int(round($total_width / (2.0 * $finger_width)))}]
puts "drawing $drawing: $half_fingers fingers of $finger_width um a half, gate contacts at $gate_contact_ends end(s)"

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

proc half_height {cell} {
    load $cell
    select top cell
    set bbox [box values]
    return [expr {[lindex $bbox 3] / 200.0}]
}

# Kit devices
set top_contact [expr {$gate_contact_ends == 2 ? 1 : 0}]
set mos [magic::gencell_makecell sky130::sky130_fd_pr__nfet_g5v0d10v5 \
    w $finger_width l 0.5 nf $half_fingers guard 1 topc $top_contact botc 1 viagl 100 viagr 100]
set cap [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 \
    w $neutralization_side l $neutralization_side]
set series_res [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_5p73 \
    l $series_res_length nx $series_res_segments m $series_res_rows]

# The generator puts the generic resistor's one row of contacts 1.985 um from
# its body, which costs more than the body itself on a wide, short device, and
# its model sees none of it. Rows of contacts right against the body instead.
set contact_pitch 0.34
set gate_head_gap 0.1
set gate_contact_size [expr {$gate_res_contact * $contact_pitch - 0.17}]
if {$gate_res_width > 0} {
    if {$gate_res_contact > 0} {
        set gate_res [magic::gencell_makecell sky130::sky130_fd_pr__res_generic_po \
            w $gate_res_width l $gate_res_length nx $gate_res_segments guard 0 vias 0 \
            end_contact_size $gate_contact_size \
            res_to_endcont [expr {$gate_head_gap + $gate_contact_size / 2.0}]]
    } else {
        set gate_res [magic::gencell_makecell sky130::sky130_fd_pr__res_generic_po \
            w $gate_res_width l $gate_res_length nx $gate_res_segments guard 0]
    }
}
set bridge_res [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_$bridge_res_width \
    l $bridge_res_length]
set drain_res [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_1p41 \
    l $drain_res_length]
set mos_half [half_height $mos]
load pa_power_stage

# Device half: 0.79 um finger pitch. The generator shifts the diffusion up by
# 0.155 um when only the lower end is contacted.
set pitch 0.79
set half_span [expr {$half_fingers * $pitch / 2.0}]
set ring_side [expr {$half_span + 0.67}]
set half_width [expr {$half_span + 0.995}]
set device_x [expr {$half_width + 0.5}]
set row_end [expr {$device_x + $half_width}]
set shift [expr {$gate_contact_ends == 2 ? 0.0 : 0.155}]
set diff_lo [expr {-$finger_width / 2.0 + $shift}]
set diff_hi [expr {$finger_width / 2.0 + $shift}]
set pad_lo [expr {$diff_lo - 0.39}]
set pad_hi [expr {$diff_lo - 0.16}]
set split [expr {$shift}]

# Gate tracks lie against the pads of each row, track_gap apart
set track_in [expr {$track_gap / 2.0}]
set row_y [expr {$track_in + $gate_track_width - $pad_hi}]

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

# A via1 whose metal1 runs on 0.06 um past both ends, for via.5a
proc row_via1 {side x1 y1 x2 y2} {
    row_rect metal1 $side $x1 [expr {$y1 - 0.06}] $x2 [expr {$y2 + 0.06}]
    row_rect via1 $side $x1 $y1 $x2 $y2
}

# Bands along each row: sources on the gate side, drains on the far side
set source_lo [expr {$diff_lo + 0.1}]
set source_hi [expr {$split - 0.2}]
set drain_lo [expr {$source_hi + $band_gap}]
set drain_hi [expr {$diff_hi - ($gate_contact_ends == 2 ? 0.1 : 0.0)}]

set metal_stack {metal1 metal2 metal3 metal4 metal5}
set via_above {metal1 via1 metal2 via2 metal3 via3 metal4 via4}

# Contacts between consecutive metals of a band, inset from its edges. They
# are drawn as separate tiles, because Magic's resistance extraction joins
# one large contact area to its metals at a single point.
proc via_tiles {via x1 y1 x2 y2 {tile 1.6} {step 2.4}} {
    set count [expr {max(1, int(floor(($x2 - $x1 - $tile) / $step)) + 1)}]
    set start [expr {($x1 + $x2) / 2.0 - (($count - 1) * $step + $tile) / 2.0}]
    for {set k 0} {$k < $count} {incr k} {
        set x [expr {$start + $k * $step}]
        rect $via $x $y1 [expr {min($x + $tile, $x2)}] $y2
    }
}

proc band_vias {metals side x1 y1 x2 y2} {
    global via_above row_y
    foreach lower [lrange $metals 0 end-1] upper [lrange $metals 1 end] {
        set via [dict get $via_above $lower]
        set inset [expr {$via eq "via4" ? 0.35 : 0.2}]
        via_tiles $via [expr {$x1 + $inset}] [expr {$side * ($row_y + $y1 + $inset)}] \
            [expr {$x2 - $inset}] [expr {$side * ($row_y + $y2 - $inset)}]
    }
}

# Strip vias, guard ring ties and the bands of every half. Only the drain
# columns and plates rise to metal5, so the bands stop below it.
set drain_below [lsearch -all -inline -not $drain_metals metal5]
foreach {side center} [list 1 [expr {-$device_x}] 1 $device_x -1 [expr {-$device_x}] -1 $device_x] {
    for {set k 0} {$k <= $half_fingers} {incr k} {
        set x [expr {$center + ($k - $half_fingers / 2.0) * $pitch}]
        if {$k % 2 == 0} {
            row_via1 $side [expr {$x - 0.13}] [expr {$source_lo + 0.1}] [expr {$x + 0.13}] [expr {$source_hi - 0.1}]
        } else {
            row_via1 $side [expr {$x - 0.13}] [expr {$drain_lo + 0.1}] [expr {$x + 0.13}] [expr {$drain_hi - 0.1}]
        }
    }
    foreach x [list [expr {$center - $ring_side}] [expr {$center + $ring_side}]] {
        row_via1 $side [expr {$x - 0.13}] [expr {$source_lo + 0.1}] [expr {$x + 0.13}] [expr {$source_hi - 0.1}]
    }

    set left [expr {$center - $half_span + 0.2}]
    set right [expr {$center + $half_span - 0.2}]
    foreach layer $drain_below {
        row_rect $layer $side $left $drain_lo $right $drain_hi
    }
    band_vias $drain_below $side $left $drain_lo $right $drain_hi
}
foreach side {1 -1} {
    foreach layer $source_metals {
        row_rect $layer $side [expr {-$row_end}] $source_lo $row_end $source_hi
    }
    band_vias $source_metals $side [expr {-$row_end}] $source_lo $row_end $source_hi
}

# Drain metal5: the left halves rise straight to their own bus, the right
# halves cross the cell in alternating columns, out_p up and out_n down
set bus_inner [expr {$row_y + $diff_hi + 1.7}]
set series_half [expr {($series_res_segments - 1) * 6.21 / 2.0 + 2.845}]
set series_x [expr {$row_end - 0.85 - $series_half}]
set head_inner [expr {$series_res_length / 2.0 - 0.025}]
set head_outer [expr {$series_res_length / 2.0 + 2.02}]
set series_rise [expr {($series_res_rows - 1) * ($series_res_length / 2.0 + 2.34)}]
set series_y [expr {$row_y + $mos_half + 0.5 + $series_res_length / 2.0 + 2.91 + $series_rise}]
set bus_outer [expr {$series_y + $series_rise + $head_outer + 1.0}]
set bus_left [expr {-$row_end - 40.0}]

foreach side {1 -1} {
    set left [expr {-$device_x - $half_span + 0.2}]
    set right [expr {-$device_x + $half_span - 0.2}]
    row_rect metal5 $side $left $drain_lo $right [expr {$bus_outer - $row_y}]
    via_tiles via4 [expr {$left + 0.35}] [expr {$side * ($row_y + $drain_lo + 0.35)}] \
        [expr {$right - 0.35}] [expr {$side * ($row_y + $drain_hi - 0.35)}] $drain_via4_tile $drain_via4_step
    rect metal5 $bus_left [expr {$side * $bus_inner}] $row_end [expr {$side * $bus_outer}]
}
set column_left [expr {$device_x - $half_span + 0.2}]
set column_slot [expr {($half_span - 0.2) * 2.0 / (2 * $drain_column_pairs)}]
for {set slot 0} {$slot < 2 * $drain_column_pairs} {incr slot} {
    set x1 [expr {$column_left + $slot * $column_slot}]
    set x2 [expr {$x1 + $column_slot - 1.6}]
    # out_p columns start on the lower right half, out_n on the upper one
    set side [expr {$slot % 2 == 0 ? -1 : 1}]
    rect metal5 $x1 [expr {$side * ($row_y + $drain_hi)}] $x2 [expr {-$side * $bus_outer}]
    set column_tile [expr {$column_via4_field ? $x2 - $x1 - 0.7 : $drain_via4_tile}]
    via_tiles via4 [expr {$x1 + 0.35}] [expr {$side * ($row_y + $drain_lo + 0.35)}] \
        [expr {$x2 - 0.35}] [expr {$side * ($row_y + $drain_hi - 0.35)}] $column_tile $drain_via4_step
}

# Gate tracks against the pads, metal1 under metal2. Each side keeps its
# track next to its own upper or lower half and the two cross once at the
# centre, the n track over the p track in metal3. The guard rings' metal1 reaches 6.08 um
# below a row centre, so the track's metal1 runs past them only below that.
set track_out [expr {$track_in + $gate_track_width}]
set track_ring [expr {$row_y - $mos_half + 0.055}]
set track_metal2 [expr {$track_metal2_to_pads ? $row_y + $pad_lo : $track_ring}]
set bridge_x [expr {-$row_end - 2.5}]
set track_left [expr {$bridge_x - 1.0}]
set cap_half [expr {$neutralization_side / 2.0}]
set cap_x [expr {$row_end + 1.5 + $cap_half + 0.93}]
set track_right [expr {$cap_x + 2.0}]

proc track {side x1 x2 {crossing 0}} {
    global track_in track_ring track_metal2 row_y pad_hi device_x ring_side track_metal3 cap_x crossing_joined
    global far_track_gap gate_lead
    set sign [expr {$side}]
    # Under the right halves' drain columns the tracks can keep a wider gap,
    # which holds the gate to drain coupling
    set far [expr {$x2 > 1.0}]
    set inner [expr {$far ? max($track_in, $far_track_gap / 2.0) : $track_in}]
    rect metal1 $x1 [expr {$sign * $inner}] $x2 [expr {$sign * $track_ring}]
    rect metal2 $x1 [expr {$sign * $inner}] $x2 [expr {$sign * $track_metal2}]
    via_tiles via1 [expr {$x1 + 0.2}] [expr {$sign * ($inner + 0.1)}] [expr {$x2 - 0.2}] [expr {$sign * ($track_ring - 0.1)}]
    if {$track_metal3} {
        # metal3 stays 1 um clear of the crossing's metal3 and of the capacitor's landing
        set left [expr {$far ? 3.5 : $x1}]
        set right [expr {$far ? $cap_x - 9.5 : -3.5}]
        # The crossing track's metal3 runs on into the crossing's own, so that
        # the far half's gate current does not pass two via2 patches in series
        if {$crossing && $crossing_joined} {
            set left [expr {$far ? 2.5 : $x1}]
            set right [expr {$far ? $right : -1.0}]
        }
        rect metal3 $left [expr {$sign * $inner}] $right [expr {$sign * $track_ring}]

        # A lead: along the near half's outer part the metal3 is widened to
        # the centre line and has no via2, so that it carries the whole gate
        # current to the middle of that half and the fingers there are fed
        # from both sides
        set tapped $left
        if {$gate_lead && !$far} {
            set tapped [expr {-$device_x - 1.5}]
            rect metal3 $left [expr {$sign * 0.15}] $tapped [expr {$sign * $inner}]
        }
        via_tiles via2 [expr {$tapped + 0.2}] [expr {$sign * ($inner + 0.1)}] [expr {$right - 0.2}] [expr {$sign * ($track_ring - 0.1)}]
    }
    foreach center [list [expr {-$device_x}] $device_x] {
        set inner_left [expr {max($x1, $center - $ring_side + 0.4)}]
        set inner_right [expr {min($x2, $center + $ring_side - 0.4)}]
        if {$inner_right > $inner_left} {
            rect metal1 $inner_left [expr {$sign * $track_ring}] $inner_right [expr {$sign * ($row_y + $pad_hi)}]
        }
    }
}
track 1 $track_left 0.5
track -1 -0.5 $track_right
track -1 $track_left -1.0 1
track 1 1.0 $track_right 1
rect metal1 -0.5 [expr {-$track_ring}] 0.5 $track_ring
rect metal2 -0.5 [expr {-$track_metal2}] 0.5 $track_metal2
rect via2 -2.4 [expr {-$track_ring + 0.1}] -1.1 [expr {-$track_in - 0.1}]
rect metal3 -2.5 [expr {-$track_ring}] -1.0 $track_ring
rect metal3 -2.5 $track_in 2.5 $track_ring
set far_in [expr {max($track_in, $far_track_gap / 2.0)}]
rect via2 1.1 [expr {$far_in + 0.1}] 2.4 [expr {$track_ring - 0.1}]

# vss landing: metal5 over the left halves' source bands, joined across the
# tracks next to the centre only, where the port is, so that the current of
# both sides reaches the port across a wide sheet and most of the tracks stay
# clear of it
if {$vss_landing} {
    set landing_top [expr {$row_y + $drain_lo - 1.6}]
    set landing_right -3.0
    set landing_join [expr {$landing_right - $landing_width}]
    rect metal5 $landing_join [expr {-$landing_top}] $landing_right $landing_top
    foreach side {1 -1} {
        rect metal5 [expr {-$row_end}] [expr {$side * ($row_y + $source_lo)}] $landing_right [expr {$side * $landing_top}]
    }
    foreach side {1 -1} {
        via_tiles via4 [expr {-$row_end + 0.35}] [expr {$side * ($row_y + $source_lo + 0.35)}] \
            [expr {$landing_right - 0.35}] [expr {$side * ($landing_top - 0.35)}] 3.0 3.4
    }

    # The right halves' current reaches the landing along the source bands and
    # climbs at its first few via4 tiles. A metal4 plate under the join, across
    # the tracks, gives it a whole field of via4 there instead of one tile a row.
    if {$landing_metal4} {
        set join_top [expr {$row_y + $source_lo + 0.5}]
        rect metal4 $landing_join [expr {-$join_top}] $landing_right $join_top
        foreach side {1 -1} {
            via_tiles via4 [expr {$landing_join + 0.35}] [expr {$side * 0.2}] \
                [expr {$landing_right - 0.35}] [expr {$side * ($row_y + $source_lo - 0.05)}] 3.0 3.4
        }
    }
}

# vss bridges between the rows' source bands, clear of the crossing
set bridge_span [expr {2.0 * $row_end / max($vss_bridges, 1)}]
for {set k 0} {$k < $vss_bridges} {incr k} {
    set x [expr {-$row_end + ($k + 0.5) * $bridge_span}]
    if {abs($x) < $vss_bridge_width / 2.0 + 3.0} {
        continue
    }
    rect metal4 [expr {$x - $vss_bridge_width / 2.0}] [expr {-$row_y - $source_hi}] \
        [expr {$x + $vss_bridge_width / 2.0}] [expr {$row_y + $source_hi}]
}

# Series resistors under the buses. With one row the outer heads sit on the
# drain bus and the inner ones feed the capacitor's top plate. With two, the
# middle heads feed the plate and both outer ones sit on the bus.
place $series_res r1 $series_x $series_y
place $series_res r2 $series_x [expr {-$series_y}] v
set head_left [expr {$series_x - $series_half}]
set head_right [expr {$series_x + $series_half}]
if {$series_res_rows == 1} {
    set series_heads [list $series_y 1 drain $series_y -1 cap]
    set cap_head_lo [expr {$series_y - $head_outer}]
    set cap_head_hi [expr {$series_y - $head_inner}]
} else {
    set lower [expr {$series_y - $series_rise}]
    set upper [expr {$series_y + $series_rise}]
    set series_heads [list $lower -1 drain $lower 1 cap $upper -1 cap $upper 1 drain]
    set cap_head_lo [expr {$lower + $head_inner}]
    set cap_head_hi [expr {$upper - $head_inner}]
}
foreach side {1 -1} {
    foreach {center sign kind} $series_heads {
        set near [expr {$center + $sign * ($head_inner + 0.025)}]
        set far [expr {$center + $sign * ($head_outer - 0.025)}]
        foreach layer {metal1 metal2 metal3 metal4} {
            rect $layer $head_left [expr {$side * $near}] $head_right [expr {$side * $far}]
        }
        set near [expr {$center + $sign * ($head_inner + 0.2)}]
        set far [expr {$center + $sign * ($head_outer - 0.2)}]
        foreach layer {via1 via2 via3} {
            rect $layer [expr {$head_left + 0.2}] [expr {$side * $near}] [expr {$head_right - 0.2}] [expr {$side * $far}]
        }
        if {$kind eq "drain"} {
            set middle [expr {$center + $sign * ($head_inner + $head_outer) / 2.0}]
            rect via4 [expr {$head_left + 0.5}] [expr {$side * ($middle - 0.85)}] [expr {$head_right - 0.5}] [expr {$side * ($middle + 0.85)}]
        }
    }
    foreach layer {metal1 metal2 metal3 metal4} {
        rect $layer $head_left [expr {$side * ($cap_head_lo + 0.025)}] $head_right [expr {$side * ($cap_head_hi - 0.025)}]
    }
}

# Neutralization. C1 sits above the centre line and C2 below, mirrored.
# Short rows would bring the two capacitors together, so they move apart
set cap_y [expr {$row_y < $cap_half + 2.5 ? $cap_half + 4.0 : $row_y}]
place $cap c1 $cap_x $cap_y
place $cap c2 $cap_x [expr {-$cap_y}] v
set plate_edge [expr {$cap_y - $cap_half - 0.2}]
set plate_top [expr {$cap_y + $cap_half - 0.4}]
foreach side {1 -1} {
    set near [expr {$cap_head_lo + 0.025}]
    set far [expr {$cap_head_hi - 0.025}]
    rect metal4 [expr {$head_right - 1.0}] [expr {$side * $near}] [expr {$cap_x + 4.0}] [expr {$side * $far}]
    rect metal4 [expr {$cap_x - 6.0}] [expr {$side * $plate_top}] [expr {$cap_x + 4.0}] [expr {$side * $far}]
}

# Each bottom plate lands on the track next to it, the other side's gate:
# C1 on the n track above the centre line, C2 on the p track below it
set c1_track_lo $far_in
set c1_track_hi $track_ring
set c2_track_lo [expr {-$track_ring}]
set c2_track_hi [expr {-$far_in}]
foreach {side low high} [list 1 $c1_track_lo $c1_track_hi -1 $c2_track_lo $c2_track_hi] {
    set plate [expr {$side * $plate_edge}]
    rect metal3 [expr {$cap_x - 6.0}] [expr {min($plate, $low)}] [expr {$cap_x - 2.0}] [expr {max($plate, $high)}]
    rect via2 [expr {$cap_x - 5.8}] [expr {$low + 0.1}] [expr {$cap_x - 2.2}] [expr {$high - 0.1}]
}

# Gate-to-gate resistor across the tracks at their left end, series gate
# resistors beyond it with their inner heads joined to the tracks
place $bridge_res rg $bridge_x 0
foreach side {1 -1} {
    rect metal1 [expr {$bridge_x - 0.5}] [expr {$side * 1.0}] [expr {$bridge_x + 0.5}] [expr {$side * ($track_in + 0.5)}]
}
set gate_res_half [expr {($gate_res_segments * ($gate_res_width + 0.21) - 0.21) / 2.0}]
set gate_x [expr {$track_left - 1.5 - $gate_res_half}]
set gate_y [expr {$track_in + 2.925}]
if {$gate_res_width > 0 && $gate_res_contact > 0} {
    # Each head's contacts get li1, mcon and metal1 over their whole length,
    # drawn here because the generator covers only part of a tall contact. The gate-side head continues the track in metal1 and metal2
    # along its full width, so there is no neck between the two.
    set head_poly [expr {$gate_head_gap + $gate_contact_size + 0.08}]
    set gate_y [expr {$track_in + 0.02 + $head_poly + $gate_res_length / 2.0}]
    place $gate_res rp $gate_x $gate_y
    place $gate_res rn $gate_x [expr {-$gate_y}]
    set res_left [expr {$gate_x - $gate_res_half}]
    set res_right [expr {$gate_x + $gate_res_half}]
    foreach side {1 -1} {
        foreach sign {1 -1} {
            set contact_lo [expr {$gate_y + $sign * ($gate_res_length / 2.0 + $gate_head_gap)}]
            set contact_hi [expr {$contact_lo + $sign * $gate_contact_size}]
            set low [expr {min($contact_lo, $contact_hi)}]
            set high [expr {max($contact_lo, $contact_hi)}]
            rect locali $res_left [expr {$side * $low}] $res_right [expr {$side * $high}]
            for {set k 0} {$k < $gate_res_segments} {incr k} {
                set x [expr {$res_left + $k * ($gate_res_width + 0.21)}]
                rect viali [expr {$x + 0.08}] [expr {$side * $low}] \
                    [expr {$x + $gate_res_width - 0.08}] [expr {$side * $high}]
            }
            rect metal1 $res_left [expr {$side * ($low - 0.03)}] $res_right [expr {$side * ($high + 0.03)}]
        }
        set strap_hi [expr {$gate_y - $gate_res_length / 2.0 - $gate_head_gap + 0.03}]
        rect metal1 $res_left [expr {$side * $track_in}] [expr {$track_left + 0.5}] [expr {$side * $strap_hi}]
        rect metal2 $res_left [expr {$side * $track_in}] [expr {$track_left + 0.5}] [expr {$side * $strap_hi}]
        via_tiles via1 [expr {$res_left + 0.2}] [expr {$side * ($track_in + 0.1)}] \
            [expr {$track_left + 0.3}] [expr {$side * ($strap_hi - 0.1)}]
    }
    set input_y [expr {$gate_y + $gate_res_length / 2.0 + $gate_head_gap + $gate_contact_size / 2.0}]
    set drain_res_x [expr {$res_left - 4.0}]
} elseif {$gate_res_width > 0} {
    place $gate_res rp $gate_x $gate_y
    place $gate_res rn $gate_x [expr {-$gate_y}]
    foreach side {1 -1} {
        rect metal1 [expr {$gate_x + $gate_res_half - 2.0}] [expr {$side * $track_in}] \
            [expr {$track_left + 0.5}] [expr {$side * ($gate_y - 0.88)}]
    }
    set input_y [expr {$gate_y + 1.9}]
    set drain_res_x [expr {$gate_x - $gate_res_half - 4.0}]
} else {
    # Input pads at the tracks' left ends, where the interstage secondary lands
    set pad_right [expr {$gate_lead ? $track_left - 1.0 : $track_left + 0.5}]
    set pad_left [expr {$pad_right - 0.5 - $port_pad}]
    foreach side {1 -1} {
        set low [expr {$side * $track_in}]
        set high [expr {$side * ($track_in + $port_pad)}]
        foreach layer {metal1 metal2 metal3} {
            rect $layer $pad_left $low $pad_right $high
        }
        foreach via {via1 via2} {
            via_tiles $via [expr {$pad_left + 0.2}] [expr {$low + $side * 0.2}] \
                [expr {$pad_right - 0.2}] [expr {$high - $side * 0.2}]
        }
    }

    # With a lead, the pad's metal3 alone runs on into the track. The pad
    # stands 1 um clear of the track, because the 2.85 um gate-to-gate
    # resistor's head metal1 reaches past the track's end and would join them.
    if {$gate_lead} {
        foreach side {1 -1} {
            rect metal3 $pad_right [expr {$side * $track_in}] [expr {$track_left + 0.5}] [expr {$side * $track_ring}]
        }
    }
    set input_y [expr {$track_in + $port_pad / 2.0}]
    set drain_res_x [expr {$pad_left - 8.0}]
}

# Drain resistor at the far left, its heads carried up to the buses in metal2
place $drain_res rd $drain_res_x 0
set drain_head [expr {$drain_res_length / 2.0 + 0.08}]
foreach side {1 -1} {
    rect via1 [expr {$drain_res_x - 0.45}] [expr {$side * ($drain_head + 0.3)}] \
        [expr {$drain_res_x + 0.45}] [expr {$side * ($drain_head + 1.8)}]
    rect metal2 [expr {$drain_res_x - 0.6}] [expr {$side * ($drain_head + 0.2)}] \
        [expr {$drain_res_x + 0.6}] [expr {$side * ($bus_inner + 2.5)}]
    rect metal2 [expr {$drain_res_x - 1.5}] [expr {$side * ($bus_inner + 0.2)}] \
        [expr {$drain_res_x + 1.5}] [expr {$side * ($bus_inner + 3.2)}]
    foreach layer {metal3 metal4} {
        rect $layer [expr {$drain_res_x - 1.5}] [expr {$side * ($bus_inner + 0.2)}] \
            [expr {$drain_res_x + 1.5}] [expr {$side * ($bus_inner + 3.2)}]
    }
    foreach via {via2 via3 via4} {
        rect $via [expr {$drain_res_x - 1.3}] [expr {$side * ($bus_inner + 0.4)}] \
            [expr {$drain_res_x + 1.3}] [expr {$side * ($bus_inner + 3.0)}]
    }
}

# Substrate ring
set ring_left [expr {$drain_res_x - 5.0}]
set ring_right [expr {$cap_x + $cap_half + 3.0}]
set ring_y [expr {$bus_outer + 2.0}]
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

# Ports on the metal that carries each current, and the inner nets for probes
if {$gate_res_width > 0} {
    port_label in_p metal1 [expr {$gate_x - 2.0}] [expr {$input_y - 0.3}] [expr {$gate_x + 2.0}] [expr {$input_y + 0.3}] 1
    port_label in_n metal1 [expr {$gate_x - 2.0}] [expr {-$input_y - 0.3}] [expr {$gate_x + 2.0}] [expr {-$input_y + 0.3}] 2
} else {
    set pad_middle [expr {$pad_left + $port_pad / 2.0}]
    port_label in_p metal3 [expr {$pad_middle - 1.0}] [expr {$input_y - 1.0}] [expr {$pad_middle + 1.0}] [expr {$input_y + 1.0}] 1
    port_label in_n metal3 [expr {$pad_middle - 1.0}] [expr {-$input_y - 1.0}] [expr {$pad_middle + 1.0}] [expr {-$input_y + 1.0}] 2
}
port_label out_p metal5 -6.0 [expr {$bus_inner + 1.0}] 6.0 [expr {$bus_outer - 1.0}] 3
port_label out_n metal5 -6.0 [expr {-$bus_outer + 1.0}] 6.0 [expr {-$bus_inner - 1.0}] 4
if {$vss_landing} {
    set landing_x [expr {$landing_right - $landing_width / 2.0}]
    port_label vss metal5 [expr {$landing_x - $landing_width / 2.0 + 1.0}] -3.0 [expr {$landing_x + $landing_width / 2.0 - 1.0}] 3.0 5
} else {
    port_label vss metal4 -2.0 [expr {$row_y + $source_lo + 0.5}] 2.0 [expr {$row_y + $source_hi - 0.5}] 5
}
if {$gate_res_width > 0} {
    box values [um -30.0] [um $track_in] [um -20.0] [um [expr {$track_in + 1.0}]]
    label gate_p c metal2
    box values [um 20.0] [um $track_in] [um 30.0] [um [expr {$track_in + 1.0}]]
    label gate_n c metal2
}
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
