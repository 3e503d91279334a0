tobulkldo bias_dc: the bias block's reference currents, each read as a copy by its own test device
* bias alone: VIN from vdd, the bench's 2 uA from VIN into IBIAS, EN at VIN. Each output's current is read
* through a test device of the regulator's own unit on that output, its drain held by an ideal source:
*   ibn_ua: an nfet_01v8 4/2 (the unit of every nfet mirror) on IBIAS, drain at IBIAS's own voltage (a copy
*     with the diode's VDS, so it reads the diode's current: 2 uA by design); ibn_low_ua: the same unit
*     with its drain at 0.15 V, the VDS that the netlist says the mirrors need (moderate inversion at 2 uA).
*   ibp_ua: a pfet_01v8_lvt 4/1 (bulk_amp's tail unit) on VBP, source VIN, drain at VBP's own voltage:
*     XMN1's copy of the reference through XMPD, 2 uA by design.
*   icn_ua: an nfet_01v8 0.5/4 on VCN, drain at VCN: the current of the diode XMCN (XMP2, half a pfet
*     unit: 1 uA by design). icp_ua: a pfet_01v8_lvt 0.5/2 on VCP from VIN, drain at VCP: the current of
*     the diode XMCP (XMN3, half an nfet unit: 1 uA by design).
*   vbn_v, vbp_v (VIN - VBP), vcn_v, vcp_v (VIN - VCP): the gate voltages, for the record.
*   ivin_ua: the block's current from VIN, the bench's 2 uA included, the pfet test devices' apart
*     (6 uA by design: 2 + XMPD 2 + XMP2 1 + XMCP 1).
xdut vin 0 ibias en vbp vcn vcp bias
vin vin 0 {vdd}
iib vin ibias 2u
ven en 0 {vdd}
* test devices: drains through 0 V sources (the current) from ideal copies of the node's voltage
xtn dn ibias 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2
vtn dn0 dn 0
etn dn0 0 ibias 0 1
xtl dl ibias 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2
vtl dl 0 0.15
xtp dp vbp vin vin sky130_fd_pr__pfet_01v8_lvt w=4 l=1
vtp dp dp0 0
etp dp0 0 vbp 0 1
xtcn dcn vcn 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=4
vtcn dcn0 dcn 0
etcn dcn0 0 vcn 0 1
xtcp dcp vcp vin vin sky130_fd_pr__pfet_01v8_lvt w=0.5 l=2
vtcp dcp dcp0 0
etcp dcp0 0 vcp 0 1
.control
set noaskquit
op
let ibn_ua = i(vtn) * 1e6
let ibn_low_ua = -i(vtl) * 1e6
let ibp_ua = i(vtp) * 1e6
let icn_ua = i(vtcn) * 1e6
let icp_ua = i(vtcp) * 1e6
let vbn_v = v(ibias)
let vbp_v = v(vin) - v(vbp)
let vcn_v = v(vcn)
let vcp_v = v(vin) - v(vcp)
let ivin_ua = -i(vin) * 1e6 - ibp_ua - icp_ua
print ibn_ua ibn_low_ua ibp_ua icn_ua icp_ua vbn_v vbp_v vcn_v vcp_v ivin_ua
.endc
.end
