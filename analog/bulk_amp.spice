* bulk_amp: the fast well loop. Ports: VIN, VSS; FB, VREF; WELL (the pass device's n-well); VBN, VBP (bias
* gates); BULK_EN, EN; GATE (main_amp's output, sensed). FB reaches a five-transistor preamp (pfet_01v8_lvt pair
* and tail, nfet diode loads) through a high-pass, so only FB's transients move the well and its DC point is set
* by design, not by offsets. The preamp drives a stage that steers I_MAX (20 uA) between R_W (VIN to WELL) and
* VIN: the well clamp, VIN - WELL in [0, I_MAX x R_W] whatever the gain, offset, temperature or start-up state
* (design review R1). A floor servo takes the well to its bound when GATE reaches its floor.
* Currents, by ratio to the bias's 2 uA: preamp 12 uA, I_MAX 20 uA (off until RDY); floor detector 0.1 uA, RDY ramp
* 0.5 uA; iq bench: 31.4 / 29.4 / 33.0 uA at tt / ss_cold / ff_hot (iq_bulk_ua, extracted run; plan: at most 50 uA).
.subckt bulk_amp VIN VSS FB VREF WELL VBN VBP BULK_EN EN GATE
* BULK_EN and EN inverters from VIN; small, they switch only at mode changes.
XIB_P BENB BULK_EN VIN VIN sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XIB_N BENB BULK_EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XIE_P ENB EN VIN VIN sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XIE_N ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* High-pass into the preamp, corner about 20 to 100 kHz over the corners, well below the loop's 2 MHz crossover;
* FBH's DC level is VREF exactly, so the preamp sees no DC error.
* CHP: MIM 22 x 22 um (about 1 pF) from FB to FBH, bottom plate on FBH so that its parasitic to the substrate does
* not load the divider's tap. XRHP: pfet_01v8_lvt 0.42/10 from VREF, gate on VSS: a few MOhm near 0.6 V.
XCHP FB FBH sky130_fd_pr__cap_mim_m3_1 w=22 l=22 m=1
XRHP FBH VSS VREF VREF sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10
* preamp tail: six pfet_01v8_lvt units (4/1) of the bias, 12 uA, behind a series switch on for BULK_EN high. The
* current sets the well path's pole inside the loop at no load: six units rather than eight gave the gate loop 0.5
* deg at its least point and 4 uA for main_amp's sinks (design notes, Margin wherever the regulator runs).
XMT PT VBP VIN VIN sky130_fd_pr__pfet_01v8_lvt w=4 l=1 m=6 mult=6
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
* loads: a diode nfet_01v8_lvt 1/3 each side, a cross-coupled nfet_01v8_lvt 1/4.5 (two thirds of its W/L) beside it
* that cancels two thirds of its conductance: gain about three times gm_p / gm_diode, about 7, a ratio of like
* devices. At balance the diode takes 4.8 uA and the cross device 3.2 uA; D1 and D2 sit near 0.75 V.
XML1 D1 D1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=3
XML2 D2 D2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=3
XMX1 D1 D2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=4.5
XMX2 D2 D1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=4.5
* dummy: a 1/4.5 device at each end of the loads' row (layout), every terminal on VSS.
XDL1 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=4.5
XDL2 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=4.5
* Steering stage (design review of the first whole circuit, D1, D4): FB falls -> FBH falls -> XMP1 takes more -> D1
* rises -> XMS1 steers more of I_MAX into R_W -> WELL falls (forward bias) -> |Vth| falls -> more pass current. Near
* weak inversion the steered current grows e-fold per n UT (about 35 mV) at its input, about 5 mV of FB error.
* steering pair, nfet_01v8 8/0.5: XMS1 (to WELL) one unit, XMS2 (to VIN) six: at balance one seventh of I_MAX flows
* in R_W, the well parked at about 28 mV of forward bias (clamp bench, 25 to 31 mV over the corners), most of the
* clamp's range left to undershoot. Transient gain there about 6 V/V: a 10 mV dip of FB takes the well most of its bound.
XMS1 WELL D1 ST VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5
XMS2 VIN D2 ST VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 m=6 mult=6
* dummy: an 8/0.5 unit at each end of the steering row (layout), every terminal on VSS.
XDS1 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5
XDS2 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5
* floor drive, a DC servo: below XMG's trip, near main_amp's floor where the pass device is weak, FD rises and XMFD
* (drain on WELL, beside XMS1) takes I_MAX, so the well gives the pass current that the gate alone cannot; at ss_cold,
* VIN 1.6 V, 5 mA it holds the well forward, the pass device's VSD near vdsat (design review of the drawn core, F1).
* XMG (nfet_01v8_lvt 20/0.5) against XMFP and XMFP2, two pfet_01v8_lvt 0.42/1 units of VBP in series (the bias
* diode's L, F4): about 0.1 uA, a trip low enough for short_fwd. CFD (MOS 15/15, about 1.9 pF) and XMFD's small
* gm (1/2) keep the servo's unity gain well below the loop's crossover.
XMFP FDQ VBP VIN VIN sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1
XMFP2 FDP VBP FDQ VIN sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1
XMFS FD BENB FDP VIN sky130_fd_pr__pfet_01v8 w=1 l=0.15
XMG FD GATE VSS VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5
XCFD VSS FD VSS VSS sky130_fd_pr__nfet_01v8 w=15 l=15
XMFD WELL FD ST VSS sky130_fd_pr__nfet_01v8 w=1 l=2
* RDY: one quarter of a bias unit (0.5 uA) charges CRDY (MIM 30 x 30 um, about 1.8 pF) from EN's rise;
* EN low discharges it. Two inverters square it up: RDY rises about 3 us after EN at tt, once the loop
* regulates (design notes, Start-up from EN).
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
* high resistors). 43 um was set, before C_W came back, by the clamp bench's step about 60 mV above that while the
* steering stage's common source recharges: 287 mV at ss_cold, extracted, under the 0.30 V bound.
XRW VIN WELL VSS sky130_fd_pr__res_high_po w=1.41 l=43
* C_W: MIM 14 x 14 um (about 0.4 pF at tt) from VIN to WELL beside R_W, bottom plate on VIN: holds WELL against a
* fast VOUT edge (design review of the drawn core, F2). Larger slows the well path, which CC's local loop passes too.
* Sizing runs, schematic: short_fwd 299.9 mV at ss_cold, 5 mA (short bench); least pm_gate_0, 3 corners, 46.0 deg.
XCW WELL VIN sky130_fd_pr__cap_mim_m3_1 w=14 l=14 m=1
* servo gate: holds the floor servo off while FB is far below VREF (a short on VOUT or the start-up ramp), where
* the gate is at its floor because VOUT is low, not for lack of headroom, and the well's bound would only add pass
* current (F2): below the trip FBLO rises and XMFK (nfet_01v8 1/0.5, apart from the detector XMG) holds FD at VSS.
* XMND (nfet_01v8_lvt 4/1) pulls FBLO to VSS against XMNP (pfet_01v8_lvt 0.42/1: a bias unit's L, about a tenth of
* its W/L, a fraction of a microamp). Trip (FB where FBLO crosses VIN / 2, vload bench): 0.42 / 0.46 / 0.36 V at
* tt / ss_cold / ff_hot, well below the 0.588 V of FB at the drive bench's 2 % point.
XMNP FBLO VBP VIN VIN sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1
XMND FBLO FB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1
XMFK FD FBLO VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5
.ends bulk_amp
