Horlux input transistor's collector current at tt, 3.3 V, 27 C, on the schematic

* The extraction adds capacitance only, so this operating point is also the extracted core's.
.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 27
.param vdd=3.3 vddd=1.2 iavg=0
.options reltol=1e-4 method=gear rshunt=1e12

.include ../netlists/horlux_afe.spice
.include harness.spice
XAFE VDD 0 VDDD IN OUTP OUTN IBIAS RST_N LO_D INJ_ON_D UNIT1_D UNIT2_D horlux_afe

VDD VDD 0 {vdd}
VDDD VDDD 0 {vddd}
IPD 0 PDK dc {iavg}
VRST RST_S 0 {vddd}
VLO LO_S 0 0
VINJ INJ_S 0 0
VU1 U1_S 0 0
VU2 U2_S 0 0

.control
set num_threads=1
op
let ic_q1_ma = (@q.xafe.xtop.xcore.xstage.xq1a.qnpn13g2[ic] + @q.xafe.xtop.xcore.xstage.xq1b.qnpn13g2[ic] + @q.xafe.xtop.xcore.xstage.xq1c.qnpn13g2[ic] + @q.xafe.xtop.xcore.xstage.xq1d.qnpn13g2[ic]) * 1e3
print ic_q1_ma
.endc
.end
