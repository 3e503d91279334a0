* main_amp: folded-cascode error amplifier driving the pass gate (OUT), with cascode (indirect)
* compensation: CC from VOUT into the output branch's folded node, no Miller capacitor on the gate
* (design review R2, R3). pfet_01v8_lvt pair and tail at CM 0.6 V (R6); nfet sinks and cascodes at the
* bottom; pfet sources and cascodes to VIN at the top, so the gate is referenced to VIN.
* Polarity: FB drives the pair device on the mirror side (FOLDA), so FB up -> less current in XM1 ->
* more in the mirror -> OUT (gate) up -> less pass current -> VOUT down. CC works the same way: VOUT up
* pushes current into FOLDB, XM8 takes less, OUT rises.
* Currents: tail 8 uA, sinks 10 uA, each folded branch 6 uA: 20 uA from VIN (budget 35 uA). The sinks
* exceed the whole tail, so a folded branch never starves while the pair is slewing.
.subckt main_amp VIN VSS FB VREF OUT VOUT VBN VBP VCN VCP EN
* tail: four pfet_01v8_lvt units (4/1) of the bias's 2 uA diode: 8 uA.
XMT TAIL VBP VIN VIN sky130_fd_pr__pfet_01v8_lvt w=4 l=1 m=4
* input pair, separate instances: 20/2 each, 40 um2 for offset (design target sigma <= 3 mV overall);
* weak inversion at 4 uA gives gm about 0.11 mS, which with CC sets the crossover (beta gm / 2 pi CC).
* Their n-well is tied to TAIL, not VIN: no body effect, so the tail keeps its headroom down to low VIN.
XM1 FOLDA FB TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=20 l=2
XM2 FOLDB VREF TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=20 l=2
* sinks: five nfet units (4/2) each, 10 uA: moderate inversion, VDS down to about 0.1 V, so the output
* reaches 0.25 V; separate instances so that their mismatch is drawn apart.
XM5 FOLDA VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 m=5
XM6 FOLDB VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 m=5
* nfet cascodes: 8/0.5 at 6 uA, weak inversion: low VGS, and a gm that keeps the folded node's
* impedance low for CC.
XM7 MIRA VCN FOLDA VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5
XM8 OUT VCN FOLDB VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5
* pfet sources: pfet_01v8_lvt 8/2 at 6 uA, their gates on MIRA (low-voltage cascode mirror). lvt, since
* pfet_01v8's threshold near 1 V kept the mirror from working below VIN 1.36 V at ss_cold (plan: alive
* from 1.3 V); L 2 for output resistance: with 8/1 and 8/0.5 lvt devices the loop's DC gain fell to 60 dB
* and PSRR at ss_cold to 38 dB.
XM9 CASA MIRA VIN VIN sky130_fd_pr__pfet_01v8_lvt w=8 l=2
XM10 CASB MIRA VIN VIN sky130_fd_pr__pfet_01v8_lvt w=8 l=2
* pfet cascodes: pfet_01v8_lvt 16/1 at 6 uA, near weak inversion: VSG about 0.6 V at tt (op check).
XM11 MIRA VCP CASA VIN sky130_fd_pr__pfet_01v8_lvt w=16 l=1
XM12 OUT VCP CASB VIN sky130_fd_pr__pfet_01v8_lvt w=16 l=1
* compensation: 1 MIM unit of 30 x 30 um, about 1.8 pF (loop crossover near 2.2 MHz at tt); top plate
* on the quiet, low-impedance folded node, bottom plate (with its substrate parasitic) on VOUT.
XCC FOLDB VOUT sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=1
* EN low pulls the gate to VIN (pass device off).
XMOFF OUT EN VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.15
.ends main_amp
