* ldo_top: wiring only. The regulator with its trim comparator; trim_sar closes the trim loop outside.
* Ports as the plan of record (architecture, Ports of the regulator); TRIM[4:0] = T4..T0.
.include ldo_core.spice
.subckt ldo_top VIN VSS VOUT VREF IBIAS EN BULK_EN T4 T3 T2 T1 T0 VTARGET STROBE CMP_RST CMP_OUT
xcore VIN VSS VOUT VREF IBIAS EN BULK_EN T4 T3 T2 T1 T0 FB FB FB GATE GATE ldo_core
xcomp VIN VSS VOUT VTARGET STROBE CMP_RST CMP_OUT trim_comp
.ends ldo_top
