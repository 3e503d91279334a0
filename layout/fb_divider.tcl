# fb_divider: the trimmable feedback divider of tobulkldo, drawn in Magic from the kit's generators.
# Run by `make -C layout fb_divider` in build/layout; writes fb_divider.gds there and quits.
# Floor plan (um; 155.0 x 64.5 in all), from the top down:
#   the string: 79 res_high_po units (1.41 x l, l from the netlist, one generator call a unit) in ONE row,
#     all upright, at the generator's own 1.89 um pitch, with a shorted dummy at each end (both ends and
#     body on VSS, so LVS drops them), in a p+ tap ring on VSS. Units alternate their ends (a meander):
#     each joins its neighbour by a met1 strap at the top or the bottom, so the string needs no wire
#     over a body and every unit has the same neighbours. The two shunts stand in the middle, at TAP16,
#     whose top strap they share (amid the units they shunt); their other ends reach NB and TAP0 by met2
#     under the row. The ring stands 1 um out from the poly, clear of the units' implants.
#   the switch tree: five rows, one a level (T0 at the top), each in its own p+ ring on VSS. Every tap
#     drops on a met3 line from its strap to its level-0 switch, which stands right under it; each pair's
#     node leaves on met3 from the middle of the pair down to the level below, where its switch stands
#     right under it again, so no line crosses another and the tree needs no channel of its own.
#   the inverters: bit n's two inverters at the left end of level n's row (pfets in an n-well ring on
#     VIN, nfets in that row's ring), so that TnB and TnP are the row's own two gate tracks.
#   the feed-forward MIM XCFF (18 x 18, top plate FB, bottom plate VOUT) in the free corner under the
#     string, right of the tree's rows: VOUT drops onto it on met3 over the right dummy, FB comes on met4.
# Wiring rule of every row: each source/drain stripe drops on met1 under the row (sources of the
# inverters only onto the ring), each gate rises on met1 to its met2 track over the row.
set cell fb_divider
load $cell -force
snap internal
box values 0 0 0 0

proc um_box {x1 y1 x2 y2} { box values ${x1}um ${y1}um ${x2}um ${y2}um }
proc r2 {v} { return [expr {round($v * 200.0) / 200.0}] }
proc rect {layer x1 y1 x2 y2} {
    um_box [r2 [expr {min($x1,$x2)}]] [r2 [expr {min($y1,$y2)}]] [r2 [expr {max($x1,$x2)}]] [r2 [expr {max($y1,$y2)}]]
    paint $layer
}
proc mcon_at {x y} { um_box [r2 [expr {$x-0.085}]] [r2 [expr {$y-0.085}]] [r2 [expr {$x+0.085}]] [r2 [expr {$y+0.085}]]; sky130::mcon_draw }
proc via1_at {x y} { um_box [r2 [expr {$x-0.13}]] [r2 [expr {$y-0.13}]] [r2 [expr {$x+0.13}]] [r2 [expr {$y+0.13}]]; sky130::via1_draw }
proc via2_at {x y} { um_box [r2 [expr {$x-0.14}]] [r2 [expr {$y-0.14}]] [r2 [expr {$x+0.14}]] [r2 [expr {$y+0.14}]]; sky130::via2_draw }
proc via12_at {x y} { via1_at $x $y; via2_at $x $y }
proc via3_at {x y} { um_box [r2 [expr {$x-0.2}]] [r2 [expr {$y-0.2}]] [r2 [expr {$x+0.2}]] [r2 [expr {$y+0.2}]]; sky130::via3_draw }
# a met3 line (0.3 um) up or down x from y1 to y2
proc m3v {x y1 y2} { rect m3 [expr {$x-0.15}] [expr {min($y1,$y2)-0.15}] [expr {$x+0.15}] [expr {max($y1,$y2)+0.15}] }
# a ring on the box, met1 down its left side: kind p (pfets) an n-well with its n+ ring (VIN), kind n
# (nfets, resistors) a p+ ring (VSS)
proc ring {kind x1 y1 x2 y2} {
    um_box [r2 $x1] [r2 $y1] [r2 $x2] [r2 $y2]
    if {$kind eq "p"} { sky130::nwell_draw } else { sky130::subconn_guard_draw }
    um_box [r2 [expr {$x1-0.085}]] [r2 [expr {$y1+0.5}]] [r2 [expr {$x1+0.085}]] [r2 [expr {$y2-0.5}]]
    sky130::mcon_draw vert
}

# One kit generator call a MOS, in its own subcell, gate contact on top, its diffusion's bottom edge at
# yb; returns {x of each stripe} {x y of the gate pad's bottom}.
proc mos {name type w l x yb} {
    global cell
    set p [dict merge [sky130::${type}_defaults] [list w $w l $l nf 1 guard 0 botc 0 topc 1]]
    if {[string match *pfet* $type]} { set dy 0.18; set pad 0.205 } else { set dy 0.155; set pad 0.16 }
    load ${cell}_$name -force
    snap internal
    box values 0 0 0 0
    sky130::${type}_draw $p
    load $cell
    getcell ${cell}_$name child 0 0 parent [r2 $x]um [r2 [expr {$yb + $w/2.0 + $dy}]]um
    set h [expr {($l + 0.29) / 2.0}]
    return [list [list [expr {$x - $h}] [expr {$x + $h}]] [list $x [expr {$yb + $w + $pad}]]]
}
# a stripe (x, from the diffusion's bottom yb) down on met1 to y; a gate pad up on met1 to y
proc drop {x yb y} { rect m1 [expr {$x-0.115}] [expr {$y-0.13}] [expr {$x+0.115}] [expr {$yb+0.2}] }
proc rise {g y} { lassign $g x yp; rect m1 [expr {$x-0.115}] [expr {$yp+0.01}] [expr {$x+0.115}] [expr {$y+0.13}] }

# =============================================================================================
# The string, in row order. Chain units (VSS .. VOUT, the netlist's order) alternate their ends:
# odd units have their lower node at the bottom, even units at the top, so neighbours share an end.
set P 1.89                                  ;# the generator's own pitch for w 1.41 (0.48 um of space)
set XR0 3.0                                 ;# x of slot 0 (the left dummy)
set LMAX 8                                  ;# all units' tops level: a unit's cell stands (8 - l)/2 low
set chain {}
for {set k 1} {$k <= 22} {incr k} { lappend chain XRB$k }
lappend chain XRH1 XRH2
for {set t 31} {$t >= 17} {incr t -1} { lappend chain XRH$t }
for {set t 16} {$t >= 1} {incr t -1} { lappend chain XRL$t }
for {set k 1} {$k <= 22} {incr k} { lappend chain XRT$k }
set nodes {VSS}
for {set k 1} {$k <= 21} {incr k} { lappend nodes NB$k }
lappend nodes NB NH1
for {set t 31} {$t >= 0} {incr t -1} { lappend nodes TAP$t }
for {set k 1} {$k <= 21} {incr k} { lappend nodes NT$k }
lappend nodes VOUT
# units: {name l top bottom}; the dummies and the two shunts (right after XRH17, both tops on TAP16)
set units [list [list XDL 8 VSS VSS]]
set k 0
foreach name $chain {
    set a [lindex $nodes $k]; set b [lindex $nodes [expr {$k+1}]]
    if {$k % 2 == 0} { lappend units [list $name 8 $b $a] } else { lappend units [list $name 8 $a $b] }
    incr k
    if {$name eq "XRH17"} {
        lappend units [list XRSH 8 TAP16 NB]     ;# shunt: block H = 17||1 R_u
        lappend units [list XRSL 8 TAP16 TAP0]   ;# shunt: block L = 16||1 R_u
    }
}
lappend units [list XDR 8 VSS VSS]
set nslot [llength $units]
if {$nslot != 81} { error "the row has $nslot units, not 79 and two dummies" }

# place the units; pad centres (met1, 1.31 x 2.1 um) of each slot's top and bottom end
set s 0
foreach u $units {
    lassign $u name l top bot
    set x [expr {$XR0 + $s * $P}]
    set yc [expr {($LMAX - $l) / 2.0}]
    set p [dict merge [sky130::sky130_fd_pr__res_high_po_1p41_defaults] [list w 1.41 l $l nx 1 guard 0]]
    load ${cell}_$name -force
    snap internal
    box values 0 0 0 0
    sky130::sky130_fd_pr__res_high_po_1p41_draw $p
    load $cell
    getcell ${cell}_$name child 0 0 parent [r2 $x]um [r2 $yc]um
    set pad($s,top) [list $top $x [expr {$yc + $l/2.0 + 1.0}]]
    set pad($s,bot) [list $bot $x [expr {$yc - $l/2.0 - 1.0}]]
    set slot($name) $s
    incr s
}
# straps: neighbours whose ends share a net; the tap's via stack on the first strap of each TAPn
array set tapx {}
foreach end {top bot} {
    for {set s 0} {$s < $nslot - 1} {incr s} {
        lassign $pad($s,$end) n1 x1 y1
        lassign $pad([expr {$s+1}],$end) n2 x2 y2
        if {$n1 ne $n2} continue
        rect m1 [expr {$x1-0.655}] [expr {min($y1,$y2)-0.5}] [expr {$x2+0.655}] [expr {max($y1,$y2)+0.5}]
        if {[string match TAP* $n1] && ![info exists tapx($n1)]} {
            set xg [expr {($x1 + $x2) / 2.0}]
            via12_at $xg $y1
            set tapx($n1) [list $xg $y1]
        }
    }
}
# the ring, 1 um out from the poly (which ends 2.08 um past the body); met1 down both sides
set rx1 [expr {$XR0 - 0.705 - 1.0}]
set rx2 [expr {$XR0 + ($nslot-1) * $P + 0.705 + 1.0}]
set ryt [expr {$LMAX/2.0 + 2.08 + 1.0}]
set ryb [expr {-$LMAX/2.0 - 2.08 - 1.0}]
ring n $rx1 $ryb $rx2 $ryt
um_box [r2 [expr {$rx2-0.085}]] [r2 [expr {$ryb+0.5}]] [r2 [expr {$rx2+0.085}]] [r2 [expr {$ryt-0.5}]]
sky130::mcon_draw vert
# dummies: both ends by met1 onto the ring's side (so VSS, as their body); XRB1's VSS end is strapped
foreach {s xr} [list 0 $rx1 [expr {$nslot-1}] $rx2] {
    foreach end {top bot} {
        lassign $pad($s,$end) n x y
        rect m1 $xr [expr {$y-0.3}] $x [expr {$y+0.3}]
    }
}
# VOUT: XRT22's top end, up on met3 past the ring
lassign $pad($slot(XRT22),top) n xvo yvo
via12_at $xvo $yvo
m3v $xvo $yvo [expr {$ryt + 1.5}]
# the shunts' far ends under the row on met2: XRSH to NB's bottom strap, XRSL to TAP0's tap line
set ylink [expr {$ryb - 1.0}]
foreach {sh net} {XRSH NB XRSL TAP0} {
    lassign $pad($slot($sh),bot) n xs ys
    via1_at $xs $ys
    rect m2 [expr {$xs-0.15}] [expr {$ylink-0.15}] [expr {$xs+0.15}] $ys
    if {$net eq "NB"} {
        # NB: the bottom strap of XRB22 and XRH1
        lassign $pad($slot(XRB22),bot) n x22 y22
        set xn [expr {$x22 + $P/2.0}]
        via1_at $xn $y22
        rect m2 [expr {$xn-0.15}] [expr {$ylink-0.15}] [expr {$xn+0.15}] $y22
    } else {
        set xn [lindex $tapx(TAP0) 0]
        via2_at $xn $ylink
    }
    rect m2 $xn [expr {$ylink-0.15}] $xs [expr {$ylink+0.15}]
}

# =============================================================================================
# Rows of the tree, one a level, 9.2 um apart: in each, from the top, the T_nP and T_nB tracks (met2),
# the ring, the devices (diffusion bottom yb), the drops to the channel under the ring, where each
# pair's two output stripes are joined on met1 and its input lines land 0.4 um lower.
set N sky130_fd_pr__nfet_01v8
set NL sky130_fd_pr__nfet_01v8_lvt
set PF sky130_fd_pr__pfet_01v8
set xa [expr {$XR0 + 24.5 * $P - 15.5}]     ;# left edge of the inverters: 15.5 um left of TAP31's line
set xvss $xa
set xvin [expr {$xa + 1.0}]
# level 0's inputs: the taps, each at its strap
set ins {}
for {set t 0} {$t <= 31} {incr t} { lappend ins [list TAP$t [lindex $tapx(TAP$t) 0] [lindex $tapx(TAP$t) 1]] }
set ytop [expr {$ylink - 1.0}]              ;# level 0's T0P track
set vssy {}; set viny {}
for {set lv 0} {$lv <= 4} {incr lv} {
    set tP $ytop
    set tB [expr {$tP - 0.8}]
    set ry2 [expr {$tB - 1.0}]
    set yb [expr {$ry2 - 4.4}]
    set ry1 [expr {$yb - 1.0}]
    set ych [expr {$ry1 - 1.0}]
    # --- the switches: pair p takes inputs 2p (E, gate TnB) and 2p+1 (O, gate TnP), which lie right
    # and left; each switch stands with its input stripe under its input line, outputs facing.
    set outs {}
    set xmax 0
    set gBx {}; set gPx {}
    for {set p 0} {$p < [llength $ins] / 2} {incr p} {
        lassign [lindex $ins [expr {2*$p}]] nE xE yE
        lassign [lindex $ins [expr {2*$p+1}]] nO xO yO
        set out [expr {$lv == 4 ? "FB" : "S${lv}_$p"}]
        lassign [mos XS${lv}_${p}E $NL 3 0.15 [expr {$xE - 0.22}] $yb] stE gE
        lassign [mos XS${lv}_${p}O $NL 3 0.15 [expr {$xO + 0.22}] $yb] stO gO
        # inputs: met3 down from above onto a via stack 0.4 um under the channel
        foreach x [list $xE $xO] y [list $yE $yO] {
            drop $x $yb [expr {$ych - 0.4}]
            via12_at $x [expr {$ych - 0.4}]
            m3v $x $y [expr {$ych - 0.4}]
        }
        # outputs: the two inner stripes joined on met1, the node's line leaves from the middle
        set xl [lindex $stO 1]; set xr [lindex $stE 0]
        drop $xl $yb $ych
        drop $xr $yb $ych
        rect m1 [expr {$xl-0.115}] [expr {$ych-0.13}] [expr {$xr+0.115}] [expr {$ych+0.13}]
        set xm [expr {($xl + $xr) / 2.0}]
        via12_at $xm $ych
        lappend outs [list $out $xm $ych]
        rise $gE $tB; via1_at [lindex $gE 0] $tB; lappend gBx [lindex $gE 0]
        rise $gO $tP; via1_at [lindex $gO 0] $tP; lappend gPx [lindex $gO 0]
        set xmax [expr {max($xmax, $xE + 0.22)}]
    }
    # --- bit lv's inverters at the row's left: PP PB in the n-well, NB NP in the row's ring
    # (TnB strap on met1 inside TnP's on met2, so no stripe crosses the other's strap)
    set b T$lv
    lassign [mos XMP${b}P $PF 0.84 0.15 [expr {$xa + 4.0}] $yb] sPP gPP
    lassign [mos XMP${b}B $PF 0.84 0.15 [expr {$xa + 5.5}] $yb] sPB gPB
    lassign [mos XMN${b}B $N 0.42 0.15 [expr {$xa + 10.5}] $yb] sNB gNB
    lassign [mos XMN${b}P $N 0.42 0.15 [expr {$xa + 12.0}] $yb] sNP gNP
    # sources straight onto their ring's bottom side (VIN's n+ ring, VSS's p+ ring)
    foreach x [list [lindex $sPP 0] [lindex $sPB 0] [lindex $sNB 1] [lindex $sNP 0]] {
        drop $x $yb $ry1
        mcon_at $x $ry1
    }
    # TnB: PB's and NB's drains on met1 along the channel, up on met3 to the TnB track
    set x1 [lindex $sPB 1]; set x2 [lindex $sNB 0]
    drop $x1 $yb $ych; drop $x2 $yb $ych
    rect m1 [expr {$x1-0.115}] [expr {$ych-0.13}] [expr {$x2+0.115}] [expr {$ych+0.13}]
    set xq [expr {$xa + 7.95}]
    via12_at $xq $ych
    m3v $xq $ych $tB
    via2_at $xq $tB
    # TnP: PP's and NP's drains on met2 0.5 um over the channel, up on met3 at xa + 13.1 to the TnP track
    set yq [expr {$ych + 0.5}]
    set x1 [lindex $sPP 1]; set x2 [lindex $sNP 1]
    drop $x1 $yb $yq; drop $x2 $yb $yq
    via1_at $x1 $yq; via1_at $x2 $yq
    set xq2 [expr {$xa + 13.1}]
    rect m2 [expr {$x1-0.15}] [expr {$yq-0.15}] [expr {$xq2+0.15}] [expr {$yq+0.15}]
    via2_at $xq2 $yq
    m3v $xq2 $yq $tP
    via2_at $xq2 $tP
    # gates: PP and NP on TnB's track; PB and NB on Tn's own met2 piece, at TnP's height left of TnP
    rise $gPP $tB; via1_at [lindex $gPP 0] $tB
    rise $gNP $tB; via1_at [lindex $gNP 0] $tB
    rise $gPB $tP; via1_at [lindex $gPB 0] $tP
    rise $gNB $tP; via1_at [lindex $gNB 0] $tP
    rect m2 [expr {[lindex $gPB 0]-0.13}] [expr {$tP-0.15}] [expr {[lindex $gNB 0]+0.13}] [expr {$tP+0.15}]
    set tnx($b) [list [lindex $gPB 0] [lindex $gNB 0] $tP]
    # tracks: TnB from PP's gate, TnP from its riser, to the row's last gate
    rect m2 [expr {[lindex $gPP 0]-0.13}] [expr {$tB-0.15}] [expr {[tcl::mathfunc::max {*}$gBx]+0.13}] [expr {$tB+0.15}]
    rect m2 [expr {$xq2-0.15}] [expr {$tP-0.15}] [expr {[tcl::mathfunc::max {*}$gPx]+0.13}] [expr {$tP+0.15}]
    # rings: n-well (VIN) round PP PB; p+ (VSS) from NB to the last switch; each tied left on met2
    set ymid [expr {$yb + 1.5}]
    ring p [expr {$xa + 2.5}] $ry1 [expr {$xa + 6.9}] $ry2
    ring n [expr {$xa + 9.0}] $ry1 [expr {$xmax + 0.365 + 1.0}] $ry2
    via1_at [expr {$xa + 2.5}] [expr {$ymid + 0.8}]
    via2_at $xvin [expr {$ymid + 0.8}]
    rect m2 $xvin [expr {$ymid + 0.65}] [expr {$xa + 2.5}] [expr {$ymid + 0.95}]
    lappend viny [expr {$ymid + 0.8}]
    via1_at [expr {$xa + 9.0}] $ymid
    via2_at $xvss $ymid
    rect m2 $xvss [expr {$ymid - 0.15}] [expr {$xa + 9.0}] [expr {$ymid + 0.15}]
    lappend vssy $ymid
    set ins $outs
    set ytop [expr {$ych - 1.0}]
}
# FB: level 4's node, on met3 down past the last row
lassign [lindex $ins 0] n xfb yfb
m3v $xfb $yfb [expr {$yfb - 1.5}]

# XCFF (MIM 18 x 18, top plate FB, bottom plate VOUT): one generator call in the corner right of the rows, its
# plate 23 um clear of the tree's met3 (capm.11: 1.34). Cell: plate's met3 +-9.93 x +-9.2, top met4 x -9.535
# to 8.075, y +-8.805; the bottom plate's own met4 column at x 9.43 to 9.91.
load ${cell}_cff -force
snap internal
box values 0 0 0 0
sky130::sky130_fd_pr__cap_mim_m3_1_draw [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] [list w 18 l 18]]
load $cell
set xcf 145.5; set ycf -45.5                ;# plate x 135.57 to 155.43, y -54.7 to -36.3 (1 um inside the cell)
getcell ${cell}_cff child 0 0 parent [r2 $xcf]um [r2 $ycf]um
# VOUT: from XRT22's top end right onto the dummy XDR's line, straight down over it on met3 into the
# bottom plate, whose met3 reaches 1.1 um right of that line (0.85 um of overlap under the plate's top edge)
set xd [lindex $pad([expr {$nslot-1}],top) 1]
rect m3 [expr {$xvo-0.15}] [expr {$yvo-0.15}] [expr {$xd+0.15}] [expr {$yvo+0.15}]
m3v $xd $yvo [expr {$ycf + 8.5}]
# FB: a met3 stub right off its line's foot, via3, met4 along the cell's bottom (0.4 um below the plate's
# met3) and up into the top plate
set y4 [expr {$yfb - 1.28}]
rect m3 [expr {$xfb-0.15}] [expr {$yfb-1.65}] [expr {$xfb+1.15}] [expr {$y4+0.2}]
via3_at [expr {$xfb+0.9}] $y4
rect m4 [expr {$xfb+0.7}] [expr {$y4-0.2}] [expr {$xcf-4.5}] [expr {$y4+0.2}]
rect m4 [expr {$xcf-5.5}] [expr {$y4-0.2}] [expr {$xcf-4.5}] [expr {$ycf-8.0}]

# VSS and VIN columns (met3) on the left; VSS also takes the string's ring at its bottom side
mcon_at $xvss $ryb
via12_at $xvss $ryb
m3v $xvss $ryb [tcl::mathfunc::min {*}$vssy]
m3v $xvin [tcl::mathfunc::max {*}$viny] [tcl::mathfunc::min {*}$viny]

# --- ports, labelled on metal in the top cell, in the schematic's order
set n 1
foreach name {VOUT VSS FB T4 T3 T2 T1 T0 VIN} {
    switch $name {
        VOUT { um_box [r2 [expr {$xvo-0.15}]] [r2 [expr {$ryt+0.5}]] [r2 [expr {$xvo+0.15}]] [r2 [expr {$ryt+1.5}]]; label $name c metal3 }
        FB   { um_box [r2 [expr {$xfb-0.15}]] [r2 [expr {$yfb-1.5}]] [r2 [expr {$xfb+0.15}]] [r2 [expr {$yfb-0.5}]]; label $name c metal3 }
        VSS  { um_box [r2 [expr {$xvss-0.15}]] [r2 [expr {$ryb-1.5}]] [r2 [expr {$xvss+0.15}]] [r2 [expr {$ryb-0.5}]]; label $name c metal3 }
        VIN  { set y [tcl::mathfunc::max {*}$viny]; um_box [r2 [expr {$xvin-0.15}]] [r2 [expr {$y-1.0}]] [r2 [expr {$xvin+0.15}]] [r2 $y]; label $name c metal3 }
        default {
            lassign $tnx($name) x1 x2 y
            um_box [r2 [expr {$x1+0.5}]] [r2 [expr {$y-0.15}]] [r2 [expr {$x1+1.5}]] [r2 [expr {$y+0.15}]]
            label $name c metal2
        }
    }
    port make $n
    incr n
}

select top cell
puts "fb_divider: bounding box [box values] (internal units)"
gds write $cell.gds
quit -noprompt
