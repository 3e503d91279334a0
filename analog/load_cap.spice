* load_cap: the 50 pF on-chip load of tobulkldo, from sky130_fd_pr__cap_mim_m3_1 units.
* The kit's MIM: C = sw_cap_mim_ca x (w + dw) x (l + dw), ca = 2.0 fF/um2 and dw = 0.15 um at tt
* (cap high: 2.23 fF/um2, dw 0.245 um; cap low: 1.78 fF/um2, dw 0.055 um).
.subckt load_cap VOUT VSS
* Unit 24.85 x 24.85 um (under the kit's 30 um limit, on the 5 nm grid): (24.85 + 0.15)^2 um2 x 2 fF/um2 = 1.250 pF;
* 40 copies in a 5 x 8 array, 50.0 pF at tt. Top plate c0 (metal 4) on VOUT, bottom plate c1 (metal 3) on VSS, so
* its parasitic to the substrate sits on ground. No matching needed: m copies, mult = m (mismatch as for 40 units).
XC1 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85 mult=40 m=40   $ 40 x 1.25 pF = 50 pF at tt
.ends load_cap
