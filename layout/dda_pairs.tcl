# DDA input pairs

# All lengths are in um. A row is one generated pfet_01v8_lvt of 18 fingers (w = 5, l = 8): a dummy at
# each end, then 8 fingers of one side and 8 of the other, so each side of a pair is 12 groups of 8.
set fingers 18
set finger_pitch 8.29
set row_pitch 6.8
set rows 12

# Rows with side A on the left; the others have side B on the left.
# Both sides then have their centroid in the middle of the pair, in x and in y.
set a_left {1 0 0 1 0 1 1 0 1 0 0 1}

# Trunks on metal3, outermost first. The right side takes each pair of nets in the other order,
# so that both sides of a pair see the same lengths and crossings.
set trunk_x {85 83 81 79 77}
set trunk_half 0.6
set left_trunks {tail gate_a gate_b drain_a drain_b}
set right_trunks {tail gate_b gate_a drain_b drain_a}

set ring_x 87
set well_x 88.2
set pair_height 89.4
set pair_gap 3

proc rect {layer x1 y1 x2 y2} {
    box values [format %.3fum [expr {min($x1, $x2)}]] [format %.3fum [expr {min($y1, $y2)}]] \
        [format %.3fum [expr {max($x1, $x2)}]] [format %.3fum [expr {max($y1, $y2)}]]
    paint $layer
}

proc via {layer x y size} {
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# Strip k lies between fingers k - 1 and k of a row.
proc strip_x {k} {
    global fingers finger_pitch
    return [expr {($k - $fingers / 2.0) * $finger_pitch}]
}

proc trunk_center {side name} {
    global trunk_x left_trunks right_trunks
    if {$side eq "left"} {
        return [expr {-[lindex $trunk_x [lsearch $left_trunks $name]]}]
    }
    return [lindex $trunk_x [lsearch $right_trunks $name]]
}

# A horizontal metal2 lane from x_from to the named trunk, joined to it by via2.
proc lane_to_trunk {side name x_from y1 y2} {
    global trunk_half
    set xc [trunk_center $side $name]
    if {$side eq "left"} {
        rect metal2 [expr {$xc - $trunk_half}] $y1 $x_from $y2
    } else {
        rect metal2 $x_from $y1 [expr {$xc + $trunk_half}] $y2
    }
    via via2 $xc [expr {($y1 + $y2) / 2.0}] 0.28
}

# Generate the row device once
# w = 5 and l = 8 are the schematic's fingers (w=120 nf=24 l=8), sized for 0.25 mV of offset a pair.
load dda_pairs
box values 0 0 0 0
magic::gencell sky130::sky130_fd_pr__pfet_01v8_lvt row_template \
    w 5 l 8 nf $fingers m 1 guard 0 topc 1 botc 0 full_metal 1
set device [lindex [cellname list children dda_pairs] 0]
select cell row_template
delete
puts "row device is $device"

proc draw_pair {base nets} {
    global rows row_pitch a_left fingers finger_pitch device trunk_x trunk_half left_trunks ring_x well_x pair_height
    array set net $nets
    set top [expr {$base + $pair_height}]
    set last $fingers
    set middle [expr {$fingers / 2}]

    # Place the rows
    for {set i 0} {$i < $rows} {incr i} {
        set y0 [expr {$base + 7.0 + $i * $row_pitch}]
        box values 0um [format %.3fum $y0] 0um [format %.3fum $y0]
        getcell $device child 0 0

        # Tie each dummy's gate to its outer strip
        rect metal1 [expr {[strip_x 0] - 0.115}] [expr {$y0 + 2.2}] [expr {[strip_x 0] + 0.4}] [expr {$y0 + 2.755}]
        rect metal1 [expr {[strip_x $last] - 0.4}] [expr {$y0 + 2.2}] [expr {[strip_x $last] + 0.115}] [expr {$y0 + 2.755}]

        # Join the gates of each half on metal1 and metal2
        foreach {first past} [list 1 $middle $middle [expr {$last - 1}]] {
            rect metal1 [expr {[strip_x $first] + 0.165}] [expr {$y0 + 2.525}] \
                [expr {[strip_x $past] - 0.165}] [expr {$y0 + 2.985}]
            for {set k $first} {$k < $past} {incr k} {
                via via1 [expr {[strip_x $k] + $finger_pitch / 2.0}] [expr {$y0 + 2.755}] 0.26
            }
        }

        # Drop vias from the strips to the tail and drain lanes
        for {set k 0} {$k <= $last} {incr k} {
            set x [strip_x $k]
            if {$k % 2 == 1 || $k == 0 || $k == $last} {
                set ys {1.0 1.6}
            } else {
                set ys {-1.9 -1.3}
            }
            foreach dy $ys {
                rect metal1 [expr {$x - 0.13}] [expr {$y0 + $dy - 0.16}] [expr {$x + 0.13}] [expr {$y0 + $dy + 0.16}]
                via via1 $x [expr {$y0 + $dy}] 0.26
            }
        }

        if {[lindex $a_left $i]} {
            set left_side a
            set right_side b
        } else {
            set left_side b
            set right_side a
        }

        # Run the lanes out to the trunks
        lane_to_trunk left tail 0 [expr {$y0 + 0.55}] [expr {$y0 + 2.05}]
        lane_to_trunk right tail 0 [expr {$y0 + 0.55}] [expr {$y0 + 2.05}]
        lane_to_trunk left gate_$left_side [expr {[strip_x $middle] - 0.3}] [expr {$y0 + 2.525}] [expr {$y0 + 2.985}]
        lane_to_trunk right gate_$right_side [expr {[strip_x $middle] + 0.3}] [expr {$y0 + 2.525}] [expr {$y0 + 2.985}]
        lane_to_trunk left drain_$left_side [expr {[strip_x [expr {$middle - 1}]] + 0.4}] [expr {$y0 - 2.35}] [expr {$y0 - 0.85}]
        lane_to_trunk right drain_$right_side [expr {[strip_x [expr {$middle + 1}]] - 0.4}] [expr {$y0 - 2.35}] [expr {$y0 - 0.85}]

        # Tap the well above the row, since the ring alone leaves the middle of the row out of latch-up reach
        rect nsubdiff [expr {-$ring_x}] [expr {$y0 + 3.05}] $ring_x [expr {$y0 + 3.6}]
        rect locali [expr {-$ring_x}] [expr {$y0 + 3.05}] $ring_x [expr {$y0 + 3.6}]
        rect nsc [expr {-$ring_x + 0.6}] [expr {$y0 + 3.24}] [expr {$ring_x - 0.6}] [expr {$y0 + 3.41}]

        # Carry the tail lanes on to the well ring
        foreach sign {-1 1} {
            rect metal2 [expr {$sign * ($ring_x + 0.4)}] [expr {$y0 + 0.55}] [expr {$sign * [lindex $trunk_x 0]}] [expr {$y0 + 2.05}]
            via via1 [expr {$sign * $ring_x}] [expr {$y0 + 1.0}] 0.26
            via via1 [expr {$sign * $ring_x}] [expr {$y0 + 1.6}] 0.26
        }
    }

    # Draw the trunks
    foreach side {left right} {
        foreach name $left_trunks {
            set xc [trunk_center $side $name]
            rect metal3 [expr {$xc - $trunk_half}] [expr {$base + 2.0}] [expr {$xc + $trunk_half}] [expr {$top - 2.0}]
        }
    }

    # Strap the left trunks to the right ones, drains below the rows and gates above
    set strap_y [list drain_a [expr {$base + 2.2}] drain_b [expr {$base + 3.2}] \
                     gate_a [expr {$top - 4.0}] gate_b [expr {$top - 3.0}]]
    foreach {name y} $strap_y {
        set xl [trunk_center left $name]
        set xr [trunk_center right $name]
        rect metal2 [expr {$xl - $trunk_half}] $y [expr {$xr + $trunk_half}] [expr {$y + 0.6}]
        via via2 $xl [expr {$y + 0.3}] 0.28
        via via2 $xr [expr {$y + 0.3}] 0.28
    }

    # Tap the well with a ring tied to the tail
    set y1 [expr {$base + 1.0}]
    set y2 [expr {$top - 1.0}]
    foreach {x1 ya x2 yb} [list -$ring_x $y1 $ring_x $y1  -$ring_x $y2 $ring_x $y2 \
                                -$ring_x $y1 -$ring_x $y2  $ring_x $y1 $ring_x $y2] {
        rect nsubdiff [expr {min($x1, $x2) - 0.3}] [expr {min($ya, $yb) - 0.3}] [expr {max($x1, $x2) + 0.3}] [expr {max($ya, $yb) + 0.3}]
        rect locali [expr {min($x1, $x2) - 0.3}] [expr {min($ya, $yb) - 0.3}] [expr {max($x1, $x2) + 0.3}] [expr {max($ya, $yb) + 0.3}]
        rect metal1 [expr {min($x1, $x2) - 0.3}] [expr {min($ya, $yb) - 0.3}] [expr {max($x1, $x2) + 0.3}] [expr {max($ya, $yb) + 0.3}]
    }
    foreach {x1 ya x2 yb} [list [expr {-$ring_x + 0.6}] $y1 [expr {$ring_x - 0.6}] $y1 \
                                [expr {-$ring_x + 0.6}] $y2 [expr {$ring_x - 0.6}] $y2 \
                                -$ring_x [expr {$y1 + 0.6}] -$ring_x [expr {$y2 - 0.6}] \
                                $ring_x [expr {$y1 + 0.6}] $ring_x [expr {$y2 - 0.6}]] {
        rect nsc [expr {min($x1, $x2) - 0.085}] [expr {min($ya, $yb) - 0.085}] [expr {max($x1, $x2) + 0.085}] [expr {max($ya, $yb) + 0.085}]
        rect mcon [expr {min($x1, $x2) - 0.085}] [expr {min($ya, $yb) - 0.085}] [expr {max($x1, $x2) + 0.085}] [expr {max($ya, $yb) + 0.085}]
    }
    rect nwell -$well_x $base $well_x $top

    # Label the pair's nets on the left trunks
    foreach name $left_trunks {
        set xc [trunk_center left $name]
        box values [format %.3fum [expr {$xc - 0.3}]] [format %.3fum [expr {$base + 40}]] \
            [format %.3fum [expr {$xc + 0.3}]] [format %.3fum [expr {$base + 41}]]
        label $net($name) c metal3
    }
}

# Draw pair 1 below pair 2
draw_pair 0 {tail TAIL1 gate_a IN gate_b FB drain_a D1P drain_b D1N}
draw_pair [expr {$pair_height + $pair_gap}] {tail TAIL2 gate_a VR gate_b REF drain_a D2P drain_b D2N}

# Give VDD its own pad, since no device of the block uses it
rect metal3 -10 [expr {2 * $pair_height + $pair_gap + 1.0}] 10 [expr {2 * $pair_height + $pair_gap + 3.0}]
box values -1um [format %.3fum [expr {2 * $pair_height + $pair_gap + 1.5}]] 1um [format %.3fum [expr {2 * $pair_height + $pair_gap + 2.5}]]
label VDD c metal3

# Check and write
select top cell
drc check
drc catchup
puts "drc errors: [drc listall count total]"
set size [box size]
puts "size: [expr {[lindex $size 0] / 200.0}] x [expr {[lindex $size 1] / 200.0}] um"
gds write dda_pairs
quit -noprompt
