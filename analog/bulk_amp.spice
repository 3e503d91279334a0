* bulk_amp: the fast well loop. FB reaches a five-transistor preamp (pfet_01v8_lvt pair and tail, nfet
* diode loads) through a high-pass, so only FB's transients move the well and its DC point is set by
* design, not by the amplifiers' offsets; the preamp drives a current-steering stage that steers I_MAX
* (20 uA) between R_W (VIN to WELL, always connected) and VIN. That stage is the well clamp: VIN - WELL
* lies in [0, I_MAX x R_W] whatever the gain, offset, temperature or start-up state (design review R1).
* Revised after the design review of the first whole circuit (D1, D4):
*   - the well parks near zero forward bias (steering pair 1:6, about 28 mV at tt), so most of the
*     clamp's range serves undershoot;
*   - transient gain FB to WELL about 6 V/V at the parking point, rising as the well moves (the steering
*     pair's current is exponential in weak inversion);
*   - no C_W at that revision (one came back with F2, below): I_MAX is held off by RDY, which rises about 2 us
*     after EN, when the loop regulates;
*   - the well goes to its bound when main_amp's output (GATE) reaches its floor (drive at low VIN).
* Polarity: FB falls -> FBH falls -> more current in the FB-side pair device XMP1 -> D1 rises -> XMS1
* steers more of I_MAX into R_W -> WELL falls (forward bias) -> |Vth| falls -> more pass current.
* Currents (tt): preamp 16 uA, I_MAX 20 uA, floor detector 0.1 uA, RDY ramp 0.5 uA until RDY, the servo gate's
* XMNP (a 0.42/1 unit of VBP) a fraction of a microamp: the iq bench reads bulk_amp's share as 35.9 / 32.8 / 37.7 uA
* at tt / ss_cold / ff_hot (schematic; plan: at most 50 uA with I_MAX).
* Revised for a short on VOUT (design review of the drawn core, F2): C_W from VIN to WELL, and a gate that holds the
* floor servo off while FB is far below VREF.
.subckt bulk_amp VIN VSS FB VREF WELL VBN VBP BULK_EN EN GATE
* BULK_EN and EN inverters from VIN; small, they switch only at mode changes.
XIB_P BENB BULK_EN VIN VIN sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XIB_N BENB BULK_EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XIE_P ENB EN VIN VIN sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XIE_N ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* High-pass into the preamp: CHP (MIM 22 x 22 um, about 1 pF) from FB to FBH, and a pseudo-resistor
* from VREF to FBH: a long pfet_01v8_lvt (0.42/10) with its gate on VSS, a few MOhm near 0.6 V, so the
* corner (about 20 to 100 kHz over the corners) sits well below the loop's 2 MHz crossover. FBH's DC
* level is VREF exactly, so the preamp sees no DC error. CHP's bottom plate on FBH, its top plate on FB,
* so its parasitic to the substrate does not load the divider's tap.
XCHP FB FBH sky130_fd_pr__cap_mim_m3_1 w=22 l=22 m=1
XRHP FBH VSS VREF VREF sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10
* preamp tail: eight pfet_01v8_lvt units (4/1) of the bias (16 uA), behind a series switch on for BULK_EN
* high. The preamp's current sets its gain-bandwidth (gm of the pair over the load nodes' capacitance); its
* gain is a ratio of like devices and does not depend on it. Four units (8 uA), tried for the quiescent budget
* (row iq_corners), took the well path's pole down towards the crossover: pm_no_load 41.0 deg at ff_hot and
* pm_span 39.3 deg (loop bench, schematic); six units gave 46.7 and 41.9 (design notes, Quiescent current at
* every corner). The budget is met instead by the bias block's cascode references (1 uA each).
XMT PT VBP VIN VIN sky130_fd_pr__pfet_01v8_lvt w=4 l=1 m=8 mult=8
* dummy: one XMT unit at each end of its row (layout), every terminal on VIN, so the end units match.
XDT1 VIN VIN VIN VIN sky130_fd_pr__pfet_01v8_lvt w=4 l=1
XDT2 VIN VIN VIN VIN sky130_fd_pr__pfet_01v8_lvt w=4 l=1
XMTS TAIL BENB PT VIN sky130_fd_pr__pfet_01v8 w=4 l=0.15
* pair: 16/2 each (32 um2, sigma of Vth about 0.9 mV each), separate instances, n-well on TAIL (no body
* effect, headroom at ss_cold); near weak inversion at 8 uA, gm about 0.2 mS.
XMP1 D1 FBH TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=16 l=2
XMP2 D2 VREF TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=16 l=2
* dummy: one 4/2 finger at each end of the pair's row (layout), every terminal on TAIL, the pair's own
* n-well, the only body that the row can have; shorted, so it carries no current.
XDP1 TAIL TAIL TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=4 l=2
XDP2 TAIL TAIL TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=4 l=2
* loads: a diode nfet_01v8_lvt 1/3 on each side with a cross-coupled nfet_01v8_lvt 1/4.5 (two thirds of the
* diode's W/L) beside it: the cross-coupled pair cancels two thirds of the diode's conductance, so the
* preamp's gain is about three times gm_p / gm_diode, about 7, and still a ratio of like devices. At
* balance the diode takes 4.8 uA and the cross device 3.2 uA; D1 and D2 sit near 0.75 V.
XML1 D1 D1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=3
XML2 D2 D2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=3
XMX1 D1 D2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=4.5
XMX2 D2 D1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=4.5
* dummy: a 1/4.5 device at each end of the loads' row (layout), every terminal on VSS.
XDL1 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=4.5
XDL2 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=4.5
* steering pair, nfet_01v8 8/0.5: XMS1 (to WELL) one unit, XMS2 (to VIN) six units, so with the preamp
* balanced one seventh of I_MAX flows in R_W: the well parks at about 28 mV of forward bias (clamp bench,
* 25 to 31 mV over the corners). Near weak
* inversion the steered current grows e-fold for every n UT (about 35 mV) at the steering pair's input,
* that is for about 5 mV of FB error: a 10 mV dip of FB takes the well to most of its bound.
XMS1 WELL D1 ST VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5
XMS2 VIN D2 ST VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 m=6 mult=6
* dummy: an 8/0.5 unit at each end of the steering row (layout), every terminal on VSS.
XDS1 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5
XDS2 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5
* floor drive: XMG (nfet_01v8_lvt 20/0.5) senses GATE against the current of XMFP and XMFP2, two pfet_01v8_lvt
* 0.42/1 units of VBP in series (the bias diode's L, design review of the drawn core, F4; about 0.1 uA): below its
* trip, near main_amp's floor where the pass device is weak, FD rises and XMFD (drain on WELL, beside XMS1)
* takes I_MAX, the well moves towards its bound, and the pass device gives the current that its gate alone can
* no longer ask for. At ss_cold, VIN 1.6 V, 5 mA, the gate sits near the trip and the servo holds the well
* forward-biased: that is headroom for the pass device, whose VSD at 1.6 V is near its vdsat (design review of
* the drawn core, F1). One 0.42/1 unit (0.2 uA) put the trip so high that the servo held the well about 155 mV
* forward before a short and the short's edge took it past the clamp's bound (row short_fwd, 359 mV at ss_cold,
* short bench); the series pair halves the current and lowers the trip (design notes, The well at a short).
* This path is a DC servo: CFD (MOS 15/15, about 1.9 pF) and XMFD's small gm (1/2) keep its unity-gain
* frequency well below the loop's crossover (a 1/1 detector with 0.2 pF on FD, fast, left 5 deg of margin at
* the gate at 1 mA, ss_cold).
XMFP FDQ VBP VIN VIN sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1
XMFP2 FDP VBP FDQ VIN sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1
XMFS FD BENB FDP VIN sky130_fd_pr__pfet_01v8 w=1 l=0.15
XMG FD GATE VSS VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5
XCFD VSS FD VSS VSS sky130_fd_pr__nfet_01v8 w=15 l=15
XMFD WELL FD ST VSS sky130_fd_pr__nfet_01v8 w=1 l=2
* RDY: one quarter of a bias unit (0.5 uA) charges CRDY (MIM 30 x 30 um, about 1.8 pF) from EN's rise;
* EN low discharges it. Two inverters square it up: RDY rises about 2 us after EN, when the loop
* regulates (startup bench: VOUT within 1% in about 1 us).
XMRP RR VBP VIN VIN sky130_fd_pr__pfet_01v8_lvt w=1 l=1
XMRN RR ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XCRDY RR VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=1
XIR1_P RRB RR VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=1
XIR1_N RRB RR VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1
XIR2_P RDY RRB VIN VIN sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XIR2_N RDY RRB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* I_MAX: ten nfet units (4/2) of the bias diode, 20 uA, behind two series switches, on for BULK_EN high
* and for RDY high.
XMI ST BULK_EN STI VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15
XMI2 STI RDY STJ VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15
XMIM STJ VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 m=10 mult=10
* dummy: one XMIM unit at each end of its row (layout), every terminal on VSS.
XDM1 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2
XDM2 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2
* R_W: res_high_po 1.41 x 43 um, about 10.1 kOhm at tt, so I_MAX x R_W is about 0.20 V (0.22 V at ss_cold,
* high resistors). The clamp bench's step reads about 60 mV above that while the steering stage's common
* source recharges: 287 mV at ss_cold extracted, under the 0.30 V bound; 45 um read 299.4 mV there
* (extracted) and 53 um 341 mV (schematic). With no C_W the well's pole is R_W over the well's own
* capacitance (pass device junctions and the n-well).
XRW VIN WELL VSS sky130_fd_pr__res_high_po w=1.41 l=43
* C_W: MIM 14 x 14 um (about 0.4 pF at tt) from VIN to WELL beside R_W, bottom plate (with its substrate parasitic)
* on VIN. A fast VOUT edge couples through the pass device's drain junction and channel into WELL, which R_W
* (10 kOhm) and about 45 fF alone could not hold: a short under 5 mA read 521 mV of forward bias for under 1 ns at
* ss_cold (design review of the drawn core, F2). The first circuit's reason to leave C_W out, I_MAX charging it at
* enable, no longer holds: RDY keeps I_MAX off until the loop regulates. Size: C_W slows the well path, which CC's
* local loop passes too, and a small one lets the short's edge through. Least pm_gate_0 over the corners (loopgate
* bench) and short_fwd at ss_cold under 5 mA (short bench, where the floor servo has the well 157 mV forward-biased
* before the short), schematic: 10 x 10 um 46.3 deg and 352.2 mV (over the 350 mV bound); 12 x 12 um 46.2 deg and
* 324.2 mV; 14 x 14 um 46.0 deg and 299.9 mV; 20 x 20 um 245.7 mV at ss_cold but 43.0 deg at tt before XMLR in
* main_amp, and about 3 deg under 10 x 10 um with it (scratch runs of the loopgate deck at no load, tt).
XCW WELL VIN sky130_fd_pr__cap_mim_m3_1 w=14 l=14 m=1
* servo gate: the floor servo is held off while FB is far below VREF (a short on VOUT or the start-up ramp), where
* the gate runs to its floor because VOUT is low, not because the pass device lacks headroom: driving the well to
* its bound there only adds pass current (F2). XMND (nfet_01v8_lvt 4/1) pulls FBLO to VSS against XMNP
* (pfet_01v8_lvt 0.42/1: a bias unit's L, about a tenth of its W/L) once FB is near its set point; below the trip FBLO rises to VIN and
* XMFK (nfet_01v8 1/0.5, a separate device from the detector XMG) holds FD at VSS, so XMFD steers nothing into
* R_W. The trip, FB where FBLO crosses VIN / 2 (vload bench, as VOUT falls into the current limit), is 0.42 V at
* tt, 0.46 V at ss_cold and 0.36 V at ff_hot: well below the 0.588 V of FB at the drive bench's 2 % point.
XMNP FBLO VBP VIN VIN sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1
XMND FBLO FB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1
XMFK FD FBLO VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5
.ends bulk_amp
