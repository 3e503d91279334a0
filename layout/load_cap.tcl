# load_cap: the 50 pF on-chip load of tobulkldo, drawn in Magic from the kit's MIM generator.
# Run by `make -C layout load_cap` in build/layout; writes load_cap.gds there and quits.
# Floor plan (um, origin at the array's centre; 138.35 x 216.6 in all):
#   one generator call draws 40 units of sky130_fd_pr__cap_mim_m3_1, 24.85 x 24.85, as 5 columns of 8,
#   x pitch 27.91 and y pitch 26.45 (the generator's own spacing: capm 1.2 apart, met3 plates 1.2 apart).
#   tconnect joins each column's met4 top plates; bconnect is off, so that every bottom plate stays on
#   met3 and the generator draws no met4 over the bottom plates' strips.
#   VSS: each column's eight met3 bottom plates painted into one met3 sheet, the five sheets joined by a
#   met3 strap under the array.
#   VOUT: the five columns' met4 top plates joined by a met4 strap over the array.
set cell load_cap
set nx 5
set ny 8
set px 27.91                ;# column pitch: met3 plate 26.71 wide (capm 24.85 + 0.2 + the 1.66 um contact strip) + 1.2
set py 26.45                ;# row pitch: met3 plate 25.25 tall + 1.2
load ${cell}_mim -force
snap internal
box values 0 0 0 0
sky130::sky130_fd_pr__cap_mim_m3_1_draw [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] \
    [list w 24.85 l 24.85 nx $nx ny $ny bconnect 0 tconnect 1]]
load $cell -force
snap internal
box values 0 0 0 0
getcell ${cell}_mim child 0 0 parent 0 0

proc um {v} { return [expr {round($v * 200.0)}] }
proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# Met3 plate of a column: 13.355 um either side of its centre; the array's plates end 12.625 um past
# the outer rows' centres, the tconnect met4 of the top plates 13.225 um past them.
set hx [expr {($nx - 1) / 2.0 * $px + 13.355}]
set y3 [expr {($ny - 1) / 2.0 * $py + 12.625}]
set y4 [expr {($ny - 1) / 2.0 * $py + 13.225}]

# --- VSS: the 1.2 um gaps between a column's bottom plates filled on met3, so that each column's plates
# are one sheet (a met3 path of 26.7 um width, not eight plates in series through the corner strips).
for {set i 0} {$i < $nx} {incr i} {
    set xc [expr {($i - ($nx - 1) / 2.0) * $px}]
    rect m3 [expr {$xc - 13.355}] [expr {-$y3}] [expr {$xc + 13.355}] $y3
}
# strap under the array, 3 um tall, overlapping the bottom row's plates by 0.2 um
rect m3 [expr {-$hx}] [expr {-$y3 - 3.0}] $hx [expr {-$y3 + 0.2}]

# --- VOUT: strap over the array, 3 um tall, from 0.25 um inside the top plates' met4: 0.41 um above the
# bottom plates' via3 strips, whose met4 stops 0.66 um below the top plates' met4 (met4 space 0.3)
rect m4 [expr {-$hx}] [expr {$y4 - 0.25}] $hx [expr {$y4 + 2.75}]

# --- ports, labelled on metal in the top cell, in the schematic's order
set n 1
foreach {name layer y} [list VOUT metal4 [expr {$y4 + 1.25}] VSS metal3 [expr {-$y3 - 1.5}]] {
    box values [um -1.0] [um [expr {$y - 0.5}]] [um 1.0] [um [expr {$y + 0.5}]]
    label $name c $layer
    port make $n
    incr n
}

select top cell
puts "load_cap: bounding box [box values] (internal units)"
gds write $cell.gds
quit -noprompt
