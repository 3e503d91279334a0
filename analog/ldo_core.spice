* ldo_core: wiring only. The regulator without the trim comparator.
* FBD is the divider's tap, FBM and FBB the FB inputs of main_amp and bulk_amp; ldo_top joins all three.
* The loop bench keeps them apart: one probe at the divider breaks both loops (the specification, Use
* cases, 2), and each path can be measured alone.
* GO is main_amp's output and GP the pass gate; ldo_top joins them. The gate-loop bench breaks the loop
* there, which every gate-path loop passes, CC's local one included (design review of the first whole
* circuit, D6).
* SNS is the current limit's sense finger (pass_array's drain) and SNSM main_amp's limit input; ldo_top joins
* them. The short, vload and limitloop benches put their own 0 V source between them to read the sense current.
.subckt ldo_core VIN VSS VOUT VREF IBIAS EN BULK_EN T4 T3 T2 T1 T0 FBD FBM FBB GO GP SNS SNSM
xbias VIN VSS IBIAS EN VBP VCN VCP bias
xmain VIN VSS FBM VREF GO VOUT IBIAS VCN VCP EN SNSM main_amp
xbulk VIN VSS FBB VREF WELL IBIAS VBP BULK_EN EN GP bulk_amp
xpass VIN GP VOUT WELL VSS SNS pass_array
xdiv VOUT VSS FBD T4 T3 T2 T1 T0 VIN fb_divider
xload VOUT VSS load_cap
* Wire loads until a top level is drawn: every net between two drawn blocks, its length in the floorplan (datasheet,
* Plots; a rectilinear spanning tree pin to pin) times 86.9 aF/um, a 0.4 um metal 3 wire over the substrate (the
* kit's Magic extraction rules). The blocks' own wiring is in their extracted netlists (pass_array's WELL to VSS,
* about 45 fF; design review R8). GATE's whole tree sits on GP, the pass side of the gate-loop bench's break; FB's
* branches sit on FBM and FBB, the amplifiers' side of the loop bench's probe.
cwgate GP VSS 14.3f     $ GATE: main_amp OUT to the pass gate and bulk_amp's floor detector, 164 um
cwwell WELL VSS 8.8f    $ WELL: bulk_amp to the pass device's well ring, 102 um
cwfbm FBM VSS 8.1f      $ FB, branch to main_amp: from the divider's FB stub, 93 um
cwfbb FBB VSS 28.0f     $ FB, branch to bulk_amp: its FB pin is on its far side, 322 um
cwvout VOUT VSS 40.1f   $ VOUT's sense: pass drain, divider top, main_amp, comparator, load plate, 461 um
cwsns SNS VSS 4.9f      $ SNS: the sense finger's drain to main_amp's limit, 56 um
cwibias IBIAS VSS 11.3f $ IBIAS (VBN): bias's diode to main_amp and bulk_amp, 130 um
cwvcn VCN VSS 9.5f      $ VCN: bias to main_amp's nfet cascodes, 109 um
cwvcp VCP VSS 9.4f      $ VCP: bias to main_amp's pfet cascodes, 108 um
cwvbp VBP VSS 8.3f      $ VBP: bias to bulk_amp, 95 um
cwen EN VSS 11.2f       $ EN: bias, main_amp and bulk_amp, 129 um
cwvref VREF VSS 15.4f   $ VREF: main_amp and bulk_amp, 177 um
cwben BULK_EN VSS 6.6f  $ BULK_EN: bulk_amp to the plan's edge (its pad), 76 um
cwt4 T4 VSS 7.8f        $ T[4:0]: trim_sar (the flow's block) to the divider's bit inputs, 78 to 96 um
cwt3 T3 VSS 7.0f
cwt2 T2 VSS 6.7f
cwt1 T1 VSS 7.5f
cwt0 T0 VSS 8.3f
.ends ldo_core
