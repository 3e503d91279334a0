# pass_array: the PMOS pass device of tobulkldo, drawn in Magic from the kit's generators.
# Run by `make -C layout pass_array` in build/layout; writes pass_array.gds there and quits.
# Floor plan (um, origin at the device's centre), from the inside out:
#   one pfet_01v8, w 5 l 0.18, 48 fingers in one row; stripe k (k = 0..48) at x = -11.52 + 0.48 k.
#   Even stripes (25, the two outer ones among them) are S, odd stripes (24) are D, as in the schematic.
#   S bus on met1 + met2 above the fingers, D bus on met1 + met2 below: each finger's stripe runs
#   straight into its own bus, so the row is symmetric about its vertical axis.
#   G: a poly bar and a li bar across both ends of the fingers, joined by met1 bars at both sides.
#   SNS: the current limit's sense finger (w 1 l 0.18, one finger, the same L and orientation as the pass
#   device's fingers) right of the row, in the same n-well, drawn as a child cell turned 180 degrees so that
#   its gate contact is at its bottom: gate on met1 to G's right side bar, its left stripe up to the S bus,
#   its right stripe to a met2 stub that carries the SNS port.
#   WELL: n+ tap ring with met1 on its left and right sides, in the block's own n-well, widened to the right
#   to take the sense finger.
#   VSS: p+ substrate ring outside the n-well, met1 on its left and right sides.
set cell pass_array
# the sense finger's cell, drawn first by the same generator: gate contact on one end only (L 0.18)
load pass_array_sns -force
box values 0 0 0 0
sky130::sky130_fd_pr__pfet_01v8_draw [dict merge [sky130::sky130_fd_pr__pfet_01v8_defaults] \
    {w 1 l 0.18 nf 1 m 1 guard 0 topc 1 botc 0}]
load $cell -force
snap internal
box values 0 0 0 0

proc um_box {x1 y1 x2 y2} { box values ${x1}um ${y1}um ${x2}um ${y2}um }

# --- the device: one generator call, 48 fingers sharing source and drain stripes (0.48 um pitch).
# L 0.18 < the kit's 0.26 um, so the generator contacts the gates at alternate ends; no gate vias,
# since the S and D stripes cross over the gate contacts on met1.
set p [dict merge [sky130::sky130_fd_pr__pfet_01v8_defaults] \
           {w 5 l 0.18 nf 48 m 1 guard 0 viagate 0 viasrc 100 viadrn 100}]
sky130::sky130_fd_pr__pfet_01v8_draw $p

set pitch 0.48
set x0 -11.52
set hw 2.5                ;# half the finger width

# --- gate: a poly bar joins every finger at both ends (the generator contacts each at one end only),
# and a li bar over the generator's poly contacts shunts it. Poly ends 0.10 um from the diffusion.
foreach s {1 -1} {
    um_box -11.445 [expr {$s > 0 ? 2.60 : -2.985}] 11.445 [expr {$s > 0 ? 2.985 : -2.60}]
    paint poly
    um_box -12.19 [expr {$s > 0 ? 2.735 : -2.905}] 12.19 [expr {$s > 0 ? 2.905 : -2.735}]
    paint li
    # mcon at each end of the li bar, under the side bars of G
    foreach xc {-12.025 12.025} {
        um_box [expr {$xc - 0.085}] [expr {$s > 0 ? 2.735 : -2.905}] \
               [expr {$xc + 0.085}] [expr {$s > 0 ? 2.905 : -2.735}]
        sky130::mcon_draw
    }
}
# G side bars on met1, both sides, top to bottom: the gate is fed from both ends and both sides.
foreach xl {-12.2 11.85} {
    um_box $xl -2.965 [expr {$xl + 0.35}] 2.965
    paint m1
}

# --- S and D stripes: widened to 0.33 um on met1 (0.25 mA a stripe at 6 mA, under 1 mA/um) and run
# on into their buses; 0.15 um of space between neighbours.
for {set k 0} {$k <= 48} {incr k} {
    set xc [expr {$x0 + $k * $pitch}]
    if {$k % 2 == 0} {
        um_box [expr {$xc - 0.165}] -2.5 [expr {$xc + 0.165}] 3.15   ;# S: up to the S bus
    } else {
        um_box [expr {$xc - 0.165}] -3.15 [expr {$xc + 0.165}] 2.5   ;# D: down to the D bus
    }
    paint m1
}

# --- S bus (top) and D bus (bottom): 24.4 x 2.8 um of met1 under as much met2, joined by a via1
# array over the whole overlap; kept under 3 um tall so that the plain met1 spacing holds.
foreach {name y1 y2} {S 3.15 5.95 D -5.95 -3.15} {
    um_box -12.2 $y1 12.2 $y2
    paint m1
    paint m2
    um_box -12.05 [expr {$y1 + 0.15}] 12.05 [expr {$y2 - 0.15}]
    paint via1
}

# --- SNS: the sense finger at x 14.0, turned 180 degrees: its stripes (met1) at x 13.65..13.88 (S, left) and
# 14.12..14.35 (SNS, right), y -0.32..0.68; its gate contact's met1 at x 13.855..14.145, y -0.755..-0.525.
box values [expr {round(14.0 * 200)}] 0 [expr {round(14.0 * 200)}] 0
getcell pass_array_sns 180 child 0 0 parent [expr {round(14.0 * 200)}] 0
um_box 12.2 -0.755 14.145 -0.525     ;# gate: met1 to G's right side bar
paint m1
um_box 13.65 0.68 13.88 3.15        ;# S: the left stripe up into the S bus, widened to it below
paint m1
um_box 12.2 3.15 14.0 5.95          ;# the S bus's met1 and met2 carried right over the finger
paint m1
paint m2
um_box 12.05 3.3 13.85 5.8
paint via1
um_box 14.12 0.68 14.35 1.2         ;# SNS: the right stripe up to a via1 pad, met2 stub to the right
paint m1
um_box 14.12 1.2 14.55 1.75
paint m1
um_box 14.205 1.345 14.465 1.605
sky130::via1_draw
um_box 14.12 1.2 15.1 1.75
paint m2

# --- WELL: n+ tap ring (centre line 28 x 12.4 um) in the block's own n-well, drawn by the kit's
# nwell generator (n-well 0.265 um past the ring's centre line); met1 over its left and right sides.
um_box -12.5 -6.2 15.5 6.2
sky130::nwell_draw
foreach xc {-12.5 15.5} {
    um_box [expr {$xc - 0.085}] -5.9 [expr {$xc + 0.085}] 5.9
    sky130::mcon_draw vert
}

# --- VSS: p+ substrate ring around the n-well, by the kit's guard ring generator; met1 on its sides.
um_box -13.2 -6.9 16.2 6.9
sky130::subconn_guard_draw
foreach xc {-13.2 16.2} {
    um_box [expr {$xc - 0.085}] -6.6 [expr {$xc + 0.085}] 6.6
    sky130::mcon_draw vert
}

# --- ports, labelled on metal in the top cell, in the schematic's order
set n 1
foreach {name layer x1 y1 x2 y2} {
    S    metal2 -1.0   4.0   1.0   5.0
    G    metal1 -12.2 -1.0 -11.85  1.0
    D    metal2 -1.0  -5.0   1.0  -4.0
    WELL metal1 -12.6 -1.0 -12.4   1.0
    VSS  metal1 -13.3 -1.0 -13.1   1.0
    SNS  metal2  14.6  1.3  15.0   1.65
} {
    um_box $x1 $y1 $x2 $y2
    label $name c $layer
    port make $n
    incr n
}

select top cell
puts "pass_array: bounding box [box values] (internal units)"
gds write $cell.gds
quit -noprompt
