Horlux output offset with mismatch
.include ../netlists/horlux_afe.spice
.include harness.spice
XAFE VDD 0 VDDD IN OUTP OUTN IBIAS RST_N LO_D INJ_ON_D UNIT1_D UNIT2_D horlux_afe
.param iavg=0 vddd=1.2 lo=0

VDD VDD 0 {vdd}
VDDD VDDD 0 {vddd}
IPD 0 PDK dc {iavg}
VRST RST_S 0 {vddd}
VLO LO_S 0 {lo*vddd}
VINJ INJ_S 0 0
VU1 U1_S 0 0
VU2 U2_S 0 0

.control
set num_threads=1

* A main sink under 2 uA means the loop has railed.

* high range
op
let vos_mv = (v(outp) - v(outn)) * 1e3
let sink_ua = @n.xafe.xtop.xdc.xms.nsg13_hv_nmos[ids] * 1e6
let ota_in_mv = (v(xafe.xtop.xdc.sp) - v(xafe.xtop.xdc.sn)) * 1e3
let divider_error_pct = 100 * (v(xafe.xtop.xdc.sp) / v(outp) - v(xafe.xtop.xdc.sn) / v(outn)) / (v(xafe.xtop.xdc.sn) / v(outn))
print vos_mv sink_ua ota_in_mv divider_error_pct

* low range
alterparam lo=1
reset
op
let vos_mv = (v(outp) - v(outn)) * 1e3
let sink_ua = @n.xafe.xtop.xdc.xms.nsg13_hv_nmos[ids] * 1e6
let ota_in_mv = (v(xafe.xtop.xdc.sp) - v(xafe.xtop.xdc.sn)) * 1e3
let divider_error_pct = 100 * (v(xafe.xtop.xdc.sp) / v(outp) - v(xafe.xtop.xdc.sn) / v(outn)) / (v(xafe.xtop.xdc.sn) / v(outn))
print vos_mv sink_ua ota_in_mv divider_error_pct
shell sh $ROOT/benches/cputime.sh
.endc
.end
