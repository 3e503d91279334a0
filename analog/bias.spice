* bias: one diode nfet takes the bench's 2 uA; mirrors of it give every current of the regulator.
* Outputs are mirror gate voltages: IBIAS itself (the nfet unit's gate, 2 uA; the level above calls it VBN),
* VBP (pfet_01v8_lvt unit, 2 uA), VCN and VCP (gate voltages of the folded cascode's nfet and pfet cascodes).
* EN low: IBIAS (VBN) to VSS and VBP to VIN, so every mirror of the regulator is off; 2 uA of the bench
* still flows, into the EN switch. Budget: 4 uA beyond the bench's 2 uA (plan: at most 10): the iq bench reads the
* bias block's share, the bench's 2 uA included, as 6.38 / 6.12 / 6.55 uA at tt / ss_cold / ff_hot (schematic).
.subckt bias VIN VSS IBIAS EN VBP VCN VCP
* EN inverter from VIN; small, it switches only at enable.
XIEN_P ENB EN VIN VIN sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XIEN_N ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* Reference diode: unit nfet 4/2 (W/L 2), moderate inversion at 2 uA, so its mirrors need only about
* 0.15 V of VDS; L 2 um for output resistance and matching of the mirrors made of it.
XMNR IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2
XSWN IBIAS ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* pfet reference: a unit nfet sinks 2 uA from a diode pfet_01v8_lvt 4/1 (same device as the tails).
XMN1 VBP IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2
XMPD VBP VBP VIN VIN sky130_fd_pr__pfet_01v8_lvt w=4 l=1
XSWP VBP EN VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* VCN: half a pfet_01v8_lvt unit (2/1) into a long nfet diode (W/L 0.5/4, the density of 2 uA into 1/4): VCN =
* VGS of the cascode plus about 0.15 V for the sinks below it; 1.31 / 1.19 / 1.39 uA at tt / ss_cold / ff_hot
* (bias_dc bench, extracted: XMP2's VSD exceeds its diode's, so it copies more than half of 2 uA).
XMP2 VCN VBP VIN VIN sky130_fd_pr__pfet_01v8_lvt w=2 l=1
XMCN VCN VCN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4
* VCP: half an nfet unit (2/2) sinks 0.96 / 0.89 / 1.01 uA (bias_dc bench) from a pfet_01v8_lvt diode of W/L
* 0.5/2 (the density of 2 uA into 1/2) to VIN: VIN - VCP is the lvt cascodes' VSG (about 0.6 V) plus about
* 0.24 V across the pfet sources.
XMN3 VCP IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2
XMCP VCP VCP VIN VIN sky130_fd_pr__pfet_01v8_lvt w=0.5 l=2
* VCN's capacitor: an nfet_01v8 3/3 with its gate on VCN (about 80 fF): the folded node's swing, coupled through
* the nfet cascodes' gate capacitance, moves VCN (its diode at 1 uA has twice the impedance) less. 3 um: pm_gate_0
* at ff_hot 45.4 deg, 43.9 without it (loopgate bench, extracted, three blocks drawn); larger costs 5 mA margin at tt.
XCVN VSS VCN VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=3
.ends bias
