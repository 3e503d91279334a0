tobulkldo load_cap_ac: load_cap's capacitance at 1 MHz, from an AC current into VOUT
* 1 A of AC into VOUT, VSS at ground; C = Im(I / V(VOUT)) / (2 pi f), so the 1 G resistor that gives
* VOUT its DC level (1.2 V, the regulated output; the MIM is linear) drops out.
* No supply: the block is a capacitor between VOUT and VSS, so the deck does not use the corner's vdd.
*   cap_pf: the capacitance at 1 MHz, the 40 units and the extracted wiring of VOUT and VSS.
xdut vout 0 load_cap
iac 0 vout dc 0 ac 1
rdc vout vdc 1g
vdc vdc 0 1.2
.control
set noaskquit
save v(vout)
ac lin 1 1meg 1meg
let yin = 1 / v(vout)
let cap_pf = imag(yin) / (2 * 3.14159265358979 * 1e6) * 1e12
echo "cap_pf = $&cap_pf"
.endc
.end
