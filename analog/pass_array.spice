* pass_array: the PMOS pass device of tobulkldo, in its own n-well (WELL).
* S = VIN, G = gate from main_amp, D = VOUT, WELL = the pass device's n-well, driven by bulk_amp, SNS = the
* current limit's sense finger's drain, to main_amp's limit (design review of the drawn core, F2).
* VSS = the p+ guard ring around the n-well, on the substrate: no device of the schematic touches it; the
* drawn block ties it so that the n-well's capacitance to the substrate extracts onto WELL-to-VSS.
* Sized from a DC run of pfet_01v8 (one 10 um device, gate 0.25 V, VSD 0.376 V, signoff sim at each corner):
* ss_cold on-current 27.6 uA/um at L 0.18 um; ff_hot leakage 1.6 nA/um at L 0.18 um with the gate at
* VIN - 0.15 V and 0.22 V of well forward bias (design review R4).
.subckt pass_array S G D WELL VSS SNS
* 240 um: 6 mA (5 mA and 20% spare) at ss_cold, VIN 1.6 V, VOUT 1.224 V, gate 0.25 V, well at VIN, needs 217 um.
* L 0.18 um: leakage about 0.4 uA at ff_hot (budget 5 uA). 48 fingers of 5 um sharing drains and sources:
* AD = 24 x 5 x 0.29, AS = 25 x 5 x 0.29 um2 (0.29 um stripes); perimeters count only the stripes' 0.29 um ends.
XMP D G S WELL sky130_fd_pr__pfet_01v8 w=240 l=0.18 nf=48 ad=34.8 as=36.25 pd=13.92 ps=24.5
* SNS: the limit's sense finger, 1 um beside the 240 um (same L, gate, source, WELL), drain held at VOUT by a cascode
* (F2): 24.7 / 22.5 / 28.0 uA at 5 mA (tt / ss_cold / ff_hot, vload bench, schematic), the limit's only cost (main_amp's
* limit section). Junction areas as for a lone 1 um finger.
XMSN SNS G S WELL sky130_fd_pr__pfet_01v8 w=1 l=0.18 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends pass_array
