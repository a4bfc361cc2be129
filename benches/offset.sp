Horlux output offset with mismatch
.include ../netlists/horlux_afe.spice
.include harness.spice
XAFE VDD 0 VDDD IN OUTP OUTN IBIAS RST_N LO_D INJ_ON_D UNIT1_D UNIT2_D horlux_afe
.param iavg=0 vddd=1.2 lo=0
.csparam iavg={iavg}
* logic_high carries VDDD's level into the control section under a name of its own, because the
* vector of node VDDD in each plot would hide one called vddd.
.csparam logic_high={vddd}

VDD VDD 0 {vdd}
VDDD VDDD 0 {vddd}
IPD 0 PDK dc {iavg}
VRST RST_S 0 {vddd}
VLO LO_S 0 {lo*vddd}
VINJ INJ_S 0 0
VU1 U1_S 0 0
VU2 U2_S 0 0

* With light, the photocurrent is swept up from zero, because with the extracted core a direct operating
* point with 500 uA in the low range fails in some samples at ff_cold. vos_mv is printed as the least and
* the greatest output over every point of the sweep in each range, so each is judged. The other figures
* are those of the last point, and a main sink under 2 uA there means the loop has railed.
.control
set num_threads=1
let sweep_step = iavg / 10
let range = 0
while range < 2
  * The low range is set on the source itself, because a reset would parse the whole netlist again,
  * about a tenth of the run.
  if range = 1
    alter vlo dc = $&logic_high
  end
  if iavg > 0
    dc ipd 0 $&iavg $&sweep_step
    let last = length(v(outp)) - 1
    let outp_final = v(outp)[last]
    let outn_final = v(outn)[last]
    let sp_final = v(xafe.xtop.xdc.sp)[last]
    let sn_final = v(xafe.xtop.xdc.sn)[last]
  else
    op
    let outp_final = v(outp)
    let outn_final = v(outn)
    let sp_final = v(xafe.xtop.xdc.sp)
    let sn_final = v(xafe.xtop.xdc.sn)
  end
  let vos_sweep_mv = (v(outp) - v(outn)) * 1e3
  let vos_mv = vecmin(vos_sweep_mv)
  print vos_mv
  let vos_mv = vecmax(vos_sweep_mv)
  print vos_mv
  let sink_ua = @n.xafe.xtop.xdc.xms.nsg13_hv_nmos[ids] * 1e6
  let ota_in_mv = (sp_final - sn_final) * 1e3
  let divider_error_pct = 100 * (sp_final / outp_final - sn_final / outn_final) / (sn_final / outn_final)
  print sink_ua ota_in_mv divider_error_pct
  let range = range + 1
end
shell sh $ROOT/benches/cputime.sh
.endc
.end
