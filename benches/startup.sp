Horlux start-up from the supply ramp with the controller held in reset
.include ../netlists/horlux_afe.spice
.include harness.spice
XAFE VDD 0 VDDD IN OUTP OUTN IBIAS RST_N LO_D INJ_ON_D UNIT1_D UNIT2_D horlux_afe
.param iavg=0 vddd=1.2

* VDD first with the light already present, then VDDD; RST_N follows VDDD and is released at 20 us, with no clock.
* VDD rises in 5 us, because faster ramps stop on a time step too small near half the supply.
VDD VDD 0 pwl(0 0 5u {vdd})
VDDD VDDD 0 pwl(0 0 5u 0 6u {vddd})
VRST RST_S 0 pwl(0 0 20u 0 20.1u {vddd})
IPD 0 PDK dc {iavg}
VLO LO_S 0 0
VINJ INJ_S 0 0
VU1 U1_S 0 0
VU2 U2_S 0 0

.control
set num_threads=1
set wr_singlescale
save outp outn @n.xafe.xtop.xdc.xms.nsg13_hv_nmos[ids]
* Every node starts at 0 V, as at a real power-up, because the operating point with light and no supply
* does not converge at ss_cold.
* The record ends at 300 us, nearly twice the latest settling (159 us, ss_hot with 500 uA). Against a
* 500 us record settle_us moved by under 0.02 us and vos_final_mv by under 0.01 mV, at ss_hot and ff_hot.
* A print step of 5 ns sets the first steps smaller. With 10 ns the run at ff_hot with 500 uA stopped on a
* time step too small at 0.79 us, in the injector's dump diode, which the light reaches through the steering
* devices before VDD is up. Print steps of 4 and 6 ns, and a 15 ns step limit, gave the same figures.
tran 5n 300u 0 20n uic
let vdiff = v(outp) - v(outn)
meas tran vos_final avg vdiff from=280u to=300u
meas tran sink_final avg @n.xafe.xtop.xdc.xms.nsg13_hv_nmos[ids] from=280u to=300u
let vos_final_mv = vos_final * 1e3
let sink_final_ua = sink_final * 1e6
print vos_final_mv sink_final_ua
linearize
wrdata settle.txt v(outp,outn)
shell sh $ROOT/benches/cputime.sh
.endc
.end
