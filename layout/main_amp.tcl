# main_amp: the folded-cascode error amplifier of tobulkldo, drawn in Magic from the kit's generators.
# Run by `make -C layout main_amp` in build/layout; writes main_amp.gds there and quits.
# Floor plan (um), seven rows of devices stacked from VSS (bottom) to VIN (top), each pushed right
# against a channel of vertical met3 trunks (one a net); the two MIM capacitors fill the room left of
# the narrow rows N2, P1 and P2, next to N2's OUT, FOLDB and VOUT buses, with RX upright left of them:
#   N0  current limit's sink XMLK (16 fingers 4/1, dummies), then XMTR (one 4/2 finger of its own, the tail
#       diode's feed, dummy) at the right end; XMLR and the mirror XMLJ/XMLM left of them
#   N1  sinks XM5/XM6 (two rows of 16 fingers 4/2, drains A B ... A B and B A ... B A), dummies
#   N2  nfet cascodes XM7/XM8, two-finger units A B B A; minimum load XMLD beside them, dummies
#   P1  input pair XM1/XM2 (one diffusion, fingers A B B A, dummies) in its n-well on TAIL; the current
#       limit's pfet mirror XMLP/XMLQ and XMLT (LP into VBPL) in their own n-well on VIN
#   P2  pfet cascodes XM11/XM12, two-finger units A B B A; left of them the replica XMRP and the cascode
#       XMCS side by side, each in its own n-well (VOUT, SNS)
#   P3  pfet sources XM9/XM10 (one diffusion, 16 fingers of 16/4, drains A B A B ... A), dummies; XMOFF
#   P4  tail XMT (two four-finger diffusions of 16/4) either side of its diode XMTD, dummies; XMTS
# Each device is a child cell drawn by the kit's generator, its gate contacts on top only. Every
# source/drain stripe runs down on met1 to its net's met2 bus below the row (three to seven levels a row) and
# ends there in a via1; the buses and the gate bars (met1 over the gate contacts) run right to the
# channel, where a via to the net's met3 trunk joins them. Each row sits in its own tap ring.
# Rows are drawn in their own x (centred on their main device) and shifted right by ox.
# Bounding box about 115 x 141 um (16,283 um2, signoff's main_amp.area_um2).
set cell main_amp
load $cell -force
snap internal
box values 0 0 0 0

set ox 0.0                                          ;# x shift of the row being drawn
proc um_box {x1 y1 x2 y2} {
    box values [expr {$x1 + $::ox}]um ${y1}um [expr {$x2 + $::ox}]um ${y2}um
}
proc T {n} { return [expr {$::tx($n) - $::ox}] }    ;# net n's trunk, in the row's own x
proc um {v} { return [expr {round($v * 200.0)}] }   ;# um to internal units (0.005 um)
proc m1 {x1 y1 x2 y2} { um_box $x1 $y1 $x2 $y2; paint m1 }
proc m2 {x1 y1 x2 y2} { um_box $x1 $y1 $x2 $y2; paint m2 }
proc m3 {x1 y1 x2 y2} { um_box $x1 $y1 $x2 $y2; paint m3 }
proc m4 {x1 y1 x2 y2} { um_box $x1 $y1 $x2 $y2; paint m4 }
proc v1 {x y} { um_box [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}]; sky130::via1_draw }
proc v2 {x y} { um_box [expr {$x-0.14}] [expr {$y-0.14}] [expr {$x+0.14}] [expr {$y+0.14}]; sky130::via2_draw }
proc v3 {x y} { um_box [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}]; sky130::via3_draw }
proc mc {x y} { um_box [expr {$x-0.085}] [expr {$y-0.085}] [expr {$x+0.085}] [expr {$y+0.085}]; sky130::mcon_draw }

# --- device cells: one generator call each, drawn at the cell's origin; gate contacts on top only.
proc mkdev {name type params} {
    load main_amp_$name -force
    box values 0 0 0 0
    set p [dict merge [sky130::${type}_defaults] {guard 0 topc 1 botc 0} $params]
    sky130::${type}_draw $p
}
# nfet: gate contact 0.275 um past the diffusion, the device drawn 0.155 um below its centre;
# pfet: 0.32 and 0.1775. Stripe k of an nf-finger device sits at x = (k - nf/2) (l + 0.29).
set nlk 16                                  ;# XMLK's units (main_amp.spice: m=16); N0's row is drawn from it
mkdev lk   sky130_fd_pr__nfet_01v8     [list w 4 l 1 nf $nlk]  ;# XMLK
mkdev dk   sky130_fd_pr__nfet_01v8     {w 4 l 1 nf 1 viagate 0}   ;# dummy of XMLK (XDK)
mkdev tr   sky130_fd_pr__nfet_01v8     {w 4 l 2 nf 1}      ;# XMTR
mkdev lr   sky130_fd_pr__nfet_01v8     {w 0.42 l 2 nf 1}   ;# XMLR
mkdev lj   sky130_fd_pr__nfet_01v8     {w 2 l 1 nf 2}      ;# XMLJ (diode) + XMLM
mkdev snk  sky130_fd_pr__nfet_01v8     {w 4 l 2 nf 16}     ;# one of the two sink rows, 16 fingers of the bias diode's 4/2
mkdev ld   sky130_fd_pr__nfet_01v8     {w 4 l 2 nf 10}     ;# XMLD, 10 fingers
mkdev dn   sky130_fd_pr__nfet_01v8     {w 4 l 2 nf 1 viagate 0}   ;# dummy of the sink rows (XDN) and of XMTR (XDR)
mkdev dl   sky130_fd_pr__nfet_01v8     {w 4 l 2 nf 1 viagate 0}   ;# dummy of the XMLD row (XDL)
mkdev cn   sky130_fd_pr__nfet_01v8     {w 8 l 0.5 nf 2}    ;# one unit pair of XM7 or XM8
mkdev pr   sky130_fd_pr__pfet_01v8_lvt {w 10 l 2 nf 4}     ;# XM1 + XM2, two 10/2 fingers each
mkdev dp   sky130_fd_pr__pfet_01v8_lvt {w 10 l 2 nf 1 viagate 0}  ;# dummy of the pair
mkdev lp   sky130_fd_pr__pfet_01v8     {w 2 l 1 nf 2}      ;# XMLP (diode) + XMLQ
mkdev lt   sky130_fd_pr__pfet_01v8     {w 0.7 l 1 nf 1}    ;# XMLT
mkdev cs   sky130_fd_pr__pfet_01v8_lvt {w 4 l 0.5 nf 2}    ;# XMCS
mkdev rp   sky130_fd_pr__pfet_01v8_lvt {w 4 l 0.5 nf 1}    ;# XMRP
mkdev cp   sky130_fd_pr__pfet_01v8_lvt {w 16 l 1 nf 2}     ;# one unit pair of XM11 or XM12
mkdev src  sky130_fd_pr__pfet_01v8_lvt {w 16 l 4 nf 16}    ;# XM9 + XM10, 8 fingers each
mkdev ds   sky130_fd_pr__pfet_01v8_lvt {w 16 l 4 nf 1 viagate 0}  ;# dummy of the source row (XDS) and of P4 (XDT)
mkdev off  sky130_fd_pr__pfet_01v8     {w 1 l 0.15 nf 1}   ;# XMOFF
mkdev tl   sky130_fd_pr__pfet_01v8_lvt {w 16 l 4 nf 4}     ;# four of XMT's eight 16/4 fingers (drawn twice)
mkdev td   sky130_fd_pr__pfet_01v8_lvt {w 16 l 4 nf 1}     ;# XMTD
mkdev ts   sky130_fd_pr__pfet_01v8     {w 0.42 l 0.15 nf 1} ;# XMTS
foreach {name w l} {cc 34 34 cx 18 18} {
    load main_amp_$name -force
    box values 0 0 0 0
    sky130::sky130_fd_pr__cap_mim_m3_1_draw \
        [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] [list w $w l $l]]
}
set lrx 24                                   ;# RX's length (main_amp.spice)
load main_amp_rx -force                     ;# RX, upright, in the kit's p+ guard ring (its body, VSS)
box values 0 0 0 0
sky130::sky130_fd_pr__res_high_po_1p41_draw \
    [dict merge [sky130::sky130_fd_pr__res_high_po_1p41_defaults] [list w 1.41 l $lrx guard 1]]
load $cell

# --- channel: one met3 trunk a net, 1.2 um pitch, right of the widest rows (N0, P3, P4).
set nets {VSS VIN TAIL FOLDA FOLDB VOUT MIRA OUT CASA CASB VBN VCN VBPL VCP FB VREF EN SNS RPL LX LP}
set xch 41.0
set i 0
foreach n $nets { set tx($n) [expr {$xch + 1.2 * $i}]; incr i }
set xchend [expr {$xch + 1.2 * ($i - 1)}]

# place a device cell: x = its centre, yb = its diffusion's bottom edge
proc place {name x yb w kind} {
    set sh [expr {$kind eq "n" ? 0.155 : 0.1775}]
    set yc [expr {$yb + $w / 2.0 + $sh}]
    set xa [expr {$x + $::ox}]
    box values [um $xa] [um $yc] [um $xa] [um $yc]
    getcell main_amp_$name child 0 0 parent [um $xa] [um $yc]
}
# gate contact centre of a device whose diffusion bottom is yb
proc pady {yb w kind} { return [expr {$yb + $w + ($kind eq "n" ? 0.275 : 0.32) + 0.085}] }
# bus level i (0 nearest the row) below a row whose diffusion bottom is yb: centre
proc busy {yb i} { return [expr {$yb - 0.55 - 0.9 * $i}] }
# source/drain stripe at x from inside the diffusion (top: yb + top) down to bus level i, via1 there
proc stripe {x yb i {hw 0.17} {top 0.5}} {
    set y [busy $yb $i]
    m1 [expr {$x - $hw}] [expr {$y - 0.2}] [expr {$x + $hw}] [expr {$yb + $top}]
    v1 $x $y
}
# bus of net n at level i from x1 to its trunk
proc bus {n yb i x1} {
    set y [busy $yb $i]
    m2 $x1 [expr {$y - 0.25}] [expr {[T $n] + 0.3}] [expr {$y + 0.25}]
    v2 [T $n] $y
}
# met1 line at y from x1 to net n's trunk, via1 + via2 there
proc tie1 {n y x1} {
    m1 $x1 [expr {$y - 0.17}] [expr {[T $n] + 0.3}] [expr {$y + 0.17}]
    v1 [T $n] $y
    v2 [T $n] $y
}
# met2 line at y from x1 to net n's trunk
proc tie2 {n y x1} {
    m2 $x1 [expr {$y - 0.25}] [expr {[T $n] + 0.3}] [expr {$y + 0.25}]
    v2 [T $n] $y
}
# dummy: li joins its gate contact to both stripes, the stripes go down to the rail's bus
proc dummy {name x yb w l kind i} {
    place $name $x $yb $w $kind
    set s [expr {($l + 0.29) / 2.0}]
    set py [pady $yb $w $kind]
    um_box [expr {$x - $s - 0.085}] [expr {$yb + $w - 0.6}] [expr {$x + $s + 0.085}] [expr {$py + 0.085}]
    paint li
    stripe [expr {$x - $s}] $yb $i
    stripe [expr {$x + $s}] $yb $i
}
# tap ring (centre line) and its tie: mcon on the ring's bottom side near its right end, met1 to the trunk
# (tie 0: no tie; a source stripe on the well's own net ties it where it crosses the bottom side)
proc ring {kind x1 y1 x2 y2 net {tie 1}} {
    um_box $x1 $y1 $x2 $y2
    if {$kind eq "p"} { sky130::subconn_guard_draw } else { sky130::nwell_draw }
    if {$tie} {
        mc [expr {$x2 - 0.6}] $y1
        tie1 $net $y1 [expr {$x2 - 0.8}]
    }
}
# enswitch: the wiring of a one-finger pfet switch placed at xo (XMOFF, XMTS), whose stripes are only 0.44 um
# apart: each stripe jogs outward on met1 (up to yb + top) to its own via onto bus il (left) or ir (right); the
# gate rises to a via and met2 to EN.
proc enswitch {xo yb w top il ir} {
    foreach s {-1 1} i [list $il $ir] {
        set xs [expr {$xo + $s * 0.22}]
        set xj [expr {$xo + $s * 0.75}]
        m1 [expr {$xs - 0.115}] [expr {$yb - 0.4}] [expr {$xs + 0.115}] [expr {$yb + $top}]
        m1 [expr {min($xs, $xj) - 0.115}] [expr {$yb - 0.6}] [expr {max($xs, $xj) + 0.17}] [expr {$yb - 0.3}]
        m1 [expr {$xj - 0.17}] [expr {[busy $yb $i] - 0.2}] [expr {$xj + 0.17}] [expr {$yb - 0.3}]
        v1 $xj [busy $yb $i]
    }
    set pyo [pady $yb $w p]
    m1 [expr {$xo - 0.18}] $pyo [expr {$xo + 0.18}] [expr {$pyo + 0.9}]
    v1 $xo [expr {$pyo + 0.9}]
    tie2 EN [expr {$pyo + 0.9}] [expr {$xo - 0.2}]
}
# diode: met1 from the top of the drain stripe at xs into the gate contact beside it at xg
proc diode {xs xg yb w kind} {
    m1 [expr {min($xs, $xg) - 0.17}] [expr {$yb + $w - 0.3}] [expr {max($xs, $xg) + 0.17}] [expr {[pady $yb $w $kind] + 0.17}]
}

# ============ N0: threshold sink XMLK (16 fingers 4/1), XMTR (4/2); XMLR; mirror XMLJ/XMLM ============
# XMLK, gates on VBL (VBN through XMLR), is one diffusion of nlk 4/1 fingers, stripes VSS LX VSS ... VSS,
# with 4/1 dummies (XDK, all VSS) at both ends. Right of it XMTR, one unit of the bias diode (4/2 on VBN,
# drain VBPL: the feed of the tail's diode XMTD), in its own diffusion (stripes VSS | VBPL) between XMLK's
# dummy and a 4/2 dummy of its own (XDR, all VSS) at the row's right end; its gate contact is tied apart.
# Left of them XMLR (0.42/2, gate VIN, VBN to VBL) and the excess mirror side by side in one diffusion of
# two 2/1 fingers, stripes LX | VSS | LP: the diode XMLJ, then XMLM on LP, same orientation.
# Buses: 0 VBL (local: XMLR's VBL stripe to a met2 riser up to XMLK's gate bar), 1 VSS, 2 LX,
# 3 LP, 4 VBN, 5 VBPL, 6 VIN (XMLR's gate). The row is drawn leftward from its right end; its ring runs
# on left under RX, whose guard ring it ties.
set p 2.29                                  ;# stripe pitch at l 2
set p1 1.29                                 ;# stripe pitch at l 1 (XMLK)
set p4 4.29                                 ;# stripe pitch at l 4 (P3, P4)
set ox 6.5
set r0 0.0
set yb [expr {$r0 + 1.6 + 5.4}]
set xdr 30.405                              ;# XDR; 0.635 um between the stripes of neighbouring diffusions
set xtr [expr {$xdr - 0.635 - $p}]          ;# XMTR
set e [expr {($nlk + 1) / 2.0 * $p1 + 0.635}]   ;# XMLK's centre to its dummies
set xlk [expr {$xtr - $p / 2.0 - 0.635 - $p1 / 2.0 - $e}]
place lk $xlk $yb 4 n
for {set k 0} {$k <= $nlk} {incr k} {
    set x [expr {$xlk + ($k - $nlk / 2.0) * $p1}]
    if {$k % 2} { stripe $x $yb 2 } else { stripe $x $yb 1 }
}
foreach x [list [expr {$xlk - $e}] [expr {$xlk + $e}]] { dummy dk $x $yb 4 1 n 1 }   ;# XDK
place tr $xtr $yb 4 n
stripe [expr {$xtr - $p / 2.0}] $yb 1
stripe [expr {$xtr + $p / 2.0}] $yb 5
dummy dn $xdr $yb 4 2 n 1                   ;# XDR
set py [pady $yb 4 n]
set xv [expr {$xlk - $e - $p1 / 2.0 - 0.85}]   ;# VBL's met2 riser, between XMLR and the left dummy
m1 [expr {$xv - 0.3}] [expr {$py - 0.17}] [expr {$xlk + ($nlk - 1) / 2.0 * $p1 + 0.5}] [expr {$py + 0.17}]   ;# XMLK's gate bar
v1 $xv $py
m2 [expr {$xv - 0.25}] [expr {[busy $yb 0] - 0.25}] [expr {$xv + 0.25}] [expr {$py + 0.25}]
tie1 VBN $py [expr {$xtr - 0.3}]            ;# XMTR's gate
set xlr [expr {$xv - 0.8 - $p / 2.0}]       ;# XMLR: VBN left, VBL right, gate down to the VIN bus
place lr $xlr $yb 0.42 n
stripe [expr {$xlr + $p / 2.0}] $yb 0 0.17 0.3    ;# 0.42 um wide: the stripe stops below the gate contact
m2 [expr {$xlr + $p / 2.0 - 0.3}] [expr {[busy $yb 0] - 0.25}] [expr {$xv + 0.25}] [expr {[busy $yb 0] + 0.25}]
stripe [expr {$xlr - $p / 2.0}] $yb 4 0.17 0.3
m1 [expr {$xlr - 0.17}] [expr {[busy $yb 6] - 0.2}] [expr {$xlr + 0.17}] [pady $yb 0.42 n]
v1 $xlr [busy $yb 6]
set xj [expr {$xlr - $p / 2.0 - 0.9 - 1.935}]  ;# XMLJ/XMLM
place lj [expr {$xj - $p1 / 2.0}] $yb 2 n   ;# its stripes where a three-finger row's first three were
foreach k {0 1 2} i {2 1 3} { stripe [expr {$xj + ($k - 1.5) * $p1}] $yb $i }
diode [expr {$xj - 1.935}] [expr {$xj - 1.29}] $yb 2 n
set pyj [pady $yb 2 n]
m1 [expr {$xj - 1.935}] [expr {$pyj - 0.17}] [expr {$xj}] [expr {$pyj + 0.17}]
bus VSS  $yb 1 [expr {$xj - 0.945}]
bus LX   $yb 2 [expr {$xj - 2.235}]
bus LP   $yb 3 [expr {$xj + 0.345}]
bus VBN  $yb 4 [expr {$xlr - $p / 2.0 - 0.3}]
bus VBPL $yb 5 [expr {$xtr + $p / 2.0 - 0.3}]
bus VIN  $yb 6 [expr {$xlr - 0.3}]
ring p -56.1 $r0 32.9 [expr {$py + 0.9}] VSS
set xn0 [expr {-56.1 + $ox}]
set yn0 [expr {$py + 0.9}]                  ;# N0's ring top, where RX's guard ring is tied
set r0 [expr {$py + 0.9 + 2.0}]

# ============ N1: sinks XM5 (A, FOLDA) / XM6 (B, FOLDB), two rows of 16 fingers 4/2, dummies ============
# The bias diode's own geometry, so the mirror ratio is the finger count (design review of the drawn core,
# F4). Two 16-finger rows (one diffusion each) share a ring. In each row the 17 stripes are sources on VSS
# (even, both ends included) and eight drains between (odd, two fingers each), which alternate: row a
# A B A B A B A B, row b its mirror B A B A B A B A; so each row holds 8 fingers of each device and both
# devices have their centroid at the rows' centre, 16 fingers each. Buses below each row: 0 VSS,
# 1 FOLDA, 2 FOLDB; gate bar (VBN) over each row's gate contacts. Dummies (XDN, all VSS) at both ends
# of both rows, 1.75 um from the end stripes. The widest rows with N0 and P3: no shift.
set ox 0.0
set yb [expr {$r0 + 1.6 + 1.8}]
set xe [expr {8 * $p}]                     ;# end stripes
foreach first {A B} {
    place snk 0 $yb 4 n
    for {set k 0} {$k <= 16} {incr k} {
        set x [expr {($k - 8) * $p}]
        set d [expr {(($k / 2) % 2 == 0) == ($first eq "A") ? 1 : 2}]
        if {$k % 2} { stripe $x $yb $d } else { stripe $x $yb 0 }
    }
    foreach x [list [expr {-$xe - 1.75}] [expr {$xe + 1.75}]] { dummy dn $x $yb 4 2 n 0 }
    set py [pady $yb 4 n]
    tie1 VBN $py [expr {-$xe - 0.23}]     ;# gate bar over the row's gate contacts
    bus VSS   $yb 0 [expr {-$xe - 3.325}]
    bus FOLDA $yb 1 [expr {-$xe + $p - 0.3}]
    bus FOLDB $yb 2 [expr {-$xe + $p - 0.3}]
    set yb [expr {$py + 3.4}]
}
ring p [expr {-$xe - 4.425}] $r0 [expr {$xe + 4.425}] [expr {$py + 0.9}] VSS
set r0 [expr {$py + 0.9 + 2.0}]

# ============ N2: cascodes XM7 (A: FOLDA -> MIRA) and XM8 (B: FOLDB -> OUT), units A B B A ============
# Each unit is two 8/0.5 fingers sharing the source stripe; buses: 0 FOLDA, 1 FOLDB, 2 MIRA, 3 OUT,
# and for XMLD (ten 4/2 fingers, drains RPL, sources VSS, gates VBN; dummies on VSS at both ends)
# 4 VSS, 6 RPL; 5 VOUT carries XCC's bottom plate to the channel. FOLDB, OUT and VOUT run on left from
# here to the capacitors.
set ox 3.4
set yb [expr {$r0 + 1.6 + 5.4}]
set ybn2 $yb
set ux {-3.9 -1.3 1.3 3.9}
foreach x $ux u {A B B A} {
    place cn $x $yb 8 n
    if {$u eq "A"} { set si 0; set di 2 } else { set si 1; set di 3 }
    stripe $x $yb $si
    stripe [expr {$x - 0.79}] $yb $di
    stripe [expr {$x + 0.79}] $yb $di
}
set xld 19.7
place ld $xld $yb 4 n
for {set k 0} {$k <= 10} {incr k} {
    set x [expr {$xld + ($k - 5) * $p}]
    if {$k % 2} { stripe $x $yb 4 } else { stripe $x $yb 6 }
}
foreach x {6.5 32.9} { dummy dl $x $yb 4 2 n 4 }   ;# XDL
tie1 VBN [pady $yb 4 n] 8.3               ;# XMLD's gate bar, below the cascodes' one
set py [pady $yb 8 n]
tie1 VCN $py -4.8
bus RPL   $yb 6 [expr {$xld - 5 * $p - 0.3}]
set xr(FOLDB) -5.5                        ;# met3 risers to the capacitors, left of the ring
set xr(OUT)   -7.0
set xr(VOUT)  -8.5
bus FOLDA $yb 0 -4.9
bus FOLDB $yb 1 [expr {$xr(FOLDB) - 0.3}]
bus MIRA  $yb 2 -4.9
bus OUT   $yb 3 [expr {$xr(OUT) - 0.3}]
bus VSS   $yb 4 5.0
bus VOUT  $yb 5 [expr {$xr(VOUT) - 0.3}]
foreach n {FOLDB OUT VOUT} i {1 3 5} { v2 $xr($n) [busy $yb $i]; set yr($n) [busy $yb $i] }
set xn2 $ox
ring p -6.0 $r0 35.2 [expr {$py + 0.9}] VSS
set r0 [expr {$py + 0.9 + 3.0}]

# ============ P1: input pair XM1 (A: FB, FOLDA) / XM2 (B: VREF, FOLDB), fingers A B B A ============
# One diffusion, four 10/2 fingers: drains A | B B | A, sources (TAIL) between; dummies (all TAIL)
# at both ends; n-well on TAIL. Buses: 0 TAIL, 1 FOLDA, 2 FOLDB (3 LP, 5 OUT: XMLP/XMLQ; 6 VBPL: XMLT).
# A gates (outer fingers): via1 to a met2 bar at the contact row; B gates (inner): met1 bar, met1
# stem up, met2 bar 1.2 um higher. Right of it the current limit's pfet mirror XMLP/XMLQ (2/1 each, side by
# side in one diffusion, stripes LP | VIN | OUT, XMLP the diode) in its own n-well on VIN, which its
# source stripe ties; LP on bus 3, XMLQ's drain on bus 5 (below the ring's VIN tie) to OUT's trunk.
# XMLT (0.7/1) right of XMLQ in the same well and orientation, in its own diffusion (stripes VBPL | VIN),
# its top level with theirs so that one gate bar (LP) runs over all three gates; its source stripe ties
# the ring as XMLP/XMLQ's does, its drain runs down past the ring to bus 6 and on to VBPL's trunk.
set ox 14.4
set yb [expr {$r0 + 1.6 + 2.7}]
place pr 0 $yb 10 p
foreach k {0 1 2 3 4} {
    set x [expr {($k - 2) * $p}]
    if {$k % 2} { stripe $x $yb 0 } elseif {$k == 2} { stripe $x $yb 2 } else { stripe $x $yb 1 }
}
foreach x {-6.35 6.35} { dummy dp $x $yb 10 2 p 0 }
set py [pady $yb 10 p]
v1 -3.435 $py
v1  3.435 $py
tie2 FB $py -3.6
m1 -1.3 [expr {$py - 0.12}] 1.3 [expr {$py + 0.12}]
m1 -0.17 $py 0.17 [expr {$py + 1.2}]
v1 0 [expr {$py + 1.2}]
tie2 VREF [expr {$py + 1.2}] -0.3
bus TAIL  $yb 0 -8.8
bus FOLDA $yb 1 -5.0
bus FOLDB $yb 2 -1.0
# pair ring (TAIL): tied at its left side to the TAIL bus
set prt [expr {$py + 2.0}]
um_box -8.6 [expr {$yb - 3.4}] 8.6 $prt
sky130::nwell_draw
mc -8.6 [busy $yb 0]
v1 -8.6 [busy $yb 0]
# XMLP/XMLQ, XMLT
set xt 17.6
place lp $xt $yb 2 p
stripe [expr {$xt - 1.29}] $yb 3
stripe [expr {$xt + 1.29}] $yb 5
m1 [expr {$xt - 0.17}] [expr {$yb - 4.5}] [expr {$xt + 0.17}] [expr {$yb + 0.5}]
mc $xt [expr {$yb - 4.3}]
diode [expr {$xt - 1.29}] [expr {$xt - 0.645}] $yb 2 p
set pyt [pady $yb 2 p]
set xlt [expr {$xt + 1.29 + 0.635 + 0.645}]   ;# XMLT; 0.635 um between its stripe and XMLQ's drain
place lt $xlt [expr {$yb + 1.3}] 0.7 p
stripe [expr {$xlt - 0.645}] $yb 6 0.17 1.8
m1 [expr {$xlt + 0.475}] [expr {$yb - 4.5}] [expr {$xlt + 0.815}] [expr {$yb + 1.8}]
mc [expr {$xlt + 0.645}] [expr {$yb - 4.3}]
m1 [expr {$xt - 1.29}] [expr {$pyt - 0.17}] $xlt [expr {$pyt + 0.17}]
bus LP $yb 3 [expr {$xt - 1.59}]
bus OUT $yb 5 [expr {$xt + 0.99}]
bus VBPL $yb 6 [expr {$xlt - 0.945}]
ring n [expr {$xt - 2.8}] [expr {$yb - 4.3}] [expr {$xlt + 2.155}] [expr {$pyt + 0.9}] VIN
set r0 [expr {$prt + 3.0}]

# ============ P2: pfet cascodes XM11 (A: CASA -> MIRA) and XM12 (B: CASB -> OUT), units A B B A ====
# Each unit is two 16/1 fingers sharing the source stripe; buses: 0 CASA, 1 CASB, 2 MIRA, 3 OUT.
# Own n-well ring on VIN: the 16 um fingers need an n-tap within 15 um (LU.3).
set ox 31.0
set yb [expr {$r0 + 1.6 + 2.7}]
set rp2 $r0
foreach x {-5.1 -1.7 1.7 5.1} u {A B B A} {
    place cp $x $yb 16 p
    if {$u eq "A"} { set si 0; set di 2 } else { set si 1; set di 3 }
    stripe $x $yb $si
    stripe [expr {$x - 1.29}] $yb $di
    stripe [expr {$x + 1.29}] $yb $di
}
set py [pady $yb 16 p]
tie1 VCP $py -6.3
bus CASA $yb 0 -6.6
bus CASB $yb 1 -6.6
bus MIRA $yb 2 -6.6
bus OUT  $yb 3 -6.6
ring n -7.6 $rp2 7.6 [expr {$py + 0.9}] VIN
set r0 [expr {$py + 0.9 + 2.0}]
set rp3 $r0

# ============ P2b: the current limit's replica XMRP and cascode XMCS, left of P2, own n-wells ============
# XMCS (two 4/0.5 lvt fingers, stripes LX | SNS | LX, n-well on SNS) beside the replica it copies, XMRP
# (one 4/0.5 lvt finger, stripes RPL | VOUT, n-well on VOUT), same orientation, one gate bar (RPL) over
# both. Each source stripe ties its own ring where it crosses the ring's bottom side. Buses: 0 RPL (the
# gate bar's too, by a met2 riser between the wells: XMRP is the diode), 1 SNS, 2 LX, 3 VOUT; they run
# right through P2's diffusion band, where no other met2 runs, to the channel.
set ox 0.0
set xc 12.6
set xrp 19.0
set ybc [expr {$yb + 6.0}]
place cs $xc $ybc 4 p
place rp $xrp $ybc 4 p
foreach k {0 1 2} i {2 1 2} { stripe [expr {$xc + ($k - 1) * 0.79}] $ybc $i }
stripe [expr {$xrp - 0.395}] $ybc 0
stripe [expr {$xrp + 0.395}] $ybc 3
mc $xc [busy $ybc 1]
mc [expr {$xrp + 0.395}] [busy $ybc 3]
set pyc [pady $ybc 4 p]
set xm [expr {($xc + $xrp) / 2.0}]
m1 [expr {$xc - 0.6}] [expr {$pyc - 0.17}] [expr {$xrp + 0.3}] [expr {$pyc + 0.17}]
v1 $xm $pyc
m2 [expr {$xm - 0.25}] [expr {[busy $ybc 0] - 0.25}] [expr {$xm + 0.25}] [expr {$pyc + 0.25}]
bus RPL  $ybc 0 [expr {$xm - 0.25}]
bus SNS  $ybc 1 [expr {$xc - 0.3}]
bus LX   $ybc 2 [expr {$xc - 1.09}]
bus VOUT $ybc 3 [expr {$xrp + 0.095}]
ring n [expr {$xc - 2.2}] [busy $ybc 1] [expr {$xc + 2.2}] [expr {$pyc + 0.9}] SNS 0
ring n [expr {$xrp - 2.2}] [busy $ybc 3] [expr {$xrp + 2.2}] [expr {$pyc + 0.9}] VOUT 0

# ============ P3: pfet sources XM9 (A: CASA) / XM10 (B: CASB) interdigitated, dummies, XMOFF ========
# One 16-finger diffusion: drain stripes A B A B A B A B A (A: both ends and three shared, B: four
# shared), sources between them on VIN; dummies (all VIN) at both ends. Gates on MIRA.
# Buses: 0 VIN, 1 CASA, 2 CASB, 3 OUT (XMOFF). XMOFF (EN low pulls OUT to VIN) at the left end.
set ox -1.4
set yb [expr {$r0 + 1.6 + 2.7}]
place src 0 $yb 16 p
for {set k 0} {$k <= 16} {incr k} {
    set x [expr {($k - 8) * $p4}]
    if {$k % 2} { stripe $x $yb 0 } elseif {($k / 2) % 2 == 0} { stripe $x $yb 1 } else { stripe $x $yb 2 }
}
foreach x {-37.1 37.1} { dummy ds $x $yb 16 4 p 0 }
set py [pady $yb 16 p]
tie1 MIRA $py -35.0
# XMOFF: stripes 0.44 um apart, so each jogs outward on met1 before its wide stripe and via
set xo -42.0
place off $xo $yb 1 p
enswitch $xo $yb 1 0.5 3 0
bus VIN  $yb 0 -43.2
bus CASA $yb 1 -34.8
bus CASB $yb 2 -34.8
bus OUT  $yb 3 -43.2
ring n -44.4 $rp3 40.0 [expr {$py + 0.9}] VIN
set r0 [expr {$py + 0.9 + 2.0}]

# ============ P4: tail XMT (eight 16/4 lvt fingers) either side of its diode XMTD, dummies, XMTS ========
# XMT's eight fingers and XMTD, all 16/4 lvt with gates on VBPL, in one row and one orientation: two
# four-finger diffusions (stripes VIN TAIL VIN TAIL VIN) either side of XMTD's own (VIN | VBPL), so the
# diode sits at the row's centroid; dummies (XDT, all VIN) at both ends. One gate bar (VBPL) over all
# nine: XMTD is the diode through its drain's bus and the bar's trunk. XMTS (EN low pulls VBPL to VIN)
# at the left end, wired as XMOFF. Buses: 0 VIN, 1 TAIL, 2 VBPL. Own n-well ring on VIN (LU.3).
set ox 13.0
set yb [expr {$r0 + 1.6 + 2.7}]
place td 0 $yb 16 p
stripe -2.145 $yb 0
stripe 2.145 $yb 2
foreach xg {-11.36 11.36} {
    place tl $xg $yb 16 p
    for {set k 0} {$k <= 4} {incr k} { stripe [expr {$xg + ($k - 2) * $p4}] $yb [expr {$k % 2}] }
}
foreach x {-22.72 22.72} { dummy ds $x $yb 16 4 p 0 }   ;# XDT
set py [pady $yb 16 p]
tie1 VBPL $py -19.8
set xo -27.0
place ts $xo $yb 0.42 p
enswitch $xo $yb 0.42 0.3 2 0
bus VIN  $yb 0 [expr {$xo + 0.45}]
bus TAIL $yb 1 -20.3
bus VBPL $yb 2 [expr {$xo - 1.05}]
ring n -28.6 $r0 26.3 [expr {$py + 0.9}] VIN
set ytop [expr {$py + 0.9}]

# ============ channel trunks (met3, full height) and port labels ============
set ox 0.0
foreach n $nets {
    m3 [expr {$tx($n) - 0.2}] -0.5 [expr {$tx($n) + 0.2}] [expr {$ytop + 0.5}]
}

# ============ MIM capacitors left of N2, P1 and P2 ============
# XCC 34 x 34 (top plate FOLDB, bottom plate VOUT) below, XCX 18 x 18 (top OUT, bottom FOLDX) above,
# 3 um apart; RX in series with XCX (FOLDX to FOLDB) upright left of XCC. N2's FOLDB, OUT and VOUT
# buses end in via2s on three met3 risers just left of N2's ring (x -2.1, -3.6, -5.1). XCC's bottom
# plate is reached on met3 from the right, XCX's from RX on the left; top plates on met4 from the gap
# between the two (the bottom plates' own met4 contact strips run down their right sides).
foreach n {FOLDB OUT VOUT} { set xr($n) [expr {$xr($n) + $xn2}] }
set xcr -9.0                                ;# right edge of both capacitor cells
set ycc [expr {$yr(VOUT) + 17.2}]           ;# XCC's centre: its plate starts at VOUT's bus
set ycx [expr {$ycc + 17.2 + 3.0 + 9.2}]    ;# XCX's centre
getcell main_amp_cc child 0 0 parent [um [expr {$xcr - 17.93}]] [um $ycc]
puts "main_amp: XCX top [expr {$ycx + 10.0}], P3 ring bottom $rp3"
getcell main_amp_cx child 0 0 parent [um [expr {$xcr - 9.93}]] [um $ycx]
set yg1 [expr {$ycc + 17.2 + 1.0}]          ;# FOLDB's met4 line in the gap, down into XCC's top plate
set yg2 [expr {$ycc + 17.2 + 2.0}]          ;# OUT's met4 line in the gap, up into XCX's top plate
# VOUT: riser to the middle of XCC, met3 into its bottom plate (right side)
m3 [expr {$xr(VOUT) - 0.25}] [expr {$yr(VOUT) - 0.25}] [expr {$xr(VOUT) + 0.25}] [expr {$ycc + 0.5}]
m3 [expr {$xcr - 0.5}] [expr {$ycc - 0.5}] [expr {$xr(VOUT) + 0.25}] [expr {$ycc + 0.5}]
# OUT: riser up to the gap, via3, met4 left and up into XCX's top plate
m3 [expr {$xr(OUT) - 0.25}] [expr {$yr(OUT) - 0.25}] [expr {$xr(OUT) + 0.25}] [expr {$yg2 + 0.25}]
v3 $xr(OUT) $yg2
m4 [expr {$xcr - 9.0}] [expr {$yg2 - 0.25}] [expr {$xr(OUT) + 0.25}] [expr {$yg2 + 0.25}]
m4 [expr {$xcr - 9.0}] [expr {$yg2 - 0.25}] [expr {$xcr - 8.0}] [expr {$ycx - 8.0}]
# FOLDB: riser up to the gap, via3, met4 left and down into XCC's top plate
m3 [expr {$xr(FOLDB) - 0.25}] [expr {$yr(FOLDB) - 0.25}] [expr {$xr(FOLDB) + 0.25}] [expr {$yg1 + 0.25}]
v3 $xr(FOLDB) $yg1
m4 [expr {$xcr - 12.0}] [expr {$yg1 - 0.25}] [expr {$xr(FOLDB) + 0.25}] [expr {$yg1 + 0.25}]
m4 [expr {$xcr - 12.0}] [expr {$ycc + 8.0}] [expr {$xcr - 11.0}] [expr {$yg1 + 0.25}]

# RX (res_high_po 1.41 x lrx, FOLDX to FOLDB) upright beside the capacitors, left of XCC: its top end
# (FOLDX) by via1, via2 and met3 right into XCX's bottom plate above XCC; its bottom end (FOLDB), beside
# XCC's top plate, by via1 to via3 and met4 straight right into it. Its guard ring (VSS) by met1 down to N0's ring.
set xrx [expr {$xcr - 35.86 - 1.0 - 1.48}]
set yt [expr {$ycc + 20.8}]                 ;# top end's contact, between XCC and XCX
set hrx [expr {$lrx / 2.0 + 1.0}]          ;# RX's centre to its end contacts
set yrx [expr {$yt - $hrx}]
set yrb [expr {$yrx - $hrx}]
getcell main_amp_rx child 0 0 parent [um $xrx] [um $yrx]
v1 $xrx $yt
v2 $xrx $yt
m3 [expr {$xrx - 0.3}] [expr {$yt - 0.3}] [expr {$xcr - 19.36}] [expr {$yt + 0.3}]
v1 $xrx [expr {$yrb - 0.5}]
m2 [expr {$xrx - 0.3}] [expr {$yrb - 0.8}] [expr {$xrx + 0.3}] [expr {$yrb + 0.3}]
v2 $xrx $yrb
m3 [expr {$xrx - 0.3}] [expr {$yrb - 0.3}] [expr {$xrx + 0.3}] [expr {$yrb + 0.9}]
v3 $xrx [expr {$yrb + 0.6}]
m4 [expr {$xrx - 0.3}] [expr {$yrb + 0.3}] [expr {$xcr - 35.0}] [expr {$yrb + 0.9}]
um_box [expr {$xrx - 1.355}] [expr {$yrx - $hrx - 0.5}] [expr {$xrx - 1.185}] [expr {$yrx - $hrx + 4.5}]
sky130::mcon_draw vert
m1 [expr {$xrx - 1.44}] [expr {$yn0 - 0.2}] [expr {$xrx - 1.10}] [expr {$yrx - $hrx + 4.5}]
mc [expr {$xrx - 1.27}] $yn0
puts "main_amp: RX at $xrx, N0 ring from $xn0, RX bottom [expr {$yrx - $hrx - 1.9}], N0 top $yn0"

# --- ports, labelled on their met3 trunks in the top cell, in the schematic's order
set k 1
foreach n {VIN VSS FB VREF OUT VOUT VBN VCN VCP EN SNS} {
    um_box [expr {$tx($n) - 0.2}] $ytop [expr {$tx($n) + 0.2}] [expr {$ytop + 0.4}]
    label $n c metal3
    port make $k
    incr k
}

select top cell
puts "main_amp: bounding box [box values] (internal units)"
gds write $cell.gds
quit -noprompt
