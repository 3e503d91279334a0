# trim_comp: the StrongARM trim comparator of tobulkldo, drawn in Magic from the kit's generators.
# Run by `make -C layout trim_comp` in build/layout; writes trim_comp.gds there and quits.
# Floor plan (um), mirror-symmetric about the input pair's axis x = 0 wherever xn/yn, p/q or gp/gn run;
# seven rows of devices from the bottom up, each in its own tap ring:
#   N3  nfet logic: the tail stack XM0S, XM0, XM0D on the axis; the clock phases (XMB*, XSW*) to the left,
#       the tail-release NOR, the SR hold latch and the output buffer to the right
#   N2  latch nfets XM3 | XM4 either side of the axis, the output inverters' nfets XMR_N | XMS_N outside them
#   N1a, N1b  the input pair as a cross-coupled quad of 6/1 finger pairs, dummy fingers at the ends
#   P1  VIN n-well: the precharge switches and the sample switches: XSP XM7 XM9 | XM11 | XM10 XM8 XSN
#   P0  VIN n-well: latch pfets XM5 | XM6, the output inverters' pfets XMR_P | XMS_P outside them
#   P2  pfet logic, ordered as N3
# Beside N1b and P1: the hold capacitors XCP (left) and XCN (right), 16 x 16 MIM, mirror images.
# Wiring rule of every row (as bulk_amp's): each source/drain stripe drops on met1 into the channel under
# the row and each gate rises on met1 into the channel over it; there it meets its net's met2 track. Two
# nets share a track level only as mirror images or on opposite sides (checked). Tracks reach met3
# columns: tail's either side of the pair, p q, xn yn, gp gn mirrored just outside the core; then the
# capacitors; then the side columns, mirrored where a net reaches the core rows (VSS, VIN, INP|INN, sw,
# clkd, r|s), the clock chain's on the left and the latch's and output's on the right.
# Offset by wiring (tt, no mismatch; the schematic reads 0.00 mV): the first drawing (one row of core
# pfets, the output inverters in the logic rows, clock columns on the left only) read -0.88 mV: s ran
# 0.8 um from yn's track (1.8 fF, r none to xn), clkd gave xn 1.04 fF and yn 1.39. So xn and yn stay in
# the core rows, each track level beside a differential net's is its mirror pair or a static shield, the
# core's clock tracks span both sides, and the pair is a quad whose mirror image swaps its two devices.
set cell trim_comp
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

# One kit generator call a device, in its own subcell, placed with its diffusion's bottom edge at yb;
# gate contacts on top only. Records where each stripe (sd) and each gate pad (g) lies, for the wiring.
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
        if {[lindex $gates $f] eq "-"} continue      ;# a dummy's gate, tied in place by the caller
        lappend pins g [lindex $gates $f] [expr {$x + ($f + 0.5 - $nf/2.0) * $pitch}] [expr {$yb + $w + $pad}]
    }
    set hx [expr {$nf * $pitch / 2.0 + 0.145}]
    lappend ext [expr {$x - $hx}] [expr {$x + $hx}] [expr {$yb + $w + 0.5}]
}
# half width of a device's diffusion
proc hw {l nf} { return [expr {$nf * ($l + 0.29) / 2.0 + 0.145}] }
# Devices placed outward from the axis, 1.5 um between diffusions: x0 is the first one's inner edge,
# dir -1 to the left, 1 to the right. specs: name type w l nf stripes gates, seven items a device.
proc pack {x0 dir specs} {
    set cx $x0
    set dl {}
    foreach {nm ty w l nf st gs} $specs {
        set h [hw $l $nf]
        set x [r2 [expr {$cx + $dir * $h}]]
        lappend dl [list $nm $ty $w $l $nf $x $st $gs]
        set cx [expr {$x + $dir * ($h + 1.5)}]
    }
    return $dl
}

# met3 columns, one a net a side (the first of a net's columns is where the rows' rings tie).
array set col {}
# tail: a column either side of the pair, just outside its ring (a column on the axis ran over gn's
# middle fingers' gate risers, 0.08 fF more to tail than gp's); every tail track reaches both
set col(tail) {-7.6 7.6}
set both {tail}
foreach {n x} {p 9.5 xn 10.5 gp 11.5} m {q yn gn} {
    set col($n) [list -$x]
    set col($m) [list $x]
}
# p and q, gp and gn also have a column on the far side, 1 um from the other's, for their crossing tracks
lappend col(p) 8.5
lappend col(q) -8.5
lappend col(gp) 12.5
lappend col(gn) -12.5
set i 0
foreach n {VSS VIN INP sw clkd r STROBE clkb clk clkdb clkddb clkdd swb} { lappend col($n) [expr {-34.0 - $i}]; incr i }
set i 0
foreach n {VSS VIN INN sw clkd s nd qq qb ob OUT CMP_RST} { lappend col($n) [expr {34.0 + $i}]; incr i }
array set cpts {}                     ;# net,x -> list of y where the column must reach

# A row: place its groups' devices, draw each group's ring, then the two channels.
# groups: list of {ringnet kind devicelist}; sd and gt: the channels' track levels from the ring out,
# each a net or a list of nets that share the level (their tracks must not overlap: checked). A net with
# no pin in the channel is a shield: its track runs between its columns. A track reaches its net's
# columns on the side where its pins lie, or all of them where the pins straddle the axis (or the net is
# in ::both). deeper(n,sd) = m: n's stripes run on down to m's track, past their own via, as deep as m's
# stripes; deeper(n,g) = m: n's gate risers run on up to m's track.
proc row {yb groups sd gt} {
    global pins ext col cpts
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
    # rings: p+ substrate ring (nfet rows, VSS) or n-well with its n+ ring (pfet rows, VIN), 1 um out,
    # tied on their left side by met1, a via1 and met2 to the net's first column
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
        set cx [lindex $col($rnet) 0]
        via2_at $cx $ys
        rect m2 [expr {$cx-0.15}] [expr {$ys-0.15}] $rx1 [expr {$ys+0.15}]
        lappend cpts($rnet,$cx) $ys
        incr gi
        lappend ::ringboxes [list $rx1 $ry1 $rx2 $ry2]
    }
    # channel tracks: S/D under the ring, gates over it, 0.8 um apart
    set i 0
    foreach lv $sd { foreach n $lv { set ty($n,sd) [r2 [expr {$ry1 - 1.0 - 0.8*$i}]] }; incr i }
    set i 0
    foreach lv $gt { foreach n $lv { set ty($n,g) [r2 [expr {$ry2 + 1.0 + 0.8*$i}]] }; incr i }
    array set xs {}
    foreach lv $sd { foreach n $lv { set xs($n,sd) {} } }
    foreach lv $gt { foreach n $lv { set xs($n,g) {} } }
    foreach {kind n x y} $pins {
        set t $ty($n,$kind)
        if {$kind eq "sd"} {
            set tb $t
            if {[info exists ::deeper($n,sd)]} { set tb [expr {min($t, $ty($::deeper($n,sd),sd))}] }
            rect m1 [expr {$x-0.115}] [expr {$tb-0.13}] [expr {$x+0.115}] [expr {$y+0.2}]
        } else {
            set tb $t
            if {[info exists ::deeper($n,g)]} { set tb [expr {max($t, $ty($::deeper($n,g),g))}] }
            rect m1 [expr {$x-0.115}] [expr {$y+0.01}] [expr {$x+0.115}] [expr {$tb+0.13}]
        }
        via1_at $x $t
        lappend xs($n,$kind) $x
    }
    set spans {}
    foreach key [array names xs] {
        lassign [split $key ,] n kind
        set t $ty($n,$kind)
        set all $xs($key)
        if {[llength $all]} {
            set m [expr {([tcl::mathfunc::min {*}$all] + [tcl::mathfunc::max {*}$all]) / 2.0}]
        } else {
            set m 0.0
        }
        if {[info exists col($n)]} {
            foreach cx $col($n) {
                if {[llength $col($n)] > 1 && abs($m) > 0.5 && $cx * $m < 0 && $n ni $::both} continue
                lappend all $cx; via2_at $cx $t; lappend cpts($n,$cx) $t
            }
        }
        set x1 [expr {[tcl::mathfunc::min {*}$all] - 0.13}]
        set x2 [expr {[tcl::mathfunc::max {*}$all] + 0.13}]
        foreach s $spans {
            lassign $s m t2 a b
            if {$t2 == $t && $x1 < $b + 0.5 && $a < $x2 + 0.5} { error "tracks $n and $m overlap at y $t" }
        }
        lappend spans [list $n $t $x1 $x2]
        rect m2 $x1 [expr {$t-0.15}] $x2 [expr {$t+0.15}]
    }
    return [list $ry1 $ry2 [r2 [expr {$ry2 + 1.0 + 0.8*([llength $gt]-1)}]]]
}
proc next_yb {top nsd} { return [r2 [expr {$top + 1.5 + 0.8*($nsd-1) + 2.0}]] }

set ringboxes {}
set N sky130_fd_pr__nfet_01v8
set P sky130_fd_pr__pfet_01v8

# --- N3: nfet logic. The tail stack on the axis: XM0 (1/4, gate VIN), its switch XM0S left and XM0D
# right; outward from them the clock chain on the left, the NOR and the latch on the right. Gate levels:
# VIN last, under N2's source/drain tracks.
set x0s [expr {[hw 4 1] + 1.5 + [hw 0.15 1]}]
set dl [concat [list \
    [list XM0S $N 2 0.15 1 -$x0s {tdn tsw} {clkd}] \
    [list XM0 $N 1 4 1 0.0 {tail tsw} {VIN}] \
    [list XM0D $N 2 0.15 1 $x0s {tdn VSS} {nd}]] \
    [pack [expr {-$x0s - [hw 0.15 1] - 1.5}] -1 [list \
    XSW3N $N 1 0.15 1 {VSS sw} {swb} \
    XSW2N $N 1 0.15 1 {VSS swb} {clkdd} \
    XSW1N $N 1 0.15 1 {swb VSS} {clk} \
    XMB6N $N 0.42 2 1 {VSS clkdd} {clkddb} \
    XMB5N $N 0.42 2 1 {VSS clkddb} {clkd} \
    XMB4N $N 2 0.15 1 {VSS clkd} {clkdb} \
    XMB3N $N 1 0.15 1 {VSS clkdb} {clk} \
    XMB2N $N 1 0.15 1 {VSS clk} {clkb} \
    XMB1N $N 1 0.15 1 {VSS clkb} {STROBE}]] \
    [pack [expr {$x0s + [hw 0.15 1] + 1.5}] 1 [list \
    XND_N1 $N 1 0.15 1 {nd VSS} {s} \
    XND_N2 $N 1 0.15 1 {VSS nd} {r} \
    XQ_N1 $N 1 0.15 1 {qq VSS} {r} \
    XQ_N2 $N 1 0.15 1 {VSS qq} {qb} \
    XQ_N3 $N 1 0.15 1 {qq VSS} {CMP_RST} \
    XQB_N1 $N 1 0.15 1 {qb VSS} {s} \
    XQB_N2 $N 1 0.15 1 {VSS qb} {qq} \
    XO1N $N 1 0.15 1 {ob VSS} {qq} \
    XO2N $N 2 0.15 1 {OUT VSS} {ob}]]]
set sdL {VSS tail tsw tdn sw clkd {swb qq} {clkdd qb} {clkddb ob} {clkdb OUT} {clk nd} clkb}
set gL  {clkd r {swb s} {clkdd qb} {clk CMP_RST} {clkddb qq} {clkdb ob} {clkb nd} STROBE VIN}
set ybN3 [r2 [expr {2.0 + 0.8 * ([llength $sdL] - 1)}]]
lassign [row $ybN3 [list [list VSS n $dl]] $sdL $gL] r1 r2 top

# --- N2: latch nfets XM3 (p xn p, gates yn) and XM4 (q yn q, gates xn), 1.5 um apart about the axis; the
# output inverters' nfets outside them, XMR_N (gate yn, drain r) left and XMS_N (gate xn, drain s) right,
# so that xn's and yn's loads are mirror images. Source/drain tracks beside xn|yn: p|q and r|s. The gate
# tracks cross (xn's reaches XM4 from its column on the left, yn's XM3): they lie between static shields
# (VIN, VSS), and xn's risers run on up to yn's level, so that both run the same length.
set x3 [expr {0.75 + [hw 0.5 2]}]
set xi [expr {$x3 + [hw 0.5 2] + 1.5 + [hw 0.15 1]}]
set dl [list \
    [list XMR_N $N 1 0.15 1 -$xi {VSS r} {yn}] \
    [list XM3 $N 2 0.5 2 -$x3 {p xn p} {yn yn}] \
    [list XM4 $N 2 0.5 2 $x3 {q yn q} {xn xn}] \
    [list XMS_N $N 1 0.15 1 $xi {s VSS} {xn}]]
set sdT {VSS {p q} {xn yn} {r s}}
set gT  {VIN xn yn VSS}
set deeper(xn,g) yn
set ybN2 [next_yb $top [llength $sdT]]
lassign [row $ybN2 [list [list VSS n $dl]] $sdT $gT] r1 r2 top
unset deeper

# --- N1a, N1b: the input pair as a cross-coupled quad in two rows, one diffusion each: dummy, A A, B B,
# dummy in N1a and dummy, B B, A A, dummy in N1b (A = XM1: gate gp, drain p; B = XM2: gn, q), each pair of
# 6/1 fingers about its shared drain, sources on tail: both devices have their centroid on the pair's
# centre, and mirroring about the axis maps A onto B, so that p|q and gp|gn share track levels as mirror
# images. The dummy fingers have gate and both stripes on tail (off, and a shorted device that LVS drops,
# as bulk_amp's), the gate tied to its outer stripe in place. p, q, gp and gn each cross the axis once, on
# a full-width track between static shields (VIN, VSS): p and q over N1a, gp and gn under N1b.
# The first drawing (one row A A B B B B A A, tracks p, tail, q, gp, gn on their own levels) read
# +1.7 mV at tt with no mismatch; with shields and equal stripe lengths, still 0.5 mV (design notes).
set sdP {{p q} tail}
set gP  {{gp gn} VIN p q VSS}
set ybN1 [next_yb $top [llength $sdP]]
set dl [list [list XMPA $N 6 1 6 0.0 {tail tail p tail q tail tail} {- gp gp gn gn -}]]
lassign [row $ybN1 [list [list VSS n $dl]] $sdP $gP] r1 r2 top
set sdR {{q p} tail VIN gp gn VSS}
set gR  {{gn gp}}
set ybN1b [next_yb $top [llength $sdR]]
set dl [list [list XMPB $N 6 1 6 0.0 {tail tail q tail p tail tail} {- gn gn gp gp -}]]
lassign [row $ybN1b [list [list VSS n $dl]] $sdR $gR] r1 ryN1 top
# the dummies' gates: met1 from each gate contact across to the outer (tail) stripe beside it
foreach yb [list $ybN1 $ybN1b] {
    foreach s {-1 1} {
        set xs0 [expr {$s * 3 * 1.29}]
        set xg0 [expr {$s * 2.5 * 1.29}]
        rect m1 [expr {min($xs0, $xg0) - 0.115}] [expr {$yb + 6 - 0.4}] [expr {max($xs0, $xg0) + 0.115}] [expr {$yb + 6 + 0.36}]
    }
}

# --- P1: the precharge and sample switches in the VIN n-well, mirrored about the axis. XM11 (tail
# precharge) on the axis; outward XM9/XM10 (p, q), XM7/XM8
# (xn, yn), XSP/XSN (sample switches, drains gp/gn, sources INP/INN). Source/drain levels: xn|yn between
# p|q and gp|gn; gate levels clkd and sw, both spanning to their columns on both sides.
set x9 [expr {2 * [hw 0.15 1] + 1.5}]
set x7 [expr {$x9 + 2 * [hw 0.15 1] + 1.5}]
set xsw [expr {$x7 + 2 * [hw 0.15 1] + 1.5}]
set sdQ {VIN tail {p q} {xn yn} {gp gn} {INP INN}}
set gQ  {clkd sw}
set ybP1 [next_yb $top [llength $sdQ]]
set dl [list \
    [list XSP $P 0.5 0.15 1 -$xsw {INP gp} {sw}] \
    [list XM7 $P 2 0.15 1 -$x7 {VIN xn} {clkd}] \
    [list XM9 $P 2 0.15 1 -$x9 {VIN p} {clkd}] \
    [list XM11 $P 2 0.15 1 0.0 {tail VIN} {clkd}] \
    [list XM10 $P 2 0.15 1 $x9 {q VIN} {clkd}] \
    [list XM8 $P 2 0.15 1 $x7 {yn VIN} {clkd}] \
    [list XSN $P 0.5 0.15 1 $xsw {gn INN} {sw}]]
lassign [row $ybP1 [list [list VIN p $dl]] $sdQ $gQ] ryP1 r2 top

# --- P0: latch pfets XM5 (VIN xn VIN, gates yn) and XM6 (VIN yn VIN, gates xn) about the axis, the output
# inverters' pfets outside them, XMR_P (gate yn) left and XMS_P (gate xn) right. Source/drain levels:
# xn|yn, r|s, then VIN over P1's sw track; gate levels as N2's, between shields.
set xi [expr {$x3 + [hw 0.5 2] + 1.5 + [hw 0.25 1]}]
set dl [list \
    [list XMR_P $P 2 0.25 1 -$xi {VIN r} {yn}] \
    [list XM5 $P 2 0.5 2 -$x3 {VIN xn VIN} {yn yn}] \
    [list XM6 $P 2 0.5 2 $x3 {VIN yn VIN} {xn xn}] \
    [list XMS_P $P 2 0.25 1 $xi {s VIN} {xn}]]
set sdA {{xn yn} {r s} VIN}
set gA  {VSS xn yn VIN}
set deeper(xn,g) yn
set ybP0 [next_yb $top [llength $sdA]]
lassign [row $ybP0 [list [list VIN p $dl]] $sdA $gA] r1 r2 top
unset deeper

# --- P2: pfet logic, as N3: the clock chain left, NOR and latch right. Source/drain levels: VIN last,
# over P0's gate tracks.
set dl [concat \
    [pack -0.75 -1 [list \
    XSW3P $P 2 0.25 1 {VIN sw} {swb} \
    XSW2P $P 2 0.25 1 {swa1 swb} {clkdd} \
    XSW1P $P 2 0.25 1 {VIN swa1} {clk} \
    XMB6P $P 0.42 2 1 {VIN clkdd} {clkddb} \
    XMB5P $P 0.42 2 1 {VIN clkddb} {clkd} \
    XMB4P $P 4 0.25 1 {VIN clkd} {clkdb} \
    XMB3P $P 2 0.25 1 {VIN clkdb} {clk} \
    XMB2P $P 2 0.25 1 {VIN clk} {clkb} \
    XMB1P $P 2 0.25 1 {VIN clkb} {STROBE}]] \
    [pack 0.75 1 [list \
    XND_P1 $P 2 0.25 1 {VIN nda1} {s} \
    XND_P2 $P 2 0.25 1 {nda1 nd} {r} \
    XQ_P1 $P 3 0.25 1 {VIN qa1} {CMP_RST} \
    XQ_P2 $P 3 0.25 1 {qa1 qa2} {r} \
    XQ_P3 $P 3 0.25 1 {qa2 qq} {qb} \
    XQB_P1 $P 2 0.25 1 {VIN qba1} {s} \
    XQB_P2 $P 2 0.25 1 {qba1 qb} {qq} \
    XO1P $P 2 0.25 1 {ob VIN} {qq} \
    XO2P $P 4 0.25 1 {OUT VIN} {ob}]]]
set sdH {sw clkd {swb nd} {swa1 nda1} {clkdd qa1} {clkddb qa2} {clkdb qq} {clk qba1} {clkb qb} ob OUT VIN}
set gH  {clkd r {swb s} {clkdd qb} {clk CMP_RST} {clkddb qq} {clkdb ob} clkb STROBE}
set ybP2 [next_yb $top [llength $sdH]]
lassign [row $ybP2 [list [list VIN p $dl]] $sdH $gH] r1 r2 top
foreach rb $ringboxes {
    if {[lindex $rb 0] < -32.5 || [lindex $rb 2] > 32.5} { error "rows reach the side columns" }
}

# --- hold capacitors: 16 x 16 MIM. The generator's cell is not symmetric: about its origin the capm spans
# x -8.73..7.27, the met3 bottom plate -8.93..8.93, the met4 top plate -8.535..7.075, and a met4 strip on the
# bottom plate's contacts 8.43..8.91. XCN sits as drawn right of the core, XCP mirrored left of it, so that
# both bottom-plate strips face outward and the two top plates face the core alike. Centred in height on
# the gap between N1b and P1, where gp's and gn's tracks are. Capm 1.6 um from the outermost of the gp/gn
# columns (capm.11: 1.34 to unrelated met3). Top plate (gp, gn): a met4 stub to a via3 on the net's column, at the height of
# its nearer track's via2 (stacked; a via3 pad just off a via2 pad leaves a met3 notch). Bottom plate (VSS):
# a met3 bar straight to the innermost side column, VSS's.
load ${cell}_XC -force
snap internal
box values 0 0 0 0
sky130::sky130_fd_pr__cap_mim_m3_1_draw [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] {w 16 l 16}]
load $cell
set xcap [expr {[lindex $col(gp) 1] + 0.15 + 1.6 + 8.73}]
set ycap [r2 [expr {($ryN1 + $ryP1) / 2.0}]]
foreach s {-1 1} name {XCP XCN} net {gp gn} {
    set xc [r2 [expr {$s * $xcap}]]
    um_box $xc $ycap $xc $ycap
    if {$s < 0} {
        getcell ${cell}_XC h child 0 0 parent [expr {round($xc*200)}] [expr {round($ycap*200)}]
    } else {
        getcell ${cell}_XC child 0 0 parent [expr {round($xc*200)}] [expr {round($ycap*200)}]
    }
    set xg [lindex $col($net) 0]
    set yg [lindex [lsort -real -command {apply {{a b} {
        expr {abs($a - $::ycap) < abs($b - $::ycap) ? -1 : 1}}}} $cpts($net,$xg)] 0]
    rect m4 [expr {min($xc - $s*8.2, $xg - $s*0.25)}] [expr {$yg-0.4}] [expr {max($xc - $s*8.2, $xg - $s*0.25)}] [expr {$yg+0.4}]
    via3_at $xg $yg
    # bottom plate to VSS's side column
    set xv [lindex $col(VSS) [expr {$s < 0 ? 0 : 1}]]
    set yv [expr {$ycap - 5.0}]
    rect m3 [expr {min($xc + $s*8.8, $xv)}] [expr {$yv-0.3}] [expr {max($xc + $s*8.8, $xv)}] [expr {$yv+0.3}]
    lappend cpts(VSS,$xv) $yv
}

# --- met3 columns, from their lowest to their highest point
foreach key [array names cpts] {
    lassign [split $key ,] n cx
    set ys $cpts($key)
    set y1 [expr {[tcl::mathfunc::min {*}$ys] - 0.2}]
    set y2 [expr {[tcl::mathfunc::max {*}$ys] + 0.2}]
    if {$y2 - $y1 < 3.0} { set y2 [expr {$y1 + 3.0}] }
    rect m3 [expr {$cx-0.15}] $y1 [expr {$cx+0.15}] $y2
    set cy($n,$cx) [list $y1 $y2]
}

# --- ports, labelled on their met3 columns in the top cell, in the schematic's order; then the inner nets
# that have a column, labelled (not ports) so that the extracted netlist keeps their names.
proc colabel {name} {
    global col cy
    set cx [lindex $col($name) 0]
    lassign $cy($name,$cx) y1 y2
    um_box [r2 [expr {$cx-0.15}]] [r2 $y1] [r2 [expr {$cx+0.15}]] [r2 [expr {$y1+1.0}]]
    label $name c metal3
}
set n 1
foreach name {VIN VSS INP INN STROBE CMP_RST OUT} {
    colabel $name
    port make $n
    incr n
}
foreach name {tail p q xn yn gp gn sw clkd nd s r qq qb ob} { colabel $name }

select top cell
puts "trim_comp: bounding box [box values] (internal units)"
gds write $cell.gds
quit -noprompt
