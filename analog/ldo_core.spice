* ldo_core: wiring only. The regulator without the trim comparator.
* FBD is the divider's tap, FBM and FBB the FB inputs of main_amp and bulk_amp; ldo_top joins all three.
* The loop bench keeps them apart: one probe at the divider breaks both loops (the specification, Use
* cases, 2), and each path can be measured alone.
* GO is main_amp's output and GP the pass gate; ldo_top joins them. The gate-loop bench breaks the loop
* there, which every gate-path loop passes, CC's local one included (design review of the first whole
* circuit, D6).
.subckt ldo_core VIN VSS VOUT VREF IBIAS EN BULK_EN T4 T3 T2 T1 T0 FBD FBM FBB GO GP
xbias VIN VSS IBIAS EN VBP VCN VCP bias
xmain VIN VSS FBM VREF GO VOUT IBIAS VCN VCP EN SNSM main_amp
xbulk VIN VSS FBB VREF WELL IBIAS VBP BULK_EN EN GP bulk_amp
xpass VIN GP VOUT WELL VSS SNS pass_array
* The current limit's sense finger (pass_array's SNS) drains into main_amp's limit (SNSM) through an ammeter, vsns,
* so that a bench reads the sense current on the schematic and on the extracted netlists alike.
vsns SNS SNSM 0
xdiv VOUT VSS FBD T4 T3 T2 T1 T0 VIN fb_divider
xload VOUT VSS load_cap
* No wire load on WELL: pass_array is drawn, and the whole-circuit benches simulate its extracted netlist,
* whose WELL-to-VSS capacitance (n-well and tap ring to the substrate, about 45 fF) replaces the 150 fF
* that stood for it (design review R8).
.ends ldo_core
