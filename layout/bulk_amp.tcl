# bulk_amp: the fast well driver and well clamp of tobulkldo, drawn in Magic from the kit's generators.
# Run by `make -C layout bulk_amp` in build/layout; writes bulk_amp.gds there and quits.
# Floor plan (um; about 134.7 x 107.2 in all), from the bottom up, five rows of devices (x 21.5 to 86.3),
# each in its own guard ring:
#   E  nfet: I_MAX mirror XMIM, its switches, the inverters' nfets, XMRN and the floor drive's CFD
#   D  nfet: steering row S2 S2 S2 S1 S2 S2 S2 (dummies at the ends), XMFD, the detector XMG and the
#      servo gate's nfets XMFK and XMND beside it
#   C  nfet_lvt: preamp loads, symmetric about the pair's axis (x = 40)
#   B  pfet_lvt: the preamp pair in its own n-well on TAIL, the pseudo-resistor in its n-well on VREF
#   A  pfet: the VIN n-well with the tail mirror XMT (six units), the switches, the VBP units XMFP (two in series),
#      XMNP and XMRP, and the inverters' pfets
# Right of the rows (x 90 to 135): R_W upright, and the MIM capacitors CRDY, CHP and C_W from the
# bottom up (C_W at y 64 to 78, by R_W's VIN end at y 69).
# Wiring rule of every row: each source/drain stripe drops on met1 into the channel under the row and
# each gate rises on met1 into the channel over it; there it meets its net's met2 track (one track a
# net a channel). Tracks reach met3 columns (one a net) on the left; a few nets also have a column on
# the right, where R_W and the three MIM capacitors stand. Every device is a kit generator call.
set cell bulk_amp
load $cell -force
snap internal
box values 0 0 0 0

proc um_box {x1 y1 x2 y2} { box values ${x1}um ${y1}um ${x2}um ${y2}um }
proc r2 {v} { return [expr {round($v * 200.0) / 200.0}] }
proc rect {layer x1 y1 x2 y2} {
    um_box [r2 $x1] [r2 $y1] [r2 $x2] [r2 $y2]
    paint $layer
}
proc via1_at {x y} { um_box [r2 [expr {$x-0.13}]] [r2 [expr {$y-0.13}]] [r2 [expr {$x+0.13}]] [r2 [expr {$y+0.13}]]; sky130::via1_draw }
proc via2_at {x y} { um_box [r2 [expr {$x-0.14}]] [r2 [expr {$y-0.14}]] [r2 [expr {$x+0.14}]] [r2 [expr {$y+0.14}]]; sky130::via2_draw }
proc via3_at {x y} { um_box [r2 [expr {$x-0.16}]] [r2 [expr {$y-0.16}]] [r2 [expr {$x+0.16}]] [r2 [expr {$y+0.16}]]; sky130::via3_draw }

# One kit generator call a device, in its own subcell, placed with its diffusion's bottom edge at yb.
# Records where each stripe (sd) and each gate pad (g) lies, for the row's wiring.
proc dev {name type w l nf x yb stripes gates} {
    global cell pins ext
    set p [dict merge [sky130::${type}_defaults] [list w $w l $l nf $nf guard 0 botc 0 topc 1]]
    if {[string match *pfet* $type]} { set dy 0.18; set pad 0.205 } else { set dy 0.155; set pad 0.16 }
    load ${cell}_$name -force
    snap internal
    box values 0 0 0 0
    sky130::${type}_draw $p
    load $cell
    getcell ${cell}_$name child 0 0 parent [r2 $x]um [r2 [expr {$yb + $w/2.0 + $dy}]]um
    set pitch [expr {$l + 0.29}]
    for {set k 0} {$k <= $nf} {incr k} {
        lappend pins sd [lindex $stripes $k] [expr {$x + ($k - $nf/2.0) * $pitch}] $yb
    }
    for {set f 0} {$f < $nf} {incr f} {
        lappend pins g [lindex $gates $f] [expr {$x + ($f + 0.5 - $nf/2.0) * $pitch}] [expr {$yb + $w + $pad}]
    }
    set hx [expr {$nf * $pitch / 2.0 + 0.145}]
    lappend ext [expr {$x - $hx}] [expr {$x + $hx}] [expr {$yb + $w + 0.5}]
}
# half width of a device's diffusion, for placing rows left to right with 1.5 um between devices
proc hw {l nf} { return [expr {$nf * ($l + 0.29) / 2.0 + 0.145}] }
# A row's devices placed left to right from x = 24 um, 1.5 um between diffusions. specs: name type w l
# nf stripes gates, seven items a device; returns the device list that row takes. keep: name -> a
# finger count whose width that device keeps in the row (a gap after it), so the rest stays in place.
proc pack_left {specs {keep {}}} {
    set cx 24.0
    set dl {}
    foreach {nm ty w l nf st gs} $specs {
        set h [hw $l $nf]
        set x [r2 [expr {$cx + $h}]]
        lappend dl [list $nm $ty $w $l $nf $x $st $gs]
        set wk [expr {[dict exists $keep $nm] ? 2.0 * [hw $l [dict get $keep $nm]] - $h : $h}]
        set cx [expr {$x + $wk + 1.5}]
    }
    return $dl
}
# met2 at height y from x to one of the net's met3 columns (which: 0 the left one, end the right one),
# with the via2 on the column, recorded so that the column reaches it.
proc to_column {net which x y} {
    global col cpts
    set cx [lindex $col($net) $which]
    via2_at $cx $y
    rect m2 [expr {$cx-0.15}] [expr {$y-0.15}] $x [expr {$y+0.15}]
    lappend cpts($net,$cx) $y
}

# met3 columns: left, one a net (D1 and D2 nearest the devices); right, for R_W and the capacitors.
set lcols {VSS VIN WELL VBN VBP BULK_EN EN GATE RR RRB RDY ENB BENB FD FBLO ST VREF FBH TAIL D2 D1}
array set col {}
set i 0
foreach n $lcols { set col($n) [list [expr {1.0 + $i}]]; incr i }
array set cpts {}                     ;# net,x -> list of y where a via2 meets the column

# A row: place its groups' devices, draw each group's ring, then the two channels.
# groups: list of {ringnet kind devicelist}; sd and gt: the channels' track order from the ring out.
proc row {yb groups sd gt} {
    global pins ext col cpts ringinfo
    set pins {}
    set ymax $yb
    set gexts {}
    foreach g $groups {
        lassign $g rnet kind devs
        set ext {}
        foreach d $devs { dev {*}[lrange $d 0 5] $yb {*}[lrange $d 6 end] }
        set xl 1e9; set xr -1e9
        foreach {a b t} $ext { set xl [expr {min($xl,$a)}]; set xr [expr {max($xr,$b)}]; set ymax [expr {max($ymax,$t)}] }
        lappend gexts [list $rnet $kind $xl $xr]
    }
    # rings: p+ substrate ring (nfet rows, VSS) or n-well with its n+ ring (pfet groups), 1 um out
    set ry1 [r2 [expr {$yb - 1.0}]]
    set ry2 [r2 [expr {$ymax + 0.9}]]
    set gi 0
    foreach ge $gexts {
        lassign $ge rnet kind xl xr
        set rx1 [r2 [expr {$xl - 1.0}]]; set rx2 [r2 [expr {$xr + 1.0}]]
        um_box $rx1 $ry1 $rx2 $ry2
        if {$kind eq "p"} { sky130::nwell_draw } else { sky130::subconn_guard_draw }
        um_box [r2 [expr {$rx1-0.085}]] [r2 [expr {$ry1+0.5}]] [r2 [expr {$rx1+0.085}]] [r2 [expr {$ry2-0.5}]]
        sky130::mcon_draw vert
        set ys [r2 [expr {($ry1 + $ry2) / 2.0 + $gi}]]
        via1_at $rx1 $ys
        to_column $rnet 0 $rx1 $ys
        incr gi
        lappend ::ringboxes [list $rx1 $ry1 $rx2 $ry2]
    }
    # channel tracks: S/D under the ring, gates over it, 0.8 um apart
    set i 0
    foreach n $sd { set ty($n,sd) [r2 [expr {$ry1 - 1.0 - 0.8*$i}]]; incr i }
    set i 0
    foreach n $gt { set ty($n,g) [r2 [expr {$ry2 + 1.0 + 0.8*$i}]]; incr i }
    array set xs {}
    foreach {kind n x y} $pins {
        set t $ty($n,$kind)
        if {$kind eq "sd"} {
            rect m1 [expr {$x-0.115}] [expr {$t-0.13}] [expr {$x+0.115}] [expr {$y+0.2}]
        } else {
            rect m1 [expr {$x-0.115}] [expr {$y+0.01}] [expr {$x+0.115}] [expr {$t+0.13}]
        }
        via1_at $x $t
        lappend xs($n,$kind) $x
    }
    foreach key [array names xs] {
        lassign [split $key ,] n kind
        set t $ty($n,$kind)
        set all $xs($key)
        if {[info exists col($n)]} {
            foreach cx $col($n) { lappend all $cx; via2_at $cx $t; lappend cpts($n,$cx) $t }
        }
        set x1 [expr {[tcl::mathfunc::min {*}$all] - 0.13}]
        set x2 [expr {[tcl::mathfunc::max {*}$all] + 0.13}]
        lappend ::busy $t
        rect m2 $x1 [expr {$t-0.15}] $x2 [expr {$t+0.15}]
    }
    return [r2 [expr {$ry2 + 1.0 + 0.8*([llength $gt]-1)}]]
}
proc next_yb {top nsd} { return [r2 [expr {$top + 1.5 + 0.8*($nsd-1) + 2.0}]] }

set ringboxes {}
# y of every met2 line that reaches the right-hand columns, so that R_W's and the capacitors' met2
# stubs (which run right of those columns) take a free height: at least 0.65 um from any of them
set busy {}
proc free_y {y0 dir} {
    set y $y0
    for {set i 0} {$i < 200} {incr i} {
        set ok 1
        foreach b $::busy { if {abs($b - $y) < 0.65} { set ok 0; break } }
        if {$ok} { lappend ::busy $y; return [r2 $y] }
        set y [expr {$y + 0.05 * $dir}]
    }
    error "no free height near $y0"
}
set N sky130_fd_pr__nfet_01v8
set NL sky130_fd_pr__nfet_01v8_lvt
set P sky130_fd_pr__pfet_01v8
set PL sky130_fd_pr__pfet_01v8_lvt

# --- right-side columns exist before the rows, so that the rows' tracks of these nets reach them
# (FB's takes XMND's gate track in row D up to CHP's top plate). Their x follows from the rows' width
# (row E, the widest, ends at 86.3 um): fixed here, checked below.
set xr0 90.0
foreach n {VIN WELL VSS FBH RR FB} k {0 1 2 3 4 5} { lappend col($n) [expr {$xr0 + $k}] }

# --- row E: I_MAX mirror XMIM, ten units 4/2 in one diffusion with a dummy finger at each end (all
# VSS), so every unit sees the same neighbours; then the I_MAX switches, the small logic, and CFD
# (15/15, a MOS capacitor: gate FD, source, drain and body VSS).
set sdE {VSS STJ STI ST RR BENB ENB RRB RDY FD}
set gE  {VSS VBN RDY BULK_EN ENB EN RR RRB FD}
set dl [pack_left [list \
    XMIM $N 4 2 12 {VSS VSS STJ VSS STJ VSS STJ VSS STJ VSS STJ VSS VSS} {VSS VBN VBN VBN VBN VBN VBN VBN VBN VBN VBN VSS} \
    XMI2 $N 2 0.15 1 {STJ STI} {RDY} \
    XMI  $N 2 0.15 1 {STI ST} {BULK_EN} \
    XIB_N $N 0.42 0.15 1 {VSS BENB} {BULK_EN} \
    XIE_N $N 0.42 0.15 1 {VSS ENB} {EN} \
    XMRN $N 0.42 0.15 1 {RR VSS} {ENB} \
    XIR1_N $N 0.42 1 1 {VSS RRB} {RR} \
    XIR2_N $N 0.42 0.15 1 {VSS RDY} {RRB} \
    XCFD $N 15 15 1 {VSS VSS} {FD}]]
set ybE 12.0
set top [row $ybE [list [list VSS n $dl]] $sdE $gE]

# --- row D: steering pair, nine units 8/0.5 at a 2 um pitch centred on the pair's axis: dummy, three
# XMS2, XMS1 in the middle, three XMS2, dummy (the 1:6 ratio is set by like units in like places).
# XMFD (on ST and WELL like XMS1) beside the row, then the floor detector XMG (20/0.5 as 4 fingers);
# the servo gate's nfets right of it: XMFK (1/0.5, the other pull-down of FD) beside XMG, same
# orientation (drain on FD, source on VSS, left to right), then its comparator XMND (4/1, gate FB).
set sdD {VSS ST VIN WELL FD FBLO}
set gD  {VSS D1 D2 FD GATE FBLO FB}
set dl {}
foreach k {0 1 2 3 4 5 6 7 8} {
    set x [expr {32.0 + 2.0*$k}]
    switch $k {
        0 - 8   { lappend dl [list XDS$k $N 8 0.5 1 $x {VSS VSS} {VSS}] }
        4       { lappend dl [list XMS1 $N 8 0.5 1 $x {WELL ST} {D1}] }
        1 - 2 - 3 { lappend dl [list XMS2_$k $N 8 0.5 1 $x {VIN ST} {D2}] }
        default { lappend dl [list XMS2_$k $N 8 0.5 1 $x {ST VIN} {D2}] }
    }
}
lappend dl [list XMFD $N 1 2 1 51.33 {WELL ST} {FD}]
lappend dl [list XMG $NL 5 0.5 4 55.85 {FD VSS FD VSS FD} {GATE GATE GATE GATE}]
lappend dl [list XMFK $N 1 0.5 1 59.62 {FD VSS} {FBLO}]
lappend dl [list XMND $NL 4 1 1 62.45 {FBLO VSS} {FB}]
set ybD [next_yb $top [llength $sdD]]
set top [row $ybD [list [list VSS n $dl]] $sdD $gD]

# --- row C: loads, mirrored about x = 40: dummy, XMX1, XML1 | XML2, XMX2, dummy (dummies 1/4.5, VSS).
set sdC {VSS D1 D2}
set gC  {VSS D1 D2}
set dl [list \
    [list XDL1 $NL 1 4.5 1 25.05 {VSS VSS} {VSS}] \
    [list XMX1 $NL 1 4.5 1 31.63 {VSS D1} {D2}] \
    [list XML1 $NL 1 3 1 37.46 {D1 VSS} {D1}] \
    [list XML2 $NL 1 3 1 42.54 {VSS D2} {D2}] \
    [list XMX2 $NL 1 4.5 1 48.37 {D2 VSS} {D1}] \
    [list XDL2 $NL 1 4.5 1 54.95 {VSS VSS} {VSS}]]
set ybC [next_yb $top [llength $sdC]]
set top [row $ybC [list [list VSS n $dl]] $sdC $gC]

# --- row B: the pair, common centroid in one diffusion: each side four fingers of 4/2 (16/2), in the
# order A A B B B B A A (A = XMP1 on FBH and D1, B = XMP2 on VREF and D2), sources on TAIL, a dummy
# finger at each end on TAIL; its own n-well, tied to TAIL. The pseudo-resistor XRHP in an n-well on VREF.
set sdB {TAIL D1 D2 FBH VREF}
set gB  {TAIL FBH VREF VSS}
set g1 [list TAIL p [list [list XMP $PL 4 2 10 40.0 \
    {TAIL TAIL D1 TAIL D2 TAIL D2 TAIL D1 TAIL TAIL} {TAIL FBH FBH VREF VREF VREF VREF FBH FBH TAIL}]]]
set g2 [list VREF p [list [list XRHP $PL 0.42 10 1 61.89 {FBH VREF} {VSS}]]]
set ybB [next_yb $top [llength $sdB]]
set top [row $ybB [list $g1 $g2] $sdB $gB]

# --- row A: VIN n-well: tail mirror XMT, six units 4/1 in one diffusion with a dummy finger at each
# end (all VIN), keeping the width of ten fingers (a gap of 2.6 um more on its right) so that the
# row's other devices keep their places; the tail switch XMTS beside it; the detector's source
# XMFP with the servo gate's source XMNP beside it (both 0.42/1 units of VBP, same orientation,
# source on VIN at the left), then XMFS; RDY's source XMRP; the inverters' pfets.
set sdA {VIN PT TAIL FDP FD RR BENB ENB RRB RDY FBLO FDQ}
set gA  {VIN VBP BENB BULK_EN EN RR RRB}
set dl [pack_left [list \
    XMT $PL 4 1 8 {VIN VIN PT VIN PT VIN PT VIN VIN} {VIN VBP VBP VBP VBP VBP VBP VIN} \
    XMTS $P 4 0.15 1 {PT TAIL} {BENB} \
    XMFP $PL 0.42 1 2 {VIN FDQ FDP} {VBP VBP} \
    XMNP $PL 0.42 1 1 {VIN FBLO} {VBP} \
    XMFS $P 1 0.15 1 {FDP FD} {BENB} \
    XMRP $PL 1 1 1 {VIN RR} {VBP} \
    XIB_P $P 0.84 0.15 1 {VIN BENB} {BULK_EN} \
    XIE_P $P 0.84 0.15 1 {VIN ENB} {EN} \
    XIR1_P $P 0.42 1 1 {VIN RRB} {RR} \
    XIR2_P $P 0.84 0.15 1 {VIN RDY} {RRB}] {XMT 10}]
set ybA [next_yb $top [llength $sdA]]
set top [row $ybA [list [list VIN p $dl]] $sdA $gA]
foreach rb $ringboxes { if {[lindex $rb 2] > $xr0 - 1.5} { error "rows reach the right columns" } }

# --- R_W: res_high_po 1.41 x 43 um as the one device of the schematic, upright, in the kit's p+ guard
# ring (VSS); VIN end at the top, WELL end at the bottom, each by met2 to its right-hand column.
set xrw [expr {$xr0 + 8.0}]
set yrw 45.0
set lrw 43
set p [dict merge [sky130::sky130_fd_pr__res_high_po_1p41_defaults] [list w 1.41 l $lrw guard 1]]
load ${cell}_XRW -force
snap internal
box values 0 0 0 0
sky130::sky130_fd_pr__res_high_po_1p41_draw $p
load $cell
getcell ${cell}_XRW child 0 0 parent ${xrw}um ${yrw}um
foreach {n dy dir} [list VIN [expr {$lrw/2.0 + 1.0}] -1 WELL [expr {-$lrw/2.0 - 1.0}] 1] {
    # the via to met2 at a free height, reached by met1 from the end's pad along the body
    set yp [expr {$yrw + $dy}]
    set y [free_y $yp $dir]
    rect m1 [expr {$xrw-0.5}] [expr {min($yp,$y)-0.2}] [expr {$xrw+0.5}] [expr {max($yp,$y)+0.2}]
    via1_at $xrw $y
    to_column $n end $xrw $y
}
um_box [r2 [expr {$xrw-1.355}]] [expr {$yrw-20}] [r2 [expr {$xrw-1.185}]] [expr {$yrw+20}]
sky130::mcon_draw vert
set y [free_y [expr {$yrw+1.0}] 1]
via1_at [expr {$xrw-1.27}] $y
to_column VSS end [expr {$xrw-1.27}] $y

# --- MIM capacitors right of R_W: CRDY (30 x 30, top RR, bottom VSS), CHP above it (22 x 22, top
# FB, bottom FBH, so the bottom plate's substrate parasitic hangs on FBH, not on the divider's tap),
# and C_W above CHP (14 x 14, top WELL, bottom VIN).
proc mim {name w x y} {
    global cell
    load ${cell}_$name -force
    snap internal
    box values 0 0 0 0
    sky130::sky130_fd_pr__cap_mim_m3_1_draw [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] [list w $w l $w]]
    load $cell
    getcell ${cell}_$name child 0 0 parent ${x}um ${y}um
}
# bottom plate: a met3 tab out of the plate's left edge, a via2 and met2 to the column
proc bottom_tab {net w x y} {
    set xe [expr {$x - $w/2.0 - 0.93}]
    set y [free_y $y 1]
    rect m3 [expr {$xe-1.3}] [expr {$y-0.3}] [expr {$xe+0.1}] [expr {$y+0.3}]
    via2_at [expr {$xe-1.0}] $y
    to_column $net end [expr {$xe-1.0}] $y
}
# top plate: a met4 tongue up out of the plate, via3 to met3 above the bottom plate, then met2 to the
# column; returns the tongue's height, under the next capacitor up
proc top_tab {net w x y} {
    set xt [expr {$x - $w/2.0 + 5.0}]
    set yt [free_y [expr {$y + $w/2.0 + 2.0}] 1]
    rect m4 [expr {$xt-0.5}] [expr {$y+$w/2.0-1.0}] [expr {$xt+0.5}] [expr {$yt+0.3}]
    via3_at $xt $yt
    set xe [expr {$x - $w/2.0 - 1.93}]
    rect m3 [expr {$xe-0.2}] [expr {$yt-0.2}] [expr {$xt+0.2}] [expr {$yt+0.2}]
    via2_at $xe $yt
    to_column $net end $xe $yt
    return $yt
}
set xc [expr {$xrw + 1.6 + 3.0 + 16.0 + 1.0}]
set yc1 [expr {$ybE + 3.0}]
mim XCRDY 30 $xc $yc1
bottom_tab VSS 30 $xc [expr {$yc1 - 5.0}]
set yt [top_tab RR 30 $xc $yc1]
set yc2 [expr {$yt + 12.8}]
mim XCHP 22 $xc $yc2
bottom_tab FBH 22 $xc $yc2
# CHP's top plate (FB) to the FB column, which takes it down to XMND's gate in row D
set yt [top_tab FB 22 $xc $yc2]
# C_W (14 x 14, top WELL, bottom VIN) above CHP, beside R_W's VIN end: both plates by met2 to the
# columns that R_W's ends reach
set yc3 [expr {$yt + 8.8}]
mim XCW 14 $xc $yc3
bottom_tab VIN 14 $xc $yc3
top_tab WELL 14 $xc $yc3

# --- met3 columns, from their lowest to their highest via2
foreach key [array names cpts] {
    lassign [split $key ,] n cx
    set ys $cpts($key)
    set y1 [expr {[tcl::mathfunc::min {*}$ys] - 0.2}]
    set y2 [expr {[tcl::mathfunc::max {*}$ys] + 0.2}]
    if {$y2 - $y1 < 3.0} { set y2 [expr {$y1 + 3.0}] }
    rect m3 [expr {$cx-0.15}] $y1 [expr {$cx+0.15}] $y2
    set cy($n,$cx) [list $y1 $y2]
}

# --- ports, labelled on metal in the top cell, in the schematic's order: on the left met3 columns,
# FB on CHP's met4 top plate.
set n 1
foreach name {VIN VSS FB VREF WELL VBN VBP BULK_EN EN GATE} {
    if {$name eq "FB"} {
        um_box [expr {$xc-2.0}] [expr {$yc2-1.0}] [expr {$xc}] [expr {$yc2+1.0}]
        label $name c metal4
    } else {
        set cx [lindex $col($name) 0]
        lassign $cy($name,$cx) y1 y2
        um_box [r2 [expr {$cx-0.15}]] [r2 $y1] [r2 [expr {$cx+0.15}]] [r2 [expr {$y1+1.0}]]
        label $name c metal3
    }
    port make $n
    incr n
}

select top cell
puts "bulk_amp: bounding box [box values] (internal units)"
gds write $cell.gds
quit -noprompt
