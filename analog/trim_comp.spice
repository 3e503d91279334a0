* trim_comp: StrongARM latch comparator with an SR hold latch (tobulkldo trim loop).
* VIN     supply, 1.6-1.8 V (also the logic level of STROBE, CMP_RST and OUT); VSS ground (substrate)
* INP     VOUT of the regulator (50 pF on it), common mode 1.2 V; INN VTARGET, a pad forced to 1.2 V
* STROBE  low: precharge; rising edge: one decision (from trim_sar)
* CMP_RST high: hold latch and OUT forced low (power-up, EN low, SAR in reset)
* OUT     1 when INP > INN, held between strobes; full-swing VIN logic
* Offset (sigma <= 1.4 mV target, 2 mV limit): the input pair carries it directly; the latch's devices count
* divided by the pair's integration gain, which a weak tail keeps high (small overdrive, slow integration).
* Kickback: each gate is sampled through a small pfet switch that opens before the tail turns on and closes only
* after the precharge has put the pair back off, so the pair's channel charge (~40 fC a decision, ~1 mV on VOUT's
* 50 pF) stays on the isolated gates and VOUT sees only the switches' own injection (< 1 fC).
* No static current: with STROBE low the tail is open and every latch node precharged to VIN; all logic is static
* CMOS, every logic pfet at L 0.25 um (an off pfet_01v8 at ff, 85 C: 40 nA/um at L 0.15 um, 2 pA/um at 0.25).

.subckt trim_comp VIN VSS INP INN STROBE CMP_RST OUT

* --- clock phases. clk: opens the sample switches; clkd (two gates later): tail on,
* precharge off; sw = clk OR clkdd: the switches close ~1-2 ns after clkd has fallen.
* first stage: the one small gate that trim_sar's STROBE sees
XMB1N clkb STROBE VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XMB1P clkb STROBE VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=0.25 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XMB2N clk clkb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XMB2P clk clkb VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=0.25 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XMB3N clkdb clk VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XMB3P clkdb clk VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=0.25 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
* clkd drives the tail switch (2 um) and 4 precharge gates (4 x 2 um): 2/4 um inverter
XMB4N clkd clkdb VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XMB4P clkd clkdb VIN VIN sky130_fd_pr__pfet_01v8 w=4 l=0.25 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
* slow pair (L = 2 um) delays clkd by ~1-2 ns for the switches' closing edge
XMB5N clkddb clkd VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 nf=1
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
XMB5P clkddb clkd VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=2 nf=1
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
XMB6N clkdd clkddb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 nf=1
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
XMB6P clkdd clkddb VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=2 nf=1
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
* swb = NOR2(clk, clkdd); sw = not swb (high: switches open)
XSW1N swb clk VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XSW2N swb clkdd VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XSW1P swa1 clk VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=0.25 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XSW2P swb clkdd swa1 VIN sky130_fd_pr__pfet_01v8 w=2 l=0.25 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XSW3N sw swb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XSW3P sw swb VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=0.25 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58

* --- sample switches: pfet 0.5/0.15 (Vsg = 1.2 V when on; off with the gate at VIN).
* Smallest practical, so their injection into the gates (and onto VOUT) stays < 1 fC.
* Each gate tracks its input while STROBE is low (closed again ~2 ns after the precharge).
XSP gp sw INP VIN sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1
+ ad=0.15 as=0.15 pd=1.6 ps=1.6
XSN gn sw INN VIN sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1
+ ad=0.15 as=0.15 pd=1.6 ps=1.6
* hold capacitors, MIM 16x16 um (0.5 pF): hold the sampled gates while the pair's channel
* forms (~60 fC, a common-mode droop of ~0.1 V); MIM mismatch 0.47%/sqrt(256) = 0.03%
XCP gp VSS sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XCN gn VSS sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* --- StrongARM core
* tail, three in series: XM0 1/4 with its gate at VIN limits the current to tens of uA so the
* pair integrates at a small overdrive (gain ahead of the latch; decision ~9 ns at 3 mV);
* its long gate sits at VIN, not on the clock (design notes, trim_comp);
* XM0S 2/0.15 switches it with clkd; XM0D 2/0.15 opens it once the latch has decided
* (nd low), so the pair's channel stops growing after the decision.
XM0 tail VIN tsw VSS sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XM0S tsw clkd tdn VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XM0D tdn nd VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
* input pair 24/1, separate instances (own mismatch draws): 0.69 mV a device, 0.97 mV for the pair (the kit's
* Pelgrom slope for nfet_01v8, 3.36 mV*um; 3.4 mV*um, flat with current, over 60 devices from 1 to 100 uA);
* 4 fingers of 6 um keep the drain junctions on P and Q small and equal
* tail precharge 2/0.15: puts the tail at VIN between strobes, so the pair is fully off
* (no channel charge) in a state that does not depend on how long the precharge lasted; the
* gates then come back to exactly their sampled charge before the switches close
XM11 tail clkd VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XM1 p gp tail VSS sky130_fd_pr__nfet_01v8 w=24 l=1 nf=4
+ ad=3.48 as=5.22 pd=28.32 ps=42.48
XM2 q gn tail VSS sky130_fd_pr__nfet_01v8 w=24 l=1 nf=4
+ ad=3.48 as=5.22 pd=28.32 ps=42.48
* latch nfets 4/0.5 (2 um2 each): L above minimum for matching, short enough to regenerate
XM3 xn yn p VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2
+ ad=0.58 as=1.16 pd=4.58 ps=9.16
XM4 yn xn q VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2
+ ad=0.58 as=1.16 pd=4.58 ps=9.16
* latch pfets 4/0.5: they act only once xn/yn have fallen by a pfet Vth, after the gain
* of the integration phase
XM5 xn yn VIN VIN sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=2
+ ad=0.58 as=1.16 pd=4.58 ps=9.16
XM6 yn xn VIN VIN sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=2
+ ad=0.58 as=1.16 pd=4.58 ps=9.16
* precharge switches 2/0.15: outputs and P/Q back to VIN within a few ns of the 50 ns low;
* resetting P/Q too removes memory between decisions
XM7 xn clkd VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XM8 yn clkd VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XM9 p clkd VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XM10 q clkd VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58

* --- output inverters: equal loads on xn and yn (an unequal load is an offset);
* xn falls when INP wins, so s = not xn sets the latch; r = not yn resets it
XMS_N s xn VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS_P s xn VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=0.25 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XMR_N r yn VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XMR_P r yn VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=0.25 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
* nd = NOR2(s, r): high until either side has decided, then opens the tail (XM0D)
XND_N1 nd s VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XND_N2 nd r VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XND_P1 nda1 s VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=0.25 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XND_P2 nd r nda1 VIN sky130_fd_pr__pfet_01v8 w=2 l=0.25 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58

* --- SR hold latch (NOR pair), reset-dominant: qq = NOR3(r, qb, CMP_RST), qb = NOR2(s, qq).
* CMP_RST high forces qq low whatever the strobe does, so no state is ever solved at mid-rail.
* NOR3: three series pfets 3/0.15, three parallel nfets 1/0.15
XQ_N1 qq r VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XQ_N2 qq qb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XQ_N3 qq CMP_RST VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XQ_P1 qa1 CMP_RST VIN VIN sky130_fd_pr__pfet_01v8 w=3 l=0.25 nf=1
+ ad=0.87 as=0.87 pd=6.58 ps=6.58
XQ_P2 qa2 r qa1 VIN sky130_fd_pr__pfet_01v8 w=3 l=0.25 nf=1
+ ad=0.87 as=0.87 pd=6.58 ps=6.58
XQ_P3 qq qb qa2 VIN sky130_fd_pr__pfet_01v8 w=3 l=0.25 nf=1
+ ad=0.87 as=0.87 pd=6.58 ps=6.58
* NOR2: two series pfets 2/0.15, two parallel nfets 1/0.15
XQB_N1 qb s VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XQB_N2 qb qq VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XQB_P1 qba1 s VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=0.25 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XQB_P2 qb qq qba1 VIN sky130_fd_pr__pfet_01v8 w=2 l=0.25 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58

* --- output buffer: two inverters, OUT = qq; the last one (2/4 um) drives an adc_bridge
* input or a standard-cell input (a few fF) with sub-ns edges
XO1N ob qq VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XO1P ob qq VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=0.25 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XO2N OUT ob VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XO2P OUT ob VIN VIN sky130_fd_pr__pfet_01v8 w=4 l=0.25 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends trim_comp
