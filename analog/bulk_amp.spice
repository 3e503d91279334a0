* bulk_amp: fast well loop. A five-transistor preamp of low, defined gain (pfet_01v8_lvt pair and tail,
* nfet diode loads) drives a current-steering stage: I_MAX (20 uA) is steered between R_W (VIN to WELL,
* always connected) and VIN. That stage is the well clamp: VIN - WELL lies in [0, I_MAX x R_W] whatever
* the gain, offset, temperature or start-up state (design review R1). I_MAX x R_W = 0.25 V nominal.
* Polarity: FB below VREF -> more current in the FB-side preamp device -> its diode load rises -> MS1
* steers more I_MAX into R_W -> WELL falls (forward bias) -> |Vth| falls -> more pass current.
* Currents: preamp 4 uA, I_MAX 20 uA (budget 50 uA).
.subckt bulk_amp VIN VSS FB VREF WELL VBN VBP BULK_EN
* BULK_EN inverter from VIN.
XIB_P BENB BULK_EN VIN VIN sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XIB_N BENB BULK_EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* preamp tail: two pfet_01v8_lvt units of the bias (4 uA), behind a series switch on for BULK_EN high.
XMT PT VBP VIN VIN sky130_fd_pr__pfet_01v8_lvt w=4 l=1 m=2
XMTS TAIL BENB PT VIN sky130_fd_pr__pfet_01v8 w=2 l=0.15
* pair: 8/2 each (16 um2), separate instances; weak inversion, gm about 55 uS at 2 uA.
XMP1 D1 FB TAIL VIN sky130_fd_pr__pfet_01v8_lvt w=8 l=2
XMP2 D2 VREF TAIL VIN sky130_fd_pr__pfet_01v8_lvt w=8 l=2
* diode loads: 1/4, strong inversion (overdrive about 0.25 V, gm about 16 uS): preamp gain gm_p/gm_n
* about 3, set by a ratio and not by output resistance.
XML1 D1 D1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4
XML2 D2 D2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4
* steering pair: nfet_01v8_lvt 4/0.5, weak inversion at 10 uA: full steering over about +-0.14 V of
* preamp output, that is about +-45 mV of FB error (plan: at least +-25 mV).
XMS1 WELL D1 ST VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5
XMS2 VIN D2 ST VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5
* I_MAX: ten nfet units (4/2) of the bias diode, 20 uA, behind a series switch on for BULK_EN high.
XMI ST BULK_EN STI VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15
XMIM STI VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 m=10
* R_W: res_high_po 1.41 x 53 um, about 12.5 kOhm, so I_MAX x R_W = 0.25 V; well pole with about
* 1 pF on WELL near 13 MHz, above the well path's crossover.
XRW VIN WELL VSS sky130_fd_pr__res_high_po w=1.41 l=53
* C_W: MIM 22 x 22 um, about 1 pF, VIN to WELL beside R_W: holds the well against the pass gate's fast
* fall at enable, which coupled about 100 mV past the clamp's bound at ss_cold; the well pole moves
* down to about R_W x (C_W + C_well), near 10 MHz, still above the well path's crossover.
XCW WELL VIN sky130_fd_pr__cap_mim_m3_1 w=22 l=22 m=1
.ends bulk_amp
