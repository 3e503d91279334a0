* main_amp: folded-cascode error amplifier driving the pass gate (OUT), with cascode (indirect)
* compensation: CC from VOUT into the output branch's folded node, no Miller capacitor on the gate
* (design review R2, R3). pfet_01v8_lvt pair and tail at CM 0.6 V (R6); nfet sinks and cascodes at the
* bottom; pfet sources and cascodes to VIN at the top, so the gate is referenced to VIN.
* Polarity: FB drives the pair device on the mirror side (FOLDA), so FB up -> less current in XM1 ->
* more in the mirror -> OUT (gate) up -> less pass current -> VOUT down. CC works the same way: VOUT up
* pushes current into FOLDB, XM8 takes less, OUT rises.
* Currents (operating point, probe at tt / ss_cold / ff_hot, no load and 5 mA alike): tail 16.8 / 15.7 / 17.2 uA,
* sinks 28.2 / 28.0 / 28.6 uA, each folded branch 19.9 / 20.1 / 20.0 uA, the tail's own diode 2.1 uA: about 58.6 uA
* from VIN at tt. The sinks are
* fifteen units of the bias diode's own geometry (4/2), so the ratio is 15 by construction (design review of the
* drawn core, F4: 8/4 units on a 4/2 diode gave 39.7 uA). The branch current sets the folded node's impedance
* 1/gm8 that CC's current meets, and with it the damping of CC's local loop (VOUT, CC, folded node, gate, pass
* device; design review of the first whole circuit, D6). The sinks exceed the whole tail, so a folded branch
* never starves while the pair is slewing.
* The minimum load XMLD (20 uA on VOUT) keeps the pass device's no-load pole up.
* The current limit (at the end of this file) adds no current at no load: its replica diode carries XMLD's 20 uA, and
* its sink and mirrors carry only the sense finger's current (0.48 uA at no load, vload bench, tt); the iq bench read
* 133.3 uA at tt against 133.7 before it (schematic).
.subckt main_amp VIN VSS FB VREF OUT VOUT VBN VCN VCP EN SNS
* tail: eight pfet_01v8_lvt units of 16/4 on a local diode of the same 16/4 (XMTD), fed 2 uA by one unit of the
* bias's nfet diode (XMTR, 4/2 on VBN): 16.8 / 15.7 / 17.2 uA at tt / ss_cold / ff_hot (operating point); sets the
* pair's gm, and with CC the loop's crossover. 16 uA rather than 8: the sinks' and sources' mismatch reaches the
* input divided by gm of the pair (D2). L 4 rather than the bias's 4/1 (design review of the drawn core, F1): at
* VIN 1.6 V the tail has only VIN - VREF - VSG of the pair, 0.32 V at tt 0 C and 0.24 V at ss_cold, and a 4/1 tail
* there moved 6.1 uS of current with VIN (1.9 uS now, 0.75 uS at tt). That common-mode ripple reaches the gate only
* through the imbalance of the two folded halves, so PSRR at VIN 1.6 V rested on a cancellation that mismatch
* undoes: psrr bench, tt, 1.6 V, 0 C, 30 samples, 36.1 to 62.7 dB with the 4/1 tail, 42.7 to 50.1 with this one
* (an ideal 16 uA source gave 43.9 to 49.4; 8/2 units 41.9 to 50.8). Its own diode keeps the mirror at one L (the
* bias's VBP diode is 4/1 and serves bulk_amp too); VBP is not a port of main_amp any more. XMTS pulls VBPL to VIN with EN
* low, as the bias does VBP.
XMTR VBPL VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2
XMTD VBPL VBPL VIN VIN sky130_fd_pr__pfet_01v8_lvt w=16 l=4
XMTS VBPL EN VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMT TAIL VBPL VIN VIN sky130_fd_pr__pfet_01v8_lvt w=16 l=4 m=8 mult=8
* input pair, separate instances: 20/2 each, 40 um2 for offset (design target sigma <= 3 mV overall);
* weak inversion at 8 uA gives gm about 0.2 mS, which with CC sets the crossover (beta gm / 2 pi CC).
* Their n-well is tied to TAIL, not VIN: no body effect, so the tail keeps its headroom down to low VIN.
XM1 FOLDA FB TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=20 l=2
XM2 FOLDB VREF TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=20 l=2
* sinks: fifteen nfet units (4/2), the bias diode's W and L, so each mirrors its 2 uA exactly: 28.2 uA at tt
* (VDS 0.18 V against the diode's 0.5 V). Moderate inversion, VDS down to about 0.1 V, so the output reaches
* 0.25 V. mult equal to m: one draw scaled as fifteen independent units, so the sinks' mismatch (the largest part
* of the offset after the pair) is the whole device's, not one unit's (D2); 120 um2 a side left the untrimmed
* spread at -2.12 to +1.76 % (park bench, 30 samples at tt, limit 2.5).
XM5 FOLDA VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 m=15 mult=15
XM6 FOLDB VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 m=15 mult=15
* nfet cascodes: four 8/0.5 units at 22 uA, near weak inversion: low VGS, and a gm (about 0.6 mS) that keeps the
* folded node's impedance low for CC.
XM7 MIRA VCN FOLDA VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 m=4 mult=4
XM8 OUT VCN FOLDB VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 m=4 mult=4
* pfet sources: eight pfet_01v8_lvt 16/4 units at 22 uA, about 3 uA a unit (half the first cut's density, so
* that they stay saturated with the gate near VIN at light load), their gates on MIRA (low-voltage cascode
* mirror). lvt, since
* pfet_01v8's threshold near 1 V kept the mirror from working below VIN 1.36 V at ss_cold (plan: alive
* from 1.3 V); L 2 for output resistance: with 8/1 and 8/0.5 lvt devices the loop's DC gain fell to 60 dB
* and PSRR at ss_cold to 38 dB.
XM9 CASA MIRA VIN VIN sky130_fd_pr__pfet_01v8_lvt w=16 l=4 m=8 mult=8
XM10 CASB MIRA VIN VIN sky130_fd_pr__pfet_01v8_lvt w=16 l=4 m=8 mult=8
* pfet cascodes: four pfet_01v8_lvt 16/1 units at 22 uA, 5.5 uA a unit: VSG about 0.6 V at tt.
XM11 MIRA VCP CASA VIN sky130_fd_pr__pfet_01v8_lvt w=16 l=1 m=4 mult=4
XM12 OUT VCP CASB VIN sky130_fd_pr__pfet_01v8_lvt w=16 l=1 m=4 mult=4
* compensation: 1 MIM unit of 34 x 34 um, about 2.3 pF (loop crossover near 1.7 MHz at tt, with the 16 uA tail); top plate
* on the quiet, low-impedance folded node, bottom plate (with its substrate parasitic) on VOUT. With the
* 8 uA tail, 30 x 30 gave 3.5 cycles of ringing after the fast step and 24 x 24 was chosen; 21 x 21 with
* a gate capacitor damped it at the cost of 260 mV undershoot at 100 ns edges; with the 16 uA tail,
* 30 x 30 left 41 deg at no load at ff_hot and 34 x 34 gives 52 deg (design notes).
XCC FOLDB VOUT sky130_fd_pr__cap_mim_m3_1 w=34 l=34 m=1
* CX across the output cascode XM8 (folded node to gate), MIM 18 x 18 um, about 0.65 pF: above the folded node's pole
* (1/(2 pi CC/gm8), about 15 MHz at 6 uA) CC's current no longer meets 1/gm8 alone but CX as well, so the
* local loop keeps one integrator to its crossover instead of two. Measured on the loop broken at the gate
* (tt): with CX and the 22 to 26 uA branches the 5 mA margin went from 8 deg to about 50 deg, and the least over the
* loads from 0 to 5 mA was about 35 deg without RX, at 0.2 to 0.5 mA (loop broken at the gate, tt); CX alone lowered the no-load margin, which the branch current restores
* (design notes).
* RX: res_high_po 1.41 x 34 um in series with CX (about 8.1 kOhm at tt: 34/37 of the 8.8 kOhm that the
* operating point of a 37 um resistor alone read): a zero in CX's path near 1/(2 pi RX CX), about 30 MHz at tt,
* where CC's local loop crosses at the middle loads (20 to 35 MHz), so the loop gains phase there.
* Gate-loop bench (main_amp schematic, pass_array and bulk_amp extracted): least margin over the seven loads
* 30.1 / 28.8 / 33.1 deg without RX, 45.9 / 47.5 / 46.1 with 37 um (tt / ss_cold / ff_hot); ideal 5 / 10 / 20 kOhm
* gave 41.6 / 44.0 / 34.4 deg at tt (the 5 mA margin falls as RX grows), CX 12 or 24 um without RX moved only the
* ends (design notes). 34 rather than 37 um: with the bias's cascode references at 1 uA and VCN's capacitor
* (bias block) the 5 mA margin at tt was the least; 34 um gave it 1.4 deg more (design notes, The gate's margins
* with the bias at 1 uA).
XCX OUT FOLDX sky130_fd_pr__cap_mim_m3_1 w=18 l=18 m=1
XRX FOLDX FOLDB VSS sky130_fd_pr__res_high_po w=1.41 l=34
* minimum load: ten nfet units (4/2) of the bias diode, 20 uA from VOUT; off with EN (VBN to VSS). It takes its
* current through the current limit's replica diode XMRP (RPL = VOUT - VSG), so the limit costs no current of its own.
XMLD RPL VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 m=10 mult=10
* EN low pulls the gate to VIN (pass device off).
XMOFF OUT EN VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.15
* dummy: sink rows (layout), one nfet 4/2 at each end of both 15-finger XM5/XM6 rows; all terminals on VSS.
XDN VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 m=4 mult=4
* dummy: one nfet 4/2 at each end of the XMLD row; all terminals on VSS.
XDL VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 m=2 mult=2
* dummy: input pair row (layout), one pfet_01v8_lvt 10/2 at each end in the pair's n-well; all terminals
* on TAIL, the well's own net (a terminal on VIN would forward-bias its junction to the well).
XDP TAIL TAIL TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=10 l=2 m=2 mult=2
* dummy: pfet source row (layout), one pfet_01v8_lvt 16/4 at each end of the XM9/XM10 row; all terminals on VIN.
XDS VIN VIN VIN VIN sky130_fd_pr__pfet_01v8_lvt w=16 l=4 m=2 mult=2
* dummy: tail row (layout), one pfet_01v8_lvt 16/4 at each end of the XMT/XMTD row; all terminals on VIN.
XDT VIN VIN VIN VIN sky130_fd_pr__pfet_01v8_lvt w=16 l=4 m=2 mult=2
* dummy: threshold sink row (layout), one nfet 4/2 at each end of the XMLK/XMTR row; all terminals on VSS.
XDK VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 m=2 mult=2
* --- current limit (design review of the drawn core, F2). pass_array's sense finger (1/240 of the pass device by
* width, drain SNS, through ldo_core's ammeter vsns to SNS here) feeds the cascode XMCS, whose gate is the replica
* diode's RPL = VOUT - VSG, so SNS sits near VOUT and the finger sees the pass device's VSD while the loop regulates.
* Its current meets the sink XMLK; below the threshold XMLK takes all of it in triode and LX stays near VSS, so the
* diode XMLJ is off; above it LX rises, and the excess, mirrored twice (XMLJ to XMLM, XMLP to XMLQ), is pushed into
* FOLDB, where it takes current from XM8 and pulls the gate towards VIN as CC does. In a short the input pair is
* fully unbalanced, and FOLDB needs about the tail's current before the gate moves: the mirror's gain of 2 halves
* the excess that this costs. Figures (vload bench, DC, schematic, tt): the limit's onset, where VOUT has fallen
* 2 %, at 11.1 mA with a load-to-sense ratio of 234; 16.4 mA into 1 Ohm with a ratio of 281 (there the finger's
* drain sits at LX plus the cascode's drop, well above VOUT, so its VSD is the smaller); 0.48 uA at no load.
* Short bench (20 us, 1 Ohm): mean VIN current 16.5 / 18.3 / 14.8 mA at tt / ss_cold / ff_hot, sense current 58 / 57 / 59 uA; at ss_cold the gate
* sits at 0.09 V, near its floor, so there the pass device's own strength is the limit.
* No current of its own at no load: the replica takes XMLD's 20 uA, the sink and the mirrors carry only the sense
* current; under load the finger takes about 1/240 of the pass current from VIN (isense_5m_ua, vload bench).
* replica diode: pfet_01v8_lvt 4/0.5 on VOUT, in its own n-well on VOUT, fed by XMLD's 20 uA.
XMRP RPL RPL VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5
* cascode: two replica units in their own n-well on SNS, at about twice the replica's current near the threshold
* (47 uA at the onset, vload bench), so its VSG is about the replica's there and SNS is near VOUT.
XMCS LX RPL SNS SNS sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 m=2 mult=2
* threshold sink: 24 nfet units (4/2) of the bias diode, its own geometry; the sense current at the onset is 47 uA
* (vload bench, tt). 24 units put the onset above the 11.4 mA that bulk_drive_gain needs at ss_cold (drive bench,
* schematic) and the short under 20 mA. Its gate VBL is VBN through XMLR (nfet_01v8 0.42/10 with its gate on VIN: a
* long, fully-on channel that carries no DC current): at no load XMLK sits in triode with the sense current in it,
* and its gate capacitance coupled LX's ripple into VBN and so into XM6's current; the resistor and XMLK's own gate
* capacitance filter it out: pm_gate_0 45.9 deg without XMLR, 48.1 with it (scratch runs of the loopgate deck at no
* load, tt, schematic, without C_W).
XMLR VBN VIN VBL VSS sky130_fd_pr__nfet_01v8 w=0.42 l=10
XMLK LX VBL VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 m=24 mult=24
* excess path: nfet_01v8 2/1 diode XMLJ and its mirror XMLM of two units (gain 2), pfet_01v8 2/1 diode XMLP and
* mirror XMLQ (gain 1) into FOLDB; every mirror at its diode's L. XMLJ to VSS keeps LX, and with it the finger's
* drain, lower in a short than a first cut whose excess went through one diode straight into FOLDB: that one read
* 21.1 mA at tt (short bench, schematic) with the excess costing the whole tail current.
XMLJ LX LX VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1
XMLM LP LX VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 m=2 mult=2
XMLP LP LP VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=1
XMLQ FOLDB LP VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=1
.ends main_amp
