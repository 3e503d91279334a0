* ldo_top: wiring only. The regulator with its trim comparator; trim_sar closes the trim loop outside.
* Ports as the plan of record (architecture, Ports of the regulator); TRIM[4:0] = T4..T0.
.include ldo_core.spice
.subckt ldo_top VIN VSS VOUT VREF IBIAS EN BULK_EN T4 T3 T2 T1 T0 VTARGET STROBE CMP_RST CMP_OUT
xcore VIN VSS VOUT VREF IBIAS EN BULK_EN T4 T3 T2 T1 T0 FB FB FB GATE GATE SNS SNS ldo_core
xcomp VIN VSS VOUT VTARGET STROBE CMP_RST CMP_OUT trim_comp
* Wire loads (the floorplan, datasheet, Plots; 86.9 aF/um of metal 3, as in ldo_core): the comparator's nets to
* trim_sar and VTARGET to the plan's edge (its pad).
cwstb STROBE VSS 17.1f   $ 197 um
cwcrs CMP_RST VSS 10.0f  $ 115 um
cwcout CMP_OUT VSS 11.5f $ 133 um
cwvtg VTARGET VSS 7.1f   $ 82 um
.ends ldo_top
