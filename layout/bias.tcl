# bias: the reference diodes and mirrors of tobulkldo, drawn in Magic from the kit's generators.
# Run by `make -C layout bias` in build/layout; writes bias.gds there and quits.
# Floor plan (um), two rows, each in its own tap ring, left of a channel of vertical met3 trunks (one a net):
#   N  (p+ ring, VSS): dummy 4/2 | XMN1 and XMNR (one diffusion of two 4/2 fingers sharing the VSS source
#      stripe) | XMN3 (2/2) | dummy 2/2 | the long diode XMCN (0.5/4) and VCN's gate capacitor XCVN (3/3)
#      beside it | the EN switch XSWN and the inverter's XIEN_N.
#   P  (n-well ring, VIN): dummy 4/1 | XMPD (4/1 diode) | XMP2 (2/1) | dummy 2/1 | the long diode XMCP
#      (0.5/2) | the EN switch XSWP and the inverter's XIEN_P.
# Every device has its source on the left (XMN1, sharing XMNR's source, is the mirror image), all in one
# orientation. The mirrors (XMN1 and XMN3 of XMNR; XMP2 of XMPD) are not one width, so they cannot
# share one diffusion finger for finger: the equal pair XMN1/XMNR shares one, the half units sit beside it.
# Each device is a child cell drawn by the kit's generator, gate contacts on top only. Each source/drain
# stripe runs down on met1 to its net's met2 bus below the row, each gate contact up on met1 to its net's
# met2 track above the row (one level a net); buses and tracks run right to the channel, where a via2 joins
# them to the net's trunk. Diodes close through their trunk (drain bus and gate track on one net).
set cell bias
load $cell -force
snap internal
box values 0 0 0 0

proc um {v} { return [expr {round($v * 200.0)}] }   ;# um to internal units (0.005 um)
proc um_box {x1 y1 x2 y2} { box values [um $x1] [um $y1] [um $x2] [um $y2] }
proc m1 {x1 y1 x2 y2} { um_box $x1 $y1 $x2 $y2; paint m1 }
proc m2 {x1 y1 x2 y2} { um_box $x1 $y1 $x2 $y2; paint m2 }
proc m3 {x1 y1 x2 y2} { um_box $x1 $y1 $x2 $y2; paint m3 }
proc v1 {x y} { um_box [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}]; sky130::via1_draw }
proc v2 {x y} { um_box [expr {$x-0.14}] [expr {$y-0.14}] [expr {$x+0.14}] [expr {$y+0.14}]; sky130::via2_draw }
proc mc {x y} { um_box [expr {$x-0.085}] [expr {$y-0.085}] [expr {$x+0.085}] [expr {$y+0.085}]; sky130::mcon_draw }

set N  sky130_fd_pr__nfet_01v8
set PL sky130_fd_pr__pfet_01v8_lvt
set P  sky130_fd_pr__pfet_01v8

# --- channel: one met3 trunk a net, 1.2 um pitch, right of both rows (x fixed here, checked below)
set nets {VSS VIN IBIAS VBP VCN VCP EN ENB}
set xch 31.6
set i 0
foreach n $nets { set tx($n) [expr {$xch + 1.2 * $i}]; incr i }

# place a device: one generator call in its own child cell, x its centre, yb its diffusion's bottom edge.
# nfet: device drawn 0.155 um below its centre, gate contact centre 0.36 um past the diffusion; pfet 0.1775
# and 0.405 (as in main_amp). Stripe k of an nf-finger device lies at x + (k - nf/2) (l + 0.29).
proc place {name type w l nf x yb} {
    global cell
    set kind [expr {[string match *nfet* $type] ? "n" : "p"}]
    load ${cell}_$name -force
    box values 0 0 0 0
    sky130::${type}_draw [dict merge [sky130::${type}_defaults] \
        [list w $w l $l nf $nf guard 0 topc 1 botc 0]]
    load $cell
    set yc [expr {$yb + $w / 2.0 + ($kind eq "n" ? 0.155 : 0.1775)}]
    box values [um $x] [um $yc] [um $x] [um $yc]
    getcell ${cell}_$name child 0 0 parent [um $x] [um $yc]
}
proc pady {yb w kind} { return [expr {$yb + $w + ($kind eq "n" ? 0.36 : 0.405)}] }

# A row: devices left to right, 1.0 um from one device's last stripe to the next one's first (0.71 um of
# diffusion space). specs: name type w l nf stripes gates, seven items a device; a device named XD* is a
# dummy, its gate contact joined to both stripes on li and every terminal on the row's rail.
# sd and gt: the nets' bus levels below the row (0 nearest) and track levels above it.
# Returns {x of the leftmost diffusion edge, x of the rightmost, y of the lowest bus, y of the top track}.
proc row {kind yb x0 specs sd gt} {
    global tx
    set x $x0
    set wmax 0
    foreach {nm ty w l nf st gs} $specs { set wmax [expr {max($wmax, $w)}] }
    set gy0 [expr {$yb + $wmax + ($kind eq "n" ? 0.36 : 0.405) + 0.75}]
    array set lo {}
    set first 1
    foreach {nm ty w l nf st gs} $specs {
        set pitch [expr {$l + 0.29}]
        if {!$first} { set x [expr {$x + 1.0}] }
        set xc [expr {$x + $nf * $pitch / 2.0}]
        if {$first} { set xl [expr {$x - 0.3}]; set first 0 }
        place $nm $ty $w $l $nf $xc $yb
        set top [expr {min(0.5, $w * 0.6)}]
        # source/drain stripes down to their bus (0.23 um of met1, as the generator's)
        for {set k 0} {$k <= $nf} {incr k} {
            set xs [expr {$xc + ($k - $nf / 2.0) * $pitch}]
            set n [lindex $st $k]
            set yy [expr {$yb - 0.55 - 0.9 * [lsearch $sd $n]}]
            m1 [expr {$xs - 0.115}] [expr {$yy - 0.13}] [expr {$xs + 0.115}] [expr {$yb + $top}]
            v1 $xs $yy
            if {![info exists lo($n,sd)] || $xs < $lo($n,sd)} { set lo($n,sd) $xs }
        }
        set py [pady $yb $w $kind]
        if {[string match XD* $nm]} {
            # dummy: li from below the stripes' top over the gate contact, all one net
            um_box [expr {$xc - $pitch / 2.0 - 0.085}] [expr {$yb + $w - min(0.6, $w / 2.0)}] \
                   [expr {$xc + $pitch / 2.0 + 0.085}] [expr {$py + 0.085}]
            paint li
        } else {
            # gate contacts up to their track
            for {set f 0} {$f < $nf} {incr f} {
                set xg [expr {$xc + ($f + 0.5 - $nf / 2.0) * $pitch}]
                set n [lindex $gs $f]
                set yy [expr {$gy0 + 0.9 * [lsearch $gt $n]}]
                m1 [expr {$xg - 0.115}] $py [expr {$xg + 0.115}] [expr {$yy + 0.13}]
                v1 $xg $yy
                if {![info exists lo($n,g)] || $xg < $lo($n,g)} { set lo($n,g) $xg }
            }
        }
        set x [expr {$xc + $nf * $pitch / 2.0}]
    }
    # buses and tracks: met2, 0.5 um tall, from the net's leftmost stripe or contact to its trunk
    foreach key [array names lo] {
        lassign [split $key ,] n k
        if {$k eq "sd"} {
            set yy [expr {$yb - 0.55 - 0.9 * [lsearch $sd $n]}]
        } else {
            set yy [expr {$gy0 + 0.9 * [lsearch $gt $n]}]
        }
        m2 [expr {$lo($key) - 0.25}] [expr {$yy - 0.25}] [expr {$tx($n) + 0.3}] [expr {$yy + 0.25}]
        v2 $tx($n) $yy
    }
    return [list $xl [expr {$x + 0.3}] [expr {$yb - 0.55 - 0.9 * ([llength $sd] - 1)}] \
                [expr {$gy0 + 0.9 * ([llength $gt] - 1)}]]
}
# tap ring (centre line) 1 um outside a row's extent, tied by an mcon on its bottom side near its right
# end and met1 from there to the trunk of its net
proc ring {kind ext net} {
    global tx xch
    lassign $ext xl xr yl yt
    set x1 [expr {$xl - 1.0}]; set x2 [expr {$xr + 1.0}]
    set y1 [expr {$yl - 1.0}]; set y2 [expr {$yt + 1.0}]
    um_box $x1 $y1 $x2 $y2
    if {$kind eq "p"} { sky130::subconn_guard_draw } else { sky130::nwell_draw }
    mc [expr {$x2 - 0.6}] $y1
    m1 [expr {$x2 - 0.8}] [expr {$y1 - 0.17}] [expr {$tx($net) + 0.3}] [expr {$y1 + 0.17}]
    v1 $tx($net) $y1
    v2 $tx($net) $y1
    if {$x2 > $xch - 1.0} { error "row reaches the channel" }
    return [list $y1 $y2]
}

# ============ N: nfet references, mirrors, XMCN, XCVN and the switches (p+ ring, VSS) ============
# XMNR the diode (4/2, the unit of every nfet mirror in the regulator), XMN1 its 1:1 copy for the pfet
# reference, sharing its source stripe; XMN3 (2/2, half a unit) beside XMNR; 4/2 and 2/2 dummies at the
# row's ends so that every unit sees a like neighbour. XMCN (0.5/4) and XCVN (3/3, gate VCN, the rest VSS)
# beside them, then the 0.42/0.15 switches. Buses: 0 VSS, 1 IBIAS, 2 VBP, 3 VCP, 4 VCN, 5 ENB;
# tracks: 0 IBIAS, 1 VCN, 2 ENB, 3 EN.
set ybn 5.0
set extn [row n $ybn 2.0 [list \
    XDN1   $N 4    2    1 {VSS VSS}       {VSS} \
    XMN1R  $N 4    2    2 {VBP VSS IBIAS} {IBIAS IBIAS} \
    XMN3   $N 2    2    1 {VSS VCP}       {IBIAS} \
    XDN2   $N 2    2    1 {VSS VSS}       {VSS} \
    XMCN   $N 0.5  4    1 {VSS VCN}       {VCN} \
    XCVN   $N 3    3    1 {VSS VSS}       {VCN} \
    XSWN   $N 0.42 0.15 1 {VSS IBIAS}     {ENB} \
    XIEN_N $N 0.42 0.15 1 {VSS ENB}       {EN}] \
    {VSS IBIAS VBP VCP VCN ENB} {IBIAS VCN ENB EN}]
lassign [ring p $extn VSS] ybot ytn

# ============ P: pfet reference, its copy, XMCP and the switches (n-well ring, VIN) ============
# XMPD the diode (4/1 lvt, the unit of bulk_amp's VBP mirror), XMP2 (2/1 lvt, half a unit) beside it,
# 4/1 and 2/1 lvt dummies at the ends; XMCP (0.5/2 lvt) beside them, then XSWP (0.42/0.15) and XIEN_P
# (0.84/0.15). Buses: 0 VIN, 1 VBP, 2 VCN, 3 VCP, 4 ENB; tracks: 0 VBP, 1 VCP, 2 EN.
set ybp [expr {$ytn + 2.5 + 1.0 + 0.55 + 0.9 * 4}]
set extp [row p $ybp 2.0 [list \
    XDP1   $PL 4    1    1 {VIN VIN}  {VIN} \
    XMPD   $PL 4    1    1 {VIN VBP}  {VBP} \
    XMP2   $PL 2    1    1 {VIN VCN}  {VBP} \
    XDP2   $PL 2    1    1 {VIN VIN}  {VIN} \
    XMCP   $PL 0.5  2    1 {VIN VCP}  {VCP} \
    XSWP   $P  0.42 0.15 1 {VIN VBP}  {EN} \
    XIEN_P $P  0.84 0.15 1 {VIN ENB}  {EN}] \
    {VIN VBP VCN VCP ENB} {VBP VCP EN}]
lassign [ring n $extp VIN] yb2 ytop

# ============ channel trunks (met3, full height) and port labels ============
foreach n $nets {
    m3 [expr {$tx($n) - 0.2}] [expr {$ybot - 0.5}] [expr {$tx($n) + 0.2}] [expr {$ytop + 0.5}]
}
# ports, labelled on their trunks in the top cell, in the schematic's order
set k 1
foreach n {VIN VSS IBIAS EN VBP VCN VCP} {
    um_box [expr {$tx($n) - 0.2}] $ytop [expr {$tx($n) + 0.2}] [expr {$ytop + 0.4}]
    label $n c metal3
    port make $k
    incr k
}

select top cell
puts "bias: bounding box [box values] (internal units)"
gds write $cell.gds
quit -noprompt
