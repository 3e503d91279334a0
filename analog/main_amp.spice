* main_amp: folded-cascode error amplifier driving the pass gate (OUT), with cascode (indirect) compensation: CC
* from VOUT into the output branch's folded node, no Miller capacitor on the gate (design review R2, R3).
* pfet_01v8_lvt pair and tail at CM 0.6 V (R6); nfet sinks and cascodes at the bottom, pfet sources and cascodes to
* VIN at the top, so the gate is referenced to VIN. Polarity: FB up -> less current in XM1 -> more in the mirror ->
* OUT up -> less pass current -> VOUT down; VOUT up pushes current through CC into FOLDB, and OUT rises too.
* Currents, by ratio to the bias's 2 uA: tail 16 uA, sinks 32 uA a side, so each folded branch carries 24 uA; with
* the tail's diode, main_amp takes 62.7 / 62.1 / 63.3 uA from VIN (iq bench, iq_main_ua, tt / ss_cold / ff_hot).
.subckt main_amp VIN VSS FB VREF OUT VOUT VBN VCN VCP EN SNS
* tail: eight pfet_01v8_lvt 16/4 units on their own 16/4 diode XMTD, fed 2 uA by XMTR (one bias unit, 4/2 on VBN):
* the pair's gm, and with CC the crossover. L 4 keeps the tail's current flat with VIN at 1.6 V, where it has only
* 0.24 V of headroom at ss_cold: PSRR at 1.6 V then rests on no cancellation that mismatch undoes (psrr_mismatch).
XMTR VBPL VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2
XMTD VBPL VBPL VIN VIN sky130_fd_pr__pfet_01v8_lvt w=16 l=4
* XMTS pulls VBPL to VIN with EN low, as the bias does VBP.
XMTS VBPL EN VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMT TAIL VBPL VIN VIN sky130_fd_pr__pfet_01v8_lvt w=16 l=4 m=8 mult=8
* input pair: 20/2 each, 40 um2 for offset (target sigma 3 mV overall); weak inversion at 8 uA, gm about 0.2 mS.
* Their n-well on TAIL, not VIN: no body effect, so the tail keeps its headroom down to low VIN.
XM1 FOLDA FB TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=20 l=2
XM2 FOLDB VREF TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=20 l=2
* sinks: sixteen nfet 4/2 units of the bias diode's own geometry, a ratio of 16 by construction; moderate inversion,
* so OUT reaches 0.25 V. The branch current (sinks less half the tail) sets gm8, and so the folded node's pole that
* CC's current meets: the gate loop's no-load margin (pm_gate_span). m equal to mult: independent units' mismatch.
XM5 FOLDA VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 m=16 mult=16
XM6 FOLDB VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 m=16 mult=16
* nfet cascodes: four 8/0.5 units near weak inversion: low VGS, and a high gm for the branch current, which keeps
* the folded node's impedance, which CC's current meets, low.
XM7 MIRA VCN FOLDA VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 m=4 mult=4
XM8 OUT VCN FOLDB VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 m=4 mult=4
* pfet sources: eight pfet_01v8_lvt 16/4 units on MIRA (low-voltage cascode mirror); lvt so that the mirror works
* from VIN 1.3 V at ss_cold; L 4 for the loop's DC gain and PSRR.
XM9 CASA MIRA VIN VIN sky130_fd_pr__pfet_01v8_lvt w=16 l=4 m=8 mult=8
XM10 CASB MIRA VIN VIN sky130_fd_pr__pfet_01v8_lvt w=16 l=4 m=8 mult=8
* pfet cascodes: four pfet_01v8_lvt 16/1 units, about 6 uA a unit: low VSG, so the mirror keeps its headroom.
XM11 MIRA VCP CASA VIN sky130_fd_pr__pfet_01v8_lvt w=16 l=1 m=4 mult=4
XM12 OUT VCP CASB VIN sky130_fd_pr__pfet_01v8_lvt w=16 l=1 m=4 mult=4
* --- compensation. CC sets the loop's crossover (beta gm / 2 pi CC, 2.5 to 2.6 MHz, loop bench) and, with
* the pass device, CC's local loop (VOUT, CC, FOLDB, gate); CX and RX damp that local loop where it crosses at the
* middle and high loads (20 to 90 MHz). Sizes and their trade (no load against 5 mA) in the design notes.
* CC: MIM 34 x 34 um, about 2.3 pF; top plate on the quiet folded node, bottom plate (its substrate parasitic) on VOUT.
XCC FOLDB VOUT sky130_fd_pr__cap_mim_m3_1 w=34 l=34 m=1
* CX across the output cascode XM8 (folded node to gate), MIM 18 x 18 um, about 0.65 pF: above the folded node's
* pole CC's current meets CX too, so the local loop keeps one integrator to its crossover.
XCX OUT FOLDX sky130_fd_pr__cap_mim_m3_1 w=18 l=18 m=1
* RX: res_high_po 1.41 x 24 um in series with CX: a zero in CX's path below the local loop's 5 mA crossover (66 to
* 92 MHz over the span, loopgate bench), so the gate loop gains phase there; 24 rather than 34 um trades about 1 deg
* of no-load margin for about 5 deg at 5 mA (ss, VIN 1.8 V, 0 C; scratch runs in the design notes).
XRX FOLDX FOLDB VSS sky130_fd_pr__res_high_po w=1.41 l=24
* minimum load: ten nfet 4/2 units of the bias diode, 20 uA from VOUT, through the limit's replica diode XMRP, so
* the limit costs no current of its own; keeps the pass device's no-load pole up. Off with EN (VBN to VSS).
XMLD RPL VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 m=10 mult=10
* EN low pulls the gate to VIN (pass device off).
XMOFF OUT EN VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.15
* --- dummies (layout): every terminal on its row's own net, so they carry no current.
* XDN: one nfet 4/2 at each end of both 16-finger sink rows; XDL: one nfet 4/2 at each end of the XMLD row.
XDN VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 m=4 mult=4
XDL VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 m=2 mult=2
* XDP: one pfet_01v8_lvt 10/2 at each end of the pair's row, all terminals on TAIL, the well's own net (a terminal
* on VIN would forward-bias its junction to the well).
XDP TAIL TAIL TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=10 l=2 m=2 mult=2
* XDS, XDT: one pfet_01v8_lvt 16/4 at each end of the source row (XM9/XM10) and of the tail row (XMT/XMTD).
XDS VIN VIN VIN VIN sky130_fd_pr__pfet_01v8_lvt w=16 l=4 m=2 mult=2
XDT VIN VIN VIN VIN sky130_fd_pr__pfet_01v8_lvt w=16 l=4 m=2 mult=2
* XDK: one nfet 4/1 at each end of XMLK's diffusion; XDR: one nfet 4/2 right of XMTR, at the row's right end.
XDK VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 m=2 mult=2
XDR VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2
* --- current limit (design review of the drawn core, F2; of the range, G2). pass_array's sense finger (1/240 of the
* pass device) feeds the cascode XMCS (gate RPL = VOUT - VSG, so SNS sits near VOUT). Above XMLK's threshold the excess,
* mirrored at unit gain, goes into OUT (XMLQ) and, through XMLT, cuts the tail whose imbalance holds the gate down in a
* short. Onset 10.4 / 11.0 / 8.85 mA, 1 Ohm short 13.2 / 14.9 / 11.0 mA (tt / ss_cold / ff_hot; vload, short benches),
* its own loop 50.8 / 53.5 / 59.2 deg (limitloop bench, pm_limit).
* replica diode: pfet_01v8_lvt 4/0.5 on VOUT in its own n-well, fed by XMLD's 20 uA.
XMRP RPL RPL VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5
* cascode: two replica units in their own n-well on SNS, near twice the replica's current at the onset, so its VSG
* is about the replica's there and SNS is near VOUT.
XMCS LX RPL SNS SNS sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 m=2 mult=2
* threshold sink XMLK: sixteen nfet 4/1 units on VBL (VBN through XMLR): W/L 64 sets the onset; L 1 keeps its gate,
* through which a short's edge kicks VBL, small (64 um2). XMLR (0.42/2, gate on VIN, no DC current) with XMLK's gate
* filters LX's ripple out of VBN, and so out of XM6's current, at no load.
XMLR VBN VIN VBL VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2
XMLK LX VBL VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 m=16 mult=16
* excess path: nfet 2/1 diode XMLJ and mirror XMLM, pfet 2/1 diode XMLP and mirror XMLQ into OUT, gain 1: a gain of
* 2 raised the local loop's crossover in an overload (pm_limit; design notes). XMLJ holds LX, and the finger's drain,
* low in a short.
XMLJ LX LX VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1
XMLM LP LX VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1
XMLP LP LP VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=1
XMLQ OUT LP VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=1
* XMLT: pfet_01v8 0.7/1 on LP, about 0.35 of the excess into VBPL, where it displaces XMTD's share of XMTR's 2 uA and
* so cuts the tail (8 x): in a short the tail's imbalance no longer holds the gate down, and the limit keeps control
* at ss_cold. VBPL's pole (the tail's gates) rolls this path off below the local loop's crossover (pm_limit).
XMLT VBPL LP VIN VIN sky130_fd_pr__pfet_01v8 w=0.7 l=1
.ends main_amp
