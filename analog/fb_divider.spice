* fb_divider: trimmable feedback divider of tobulkldo
* VOUT = 1.2 V x (1 + (code - 16) x 0.25%), code = TRIM[4:0] = T4..T0 (VIN-level logic), 16 nominal.
* The main loop forces FB = VREF = 0.6 V, so the tap fraction FB/VOUT = 0.5 / (1 + (code-16) x 0.0025).
* FB's pole (the string's 24-27 kOhm at the tap against FB's load) is led by XCFF from VOUT to FB: with 0.5 pF on FB
* the divider bench reads FB -5.2 / -4.1 / -5.6 deg against VOUT at 2 MHz (tt / ss_cold / ff_hot, extracted run; design notes,
* The divider's own resistance sets a pole at FB, and Margin wherever the regulator runs).
.subckt fb_divider VOUT VSS FB T4 T3 T2 T1 T0 VIN

* String: 79 identical res_high_po units, w 1.41 l 8 um, bodies b on VSS: one size everywhere, so the ratio holds at
* every process and temperature corner; each its own instance (no m), so each mismatches on its own. R_u about 2.12
* kOhm at tt (body 325 Ohm/sq x (8 + 0.247)/1.409 = 1.90 kOhm plus the 0.22 kOhm head); 45.89 R_u = 97 kOhm: 12.3 uA
* at 1.2 V (tt), 11 uA (ss_cold, res high), 14 uA (ff_hot, res low). Unit sigma about 0.8% (body 2.06%/sqrt(w l),
* head 6.3%/sqrt(w) on 0.22 kOhm): fraction sigma about 0.5 x sqrt(2) x 0.8%/sqrt(23) = 0.12%.
* bottom: 22 units VSS .. NB
XRB1 VSS NB1 VSS sky130_fd_pr__res_high_po w=1.41 l=8   $ bottom unit
XRB2 NB1 NB2 VSS sky130_fd_pr__res_high_po w=1.41 l=8
XRB3 NB2 NB3 VSS sky130_fd_pr__res_high_po w=1.41 l=8
XRB4 NB3 NB4 VSS sky130_fd_pr__res_high_po w=1.41 l=8
XRB5 NB4 NB5 VSS sky130_fd_pr__res_high_po w=1.41 l=8
XRB6 NB5 NB6 VSS sky130_fd_pr__res_high_po w=1.41 l=8
XRB7 NB6 NB7 VSS sky130_fd_pr__res_high_po w=1.41 l=8
XRB8 NB7 NB8 VSS sky130_fd_pr__res_high_po w=1.41 l=8
XRB9 NB8 NB9 VSS sky130_fd_pr__res_high_po w=1.41 l=8
XRB10 NB9 NB10 VSS sky130_fd_pr__res_high_po w=1.41 l=8
XRB11 NB10 NB11 VSS sky130_fd_pr__res_high_po w=1.41 l=8
XRB12 NB11 NB12 VSS sky130_fd_pr__res_high_po w=1.41 l=8
XRB13 NB12 NB13 VSS sky130_fd_pr__res_high_po w=1.41 l=8
XRB14 NB13 NB14 VSS sky130_fd_pr__res_high_po w=1.41 l=8
XRB15 NB14 NB15 VSS sky130_fd_pr__res_high_po w=1.41 l=8
XRB16 NB15 NB16 VSS sky130_fd_pr__res_high_po w=1.41 l=8
XRB17 NB16 NB17 VSS sky130_fd_pr__res_high_po w=1.41 l=8
XRB18 NB17 NB18 VSS sky130_fd_pr__res_high_po w=1.41 l=8
XRB19 NB18 NB19 VSS sky130_fd_pr__res_high_po w=1.41 l=8
XRB20 NB19 NB20 VSS sky130_fd_pr__res_high_po w=1.41 l=8
XRB21 NB20 NB21 VSS sky130_fd_pr__res_high_po w=1.41 l=8
XRB22 NB21 NB VSS sky130_fd_pr__res_high_po w=1.41 l=8
* The shunts across blocks H and L (XRSH, XRSL) make a tap segment R_u/18 or R_u/17 without tiny resistors, and so
* follow the non-uniform law 0.5/(1+x) (its steps shrink 13% from code 0 to 31) piecewise: ideal steps 0.237-0.260%
* (0.25 +- 0.013%), code 16 at 1.2 V +0.007%, span -3.95% / +3.76% (law -4.00% / +3.75%).
* block H: 2 untapped units NB .. TAP31, then TAP31 .. TAP16, one unit per tap segment
XRH1 NB NH1 VSS sky130_fd_pr__res_high_po w=1.41 l=8   $ untapped: places code 31 (+3.76%)
XRH2 NH1 TAP31 VSS sky130_fd_pr__res_high_po w=1.41 l=8
XRH31 TAP31 TAP30 VSS sky130_fd_pr__res_high_po w=1.41 l=8
XRH30 TAP30 TAP29 VSS sky130_fd_pr__res_high_po w=1.41 l=8
XRH29 TAP29 TAP28 VSS sky130_fd_pr__res_high_po w=1.41 l=8
XRH28 TAP28 TAP27 VSS sky130_fd_pr__res_high_po w=1.41 l=8
XRH27 TAP27 TAP26 VSS sky130_fd_pr__res_high_po w=1.41 l=8
XRH26 TAP26 TAP25 VSS sky130_fd_pr__res_high_po w=1.41 l=8
XRH25 TAP25 TAP24 VSS sky130_fd_pr__res_high_po w=1.41 l=8
XRH24 TAP24 TAP23 VSS sky130_fd_pr__res_high_po w=1.41 l=8
XRH23 TAP23 TAP22 VSS sky130_fd_pr__res_high_po w=1.41 l=8
XRH22 TAP22 TAP21 VSS sky130_fd_pr__res_high_po w=1.41 l=8
XRH21 TAP21 TAP20 VSS sky130_fd_pr__res_high_po w=1.41 l=8
XRH20 TAP20 TAP19 VSS sky130_fd_pr__res_high_po w=1.41 l=8
XRH19 TAP19 TAP18 VSS sky130_fd_pr__res_high_po w=1.41 l=8
XRH18 TAP18 TAP17 VSS sky130_fd_pr__res_high_po w=1.41 l=8
XRH17 TAP17 TAP16 VSS sky130_fd_pr__res_high_po w=1.41 l=8
XRSH NB TAP16 VSS sky130_fd_pr__res_high_po w=1.41 l=8   $ shunt: block H = 17||1 R_u, segment R_u/18
* block L: TAP16 .. TAP0, one unit per tap segment
XRL16 TAP16 TAP15 VSS sky130_fd_pr__res_high_po w=1.41 l=8
XRL15 TAP15 TAP14 VSS sky130_fd_pr__res_high_po w=1.41 l=8
XRL14 TAP14 TAP13 VSS sky130_fd_pr__res_high_po w=1.41 l=8
XRL13 TAP13 TAP12 VSS sky130_fd_pr__res_high_po w=1.41 l=8
XRL12 TAP12 TAP11 VSS sky130_fd_pr__res_high_po w=1.41 l=8
XRL11 TAP11 TAP10 VSS sky130_fd_pr__res_high_po w=1.41 l=8
XRL10 TAP10 TAP9 VSS sky130_fd_pr__res_high_po w=1.41 l=8
XRL9 TAP9 TAP8 VSS sky130_fd_pr__res_high_po w=1.41 l=8
XRL8 TAP8 TAP7 VSS sky130_fd_pr__res_high_po w=1.41 l=8
XRL7 TAP7 TAP6 VSS sky130_fd_pr__res_high_po w=1.41 l=8
XRL6 TAP6 TAP5 VSS sky130_fd_pr__res_high_po w=1.41 l=8
XRL5 TAP5 TAP4 VSS sky130_fd_pr__res_high_po w=1.41 l=8
XRL4 TAP4 TAP3 VSS sky130_fd_pr__res_high_po w=1.41 l=8
XRL3 TAP3 TAP2 VSS sky130_fd_pr__res_high_po w=1.41 l=8
XRL2 TAP2 TAP1 VSS sky130_fd_pr__res_high_po w=1.41 l=8
XRL1 TAP1 TAP0 VSS sky130_fd_pr__res_high_po w=1.41 l=8
XRSL TAP16 TAP0 VSS sky130_fd_pr__res_high_po w=1.41 l=8   $ shunt: block L = 16||1 R_u, segment R_u/17
* top: 22 units TAP0 .. VOUT
XRT1 TAP0 NT1 VSS sky130_fd_pr__res_high_po w=1.41 l=8
XRT2 NT1 NT2 VSS sky130_fd_pr__res_high_po w=1.41 l=8
XRT3 NT2 NT3 VSS sky130_fd_pr__res_high_po w=1.41 l=8
XRT4 NT3 NT4 VSS sky130_fd_pr__res_high_po w=1.41 l=8
XRT5 NT4 NT5 VSS sky130_fd_pr__res_high_po w=1.41 l=8
XRT6 NT5 NT6 VSS sky130_fd_pr__res_high_po w=1.41 l=8
XRT7 NT6 NT7 VSS sky130_fd_pr__res_high_po w=1.41 l=8
XRT8 NT7 NT8 VSS sky130_fd_pr__res_high_po w=1.41 l=8
XRT9 NT8 NT9 VSS sky130_fd_pr__res_high_po w=1.41 l=8
XRT10 NT9 NT10 VSS sky130_fd_pr__res_high_po w=1.41 l=8
XRT11 NT10 NT11 VSS sky130_fd_pr__res_high_po w=1.41 l=8
XRT12 NT11 NT12 VSS sky130_fd_pr__res_high_po w=1.41 l=8
XRT13 NT12 NT13 VSS sky130_fd_pr__res_high_po w=1.41 l=8
XRT14 NT13 NT14 VSS sky130_fd_pr__res_high_po w=1.41 l=8
XRT15 NT14 NT15 VSS sky130_fd_pr__res_high_po w=1.41 l=8
XRT16 NT15 NT16 VSS sky130_fd_pr__res_high_po w=1.41 l=8
XRT17 NT16 NT17 VSS sky130_fd_pr__res_high_po w=1.41 l=8
XRT18 NT17 NT18 VSS sky130_fd_pr__res_high_po w=1.41 l=8
XRT19 NT18 NT19 VSS sky130_fd_pr__res_high_po w=1.41 l=8
XRT20 NT19 NT20 VSS sky130_fd_pr__res_high_po w=1.41 l=8
XRT21 NT20 NT21 VSS sky130_fd_pr__res_high_po w=1.41 l=8
XRT22 NT21 VOUT VSS sky130_fd_pr__res_high_po w=1.41 l=8

* local inverters from VIN: TnB = not Tn, TnP = Tn restored (minimum-size gates, no DC), so TRIM sees one small gate
* and the switch gates swing rail to rail.
XMPT0B T0B T0 VIN VIN sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
XMNT0B T0B T0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XMPT0P T0P T0B VIN VIN sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
XMNT0P T0P T0B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XMPT1B T1B T1 VIN VIN sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
XMNT1B T1B T1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XMPT1P T1P T1B VIN VIN sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
XMNT1P T1P T1B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XMPT2B T2B T2 VIN VIN sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
XMNT2B T2B T2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XMPT2P T2P T2B VIN VIN sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
XMNT2P T2P T2B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XMPT3B T3B T3 VIN VIN sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
XMNT3B T3B T3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XMPT3P T3P T3B VIN VIN sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
XMNT3P T3P T3B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XMPT4B T4B T4 VIN VIN sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
XMNT4B T4B T4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XMPT4P T4P T4B VIN VIN sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
XMNT4P T4P T4B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* switch tree: 5 switches in series from any tap to FB, T0 picking between neighbouring taps, T4 between halves; bit n
* low takes the even branch (gate TnB), high the odd one (gate TnP). FB drives gates only, so the tree carries no DC;
* off-switch leakage at ff_hot flows through the same path and is in the divider bench's ff_hot figures.
* nfet_01v8_lvt w=3 l=0.15 nf=1 (budget 15 kOhm for the 5 in series): gate at VIN, source near 0.6 V, so the worst
* case is ss_cold (VIN 1.6 V, 0 C, Vth raised by 0.6 V of body bias) and a low VIN while it ramps (design notes, VOUT
* sat on VIN up to 1.355 V in the start-up ramp); wider adds tree capacitance. AS AD PS PD so the junctions exist.
XS0_0E TAP0 T0B S0_0 VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 nf=1 as=0.87 ad=0.87 ps=6.58 pd=6.58
XS0_0O TAP1 T0P S0_0 VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 nf=1 as=0.87 ad=0.87 ps=6.58 pd=6.58
XS0_1E TAP2 T0B S0_1 VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 nf=1 as=0.87 ad=0.87 ps=6.58 pd=6.58
XS0_1O TAP3 T0P S0_1 VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 nf=1 as=0.87 ad=0.87 ps=6.58 pd=6.58
XS0_2E TAP4 T0B S0_2 VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 nf=1 as=0.87 ad=0.87 ps=6.58 pd=6.58
XS0_2O TAP5 T0P S0_2 VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 nf=1 as=0.87 ad=0.87 ps=6.58 pd=6.58
XS0_3E TAP6 T0B S0_3 VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 nf=1 as=0.87 ad=0.87 ps=6.58 pd=6.58
XS0_3O TAP7 T0P S0_3 VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 nf=1 as=0.87 ad=0.87 ps=6.58 pd=6.58
XS0_4E TAP8 T0B S0_4 VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 nf=1 as=0.87 ad=0.87 ps=6.58 pd=6.58
XS0_4O TAP9 T0P S0_4 VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 nf=1 as=0.87 ad=0.87 ps=6.58 pd=6.58
XS0_5E TAP10 T0B S0_5 VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 nf=1 as=0.87 ad=0.87 ps=6.58 pd=6.58
XS0_5O TAP11 T0P S0_5 VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 nf=1 as=0.87 ad=0.87 ps=6.58 pd=6.58
XS0_6E TAP12 T0B S0_6 VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 nf=1 as=0.87 ad=0.87 ps=6.58 pd=6.58
XS0_6O TAP13 T0P S0_6 VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 nf=1 as=0.87 ad=0.87 ps=6.58 pd=6.58
XS0_7E TAP14 T0B S0_7 VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 nf=1 as=0.87 ad=0.87 ps=6.58 pd=6.58
XS0_7O TAP15 T0P S0_7 VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 nf=1 as=0.87 ad=0.87 ps=6.58 pd=6.58
XS0_8E TAP16 T0B S0_8 VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 nf=1 as=0.87 ad=0.87 ps=6.58 pd=6.58
XS0_8O TAP17 T0P S0_8 VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 nf=1 as=0.87 ad=0.87 ps=6.58 pd=6.58
XS0_9E TAP18 T0B S0_9 VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 nf=1 as=0.87 ad=0.87 ps=6.58 pd=6.58
XS0_9O TAP19 T0P S0_9 VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 nf=1 as=0.87 ad=0.87 ps=6.58 pd=6.58
XS0_10E TAP20 T0B S0_10 VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 nf=1 as=0.87 ad=0.87 ps=6.58 pd=6.58
XS0_10O TAP21 T0P S0_10 VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 nf=1 as=0.87 ad=0.87 ps=6.58 pd=6.58
XS0_11E TAP22 T0B S0_11 VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 nf=1 as=0.87 ad=0.87 ps=6.58 pd=6.58
XS0_11O TAP23 T0P S0_11 VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 nf=1 as=0.87 ad=0.87 ps=6.58 pd=6.58
XS0_12E TAP24 T0B S0_12 VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 nf=1 as=0.87 ad=0.87 ps=6.58 pd=6.58
XS0_12O TAP25 T0P S0_12 VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 nf=1 as=0.87 ad=0.87 ps=6.58 pd=6.58
XS0_13E TAP26 T0B S0_13 VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 nf=1 as=0.87 ad=0.87 ps=6.58 pd=6.58
XS0_13O TAP27 T0P S0_13 VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 nf=1 as=0.87 ad=0.87 ps=6.58 pd=6.58
XS0_14E TAP28 T0B S0_14 VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 nf=1 as=0.87 ad=0.87 ps=6.58 pd=6.58
XS0_14O TAP29 T0P S0_14 VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 nf=1 as=0.87 ad=0.87 ps=6.58 pd=6.58
XS0_15E TAP30 T0B S0_15 VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 nf=1 as=0.87 ad=0.87 ps=6.58 pd=6.58
XS0_15O TAP31 T0P S0_15 VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 nf=1 as=0.87 ad=0.87 ps=6.58 pd=6.58
XS1_0E S0_0 T1B S1_0 VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 nf=1 as=0.87 ad=0.87 ps=6.58 pd=6.58
XS1_0O S0_1 T1P S1_0 VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 nf=1 as=0.87 ad=0.87 ps=6.58 pd=6.58
XS1_1E S0_2 T1B S1_1 VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 nf=1 as=0.87 ad=0.87 ps=6.58 pd=6.58
XS1_1O S0_3 T1P S1_1 VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 nf=1 as=0.87 ad=0.87 ps=6.58 pd=6.58
XS1_2E S0_4 T1B S1_2 VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 nf=1 as=0.87 ad=0.87 ps=6.58 pd=6.58
XS1_2O S0_5 T1P S1_2 VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 nf=1 as=0.87 ad=0.87 ps=6.58 pd=6.58
XS1_3E S0_6 T1B S1_3 VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 nf=1 as=0.87 ad=0.87 ps=6.58 pd=6.58
XS1_3O S0_7 T1P S1_3 VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 nf=1 as=0.87 ad=0.87 ps=6.58 pd=6.58
XS1_4E S0_8 T1B S1_4 VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 nf=1 as=0.87 ad=0.87 ps=6.58 pd=6.58
XS1_4O S0_9 T1P S1_4 VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 nf=1 as=0.87 ad=0.87 ps=6.58 pd=6.58
XS1_5E S0_10 T1B S1_5 VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 nf=1 as=0.87 ad=0.87 ps=6.58 pd=6.58
XS1_5O S0_11 T1P S1_5 VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 nf=1 as=0.87 ad=0.87 ps=6.58 pd=6.58
XS1_6E S0_12 T1B S1_6 VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 nf=1 as=0.87 ad=0.87 ps=6.58 pd=6.58
XS1_6O S0_13 T1P S1_6 VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 nf=1 as=0.87 ad=0.87 ps=6.58 pd=6.58
XS1_7E S0_14 T1B S1_7 VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 nf=1 as=0.87 ad=0.87 ps=6.58 pd=6.58
XS1_7O S0_15 T1P S1_7 VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 nf=1 as=0.87 ad=0.87 ps=6.58 pd=6.58
XS2_0E S1_0 T2B S2_0 VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 nf=1 as=0.87 ad=0.87 ps=6.58 pd=6.58
XS2_0O S1_1 T2P S2_0 VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 nf=1 as=0.87 ad=0.87 ps=6.58 pd=6.58
XS2_1E S1_2 T2B S2_1 VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 nf=1 as=0.87 ad=0.87 ps=6.58 pd=6.58
XS2_1O S1_3 T2P S2_1 VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 nf=1 as=0.87 ad=0.87 ps=6.58 pd=6.58
XS2_2E S1_4 T2B S2_2 VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 nf=1 as=0.87 ad=0.87 ps=6.58 pd=6.58
XS2_2O S1_5 T2P S2_2 VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 nf=1 as=0.87 ad=0.87 ps=6.58 pd=6.58
XS2_3E S1_6 T2B S2_3 VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 nf=1 as=0.87 ad=0.87 ps=6.58 pd=6.58
XS2_3O S1_7 T2P S2_3 VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 nf=1 as=0.87 ad=0.87 ps=6.58 pd=6.58
XS3_0E S2_0 T3B S3_0 VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 nf=1 as=0.87 ad=0.87 ps=6.58 pd=6.58
XS3_0O S2_1 T3P S3_0 VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 nf=1 as=0.87 ad=0.87 ps=6.58 pd=6.58
XS3_1E S2_2 T3B S3_1 VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 nf=1 as=0.87 ad=0.87 ps=6.58 pd=6.58
XS3_1O S2_3 T3P S3_1 VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 nf=1 as=0.87 ad=0.87 ps=6.58 pd=6.58
XS4_0E S3_0 T4B FB VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 nf=1 as=0.87 ad=0.87 ps=6.58 pd=6.58
XS4_0O S3_1 T4P FB VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 nf=1 as=0.87 ad=0.87 ps=6.58 pd=6.58
* XCFF: feed-forward MIM 18 x 18 um from VOUT (bottom plate, its substrate parasitic on the low-impedance side) to FB:
* a zero-pole pair that leads FB's pole near the loop's crossover. 18 um balances the divider loop's margin under
* mismatch against the gate loop's at no load, which a larger XCFF lowers (design notes, Margin wherever it runs).
XCFF FB VOUT sky130_fd_pr__cap_mim_m3_1 w=18 l=18 m=1
.ends fb_divider
