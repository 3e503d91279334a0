* load_cap: the 50 pF on-chip load of tobulkldo, from sky130_fd_pr__cap_mim_m3_1 units
* The kit's MIM: C = sw_cap_mim_ca x (w + dw) x (l + dw), ca = 2.0 fF/um2 and dw = 0.15 um at tt
* (cap high: 2.23 fF/um2, dw 0.245 um; cap low: 1.78 fF/um2, dw 0.055 um).
* Unit 24.85 um x 24.85 um (under the kit's 30 um limit, on the 5 nm grid): (24.85 + 0.15)^2 um2
* x 2 fF/um2 = 1.250 pF; 40 copies in a 5 x 8 array = 50.0 pF at tt.
* Top plate c0 (metal 4, the capm plate) on VOUT, bottom plate c1 (metal 3) on VSS, so the
* bottom plate's parasitic to substrate sits on ground, not on the regulated node.
* A load capacitor needs no matching: the units are m copies (mult = m so that the kit's
* mismatch term scales with the whole area, as for 40 separate units).
.subckt load_cap VOUT VSS
XC1 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85 mult=40 m=40   $ 40 x 1.25 pF = 50 pF at tt
.ends load_cap
