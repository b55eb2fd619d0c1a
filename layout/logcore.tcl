# burdenlog log core

# Coordinates are Magic internal units of 5 nm. The kit's fixed pnp is 1340
# units square, and a pitch of 1288 lays each collector ring onto its
# neighbour's and leaves exactly the 1.27 um n-well spacing between bases.
set pnp sky130_fd_pr__rf_pnp_05v5_W3p40L3p40
set pitch 1288
set size 1340

# Unit map, top row first: I on IN, R on REF, D a dummy tied to VSS.
# Both arrays form one checkerboard whose inner corners are dummies too,
# so each array is point symmetric about the centre.
set map {
    DDDDDDDDDD
    DDIRIRIRDD
    DIRIRIRIRD
    DRIRIRIRID
    DDRIRIRIDD
    DDDDDDDDDD
}
set rows [llength $map]
set cols [string length [lindex $map 0]]
set width [expr {($cols - 1) * $pitch + $size}]
set height [expr {($rows - 1) * $pitch + $size}]

proc rect {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
}

proc unit {col row} {
    return [string index [lindex $::map [expr {$::rows - 1 - $row}]] $col]
}

# check the map before drawing
puts "logcore: checking the unit map"
array set count {I 0 R 0 D 0}
for {set row 0} {$row < $rows} {incr row} {
    for {set col 0} {$col < $cols} {incr col} {
        set kind [unit $col $row]
        if {![info exists count($kind)]} {
            error "logcore: unknown unit '$kind' at column $col, row $row"
        }
        incr count($kind)
        if {$kind ne [unit [expr {$cols - 1 - $col}] [expr {$rows - 1 - $row}]]} {
            error "logcore: the map is not point symmetric at column $col, row $row"
        }
    }
}
if {$count(I) != 14 || $count(R) != 14} {
    error "logcore: the map holds $count(I) IN and $count(R) REF units, not 14 each"
}
puts "logcore: $count(I) IN, $count(R) REF and $count(D) dummy units"

# start an empty top cell
addpath $env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_pr/mag
drc off
units internal
snap internal
load logcore
if {[llength [cellname list childinst logcore]] > 0} {
    error "logcore: a saved logcore.mag was loaded; remove it and run again"
}

# Cell-local features of the kit's pnp: the collector ring's locali runs
# from 26 to 125 on each side, the base ring's from 189 to 261, and the
# emitter's metal1 covers 365 to 975 in both directions.
set ring 26
set centre 670

# Emitter tracks are 0.4 um of metal2, 1 um above (IN) and below (REF) each
# row's centre line. They cross the other array's emitters, so they are
# kept narrow. Each row maps onto its point mirror with the tracks
# exchanged, so both nets get the same length, vias and crossings.
set trackhalf 40
set trackoffset 200
set spinehalf 50
set spineleft [expr {$centre - $spinehalf}]
set spineright [expr {($cols - 1) * $pitch + $centre + $spinehalf}]

# place the units
puts "logcore: placing [expr {$rows * $cols}] units"
for {set row 0} {$row < $rows} {incr row} {
    for {set col 0} {$col < $cols} {incr col} {
        set x [expr {$col * $pitch}]
        set y [expr {$row * $pitch}]
        box values $x $y $x $y
        getcell $pnp
        identify [format "q%s_%d_%d" [string tolower [unit $col $row]] $col $row]

        # strap the base ring to the collector ring on all four sides
        set mid1 [expr {$centre - 50}]
        set mid2 [expr {$centre + 50}]
        rect locali [expr {$x + 100}] [expr {$y + $mid1}] [expr {$x + 220}] [expr {$y + $mid2}]
        rect locali [expr {$x + 1120}] [expr {$y + $mid1}] [expr {$x + 1240}] [expr {$y + $mid2}]
        rect locali [expr {$x + $mid1}] [expr {$y + 100}] [expr {$x + $mid2}] [expr {$y + 220}]
        rect locali [expr {$x + $mid1}] [expr {$y + 1120}] [expr {$x + $mid2}] [expr {$y + 1240}]

        switch [unit $col $row] {
            I {
                # lift the emitter to the IN track
                set y1 [expr {$y + $centre + $trackoffset - $trackhalf + 10}]
                set y2 [expr {$y + $centre + $trackoffset + $trackhalf - 10}]
                rect via1 [expr {$x + 420}] $y1 [expr {$x + 920}] $y2
            }
            R {
                # lift the emitter to the REF track
                set y1 [expr {$y + $centre - $trackoffset - $trackhalf + 10}]
                set y2 [expr {$y + $centre - $trackoffset + $trackhalf - 10}]
                rect via1 [expr {$x + 420}] $y1 [expr {$x + 920}] $y2
            }
            D {
                # tie the emitter to the VSS grid on its left
                rect metal1 [expr {$x + $ring}] [expr {$y + $centre - 100}] [expr {$x + 400}] [expr {$y + $centre + 100}]
            }
        }
    }
}

# Draw the VSS grid of 0.46 um metal1 along every collector ring. Contacts
# stop short of each crossing, so that every contact strip is one rectangle.
puts "logcore: drawing the VSS grid"
set gridhalf 46
set cuthalf 17
set right [expr {$width - $ring}]
set top [expr {$height - $ring}]
for {set col 0} {$col <= $cols} {incr col} {
    set c [expr {$col * $pitch + $ring}]
    set x1 [expr {max($c - $gridhalf, $ring)}]
    set x2 [expr {min($c + $gridhalf, $right)}]
    rect metal1 $x1 $ring $x2 $top
    set xc [expr {($x1 + $x2) / 2}]
    for {set row 0} {$row < $rows} {incr row} {
        set y1 [expr {$row * $pitch + $ring + 120}]
        set y2 [expr {($row + 1) * $pitch + $ring - 120}]
        rect viali [expr {$xc - $cuthalf}] $y1 [expr {$xc + $cuthalf}] $y2
    }
}
for {set row 0} {$row <= $rows} {incr row} {
    set c [expr {$row * $pitch + $ring}]
    set y1 [expr {max($c - $gridhalf, $ring)}]
    set y2 [expr {min($c + $gridhalf, $top)}]
    rect metal1 $ring $y1 $right $y2
    set yc [expr {($y1 + $y2) / 2}]
    for {set col 0} {$col < $cols} {incr col} {
        set x1 [expr {$col * $pitch + $ring + 120}]
        set x2 [expr {($col + 1) * $pitch + $ring - 120}]
        rect viali $x1 [expr {$yc - $cuthalf}] $x2 [expr {$yc + $cuthalf}]
    }
}

# run the emitter tracks from spine to spine
puts "logcore: drawing the emitter tracks and spines"
for {set row 1} {$row < $rows - 1} {incr row} {
    set y [expr {$row * $pitch + $centre}]
    set up [expr {$y + $trackoffset}]
    set down [expr {$y - $trackoffset}]
    rect metal2 $spineleft [expr {$up - $trackhalf}] $spineright [expr {$up + $trackhalf}]
    rect metal2 $spineleft [expr {$down - $trackhalf}] $spineright [expr {$down + $trackhalf}]

    # join the upper tracks to the IN spine and the lower to the REF spine
    set xl [expr {$centre - 30}]
    set xr [expr {$centre + 30}]
    rect via2 $xl [expr {$up - 30}] $xr [expr {$up + 30}]
    set xl [expr {($cols - 1) * $pitch + $centre - 30}]
    set xr [expr {($cols - 1) * $pitch + $centre + 30}]
    rect via2 $xl [expr {$down - 30}] $xr [expr {$down + 30}]
}

# Spines are 0.5 um of metal3 in the dummy columns. IN runs from the bottom
# edge to the top IN track and REF from the bottom REF track to the top
# edge, so one is the other turned through 180 degrees.
set topin [expr {($rows - 2) * $pitch + $centre + $trackoffset + $trackhalf}]
set bottomref [expr {$pitch + $centre - $trackoffset - $trackhalf}]
set refleft [expr {($cols - 1) * $pitch + $centre - $spinehalf}]
rect metal3 $spineleft 0 [expr {$centre + $spinehalf}] $topin
rect metal3 $refleft $bottomref $spineright $height

# label the ports on shapes of this cell
puts "logcore: labelling the ports"
box values $spineleft 0 [expr {$centre + $spinehalf}] 200
label IN c metal3
port make 1
box values $refleft [expr {$height - 200}] $spineright $height
label REF c metal3
port make 2
box values $ring $ring [expr {$ring + 2 * $gridhalf}] [expr {$ring + 2 * $gridhalf}]
label VSS c metal1
port make 3

# check with Magic's rules and write the GDS
select top cell
drc on
drc check
drc catchup
puts "logcore: Magic DRC reports [drc list count total] errors"
puts "logcore: [expr {$width * 0.005}] x [expr {$height * 0.005}] um"
gds write logcore
puts "logcore: wrote logcore.gds"
quit -noprompt
