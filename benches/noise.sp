Horlux input noise current in the high range
.include ../netlists/horlux_afe.spice
.include harness.spice
XAFE VDD 0 VDDD IN OUTP OUTN IBIAS RST_N LO_D INJ_ON_D UNIT1_D UNIT2_D horlux_afe
.param iavg=0 vddd=1.2

VDD VDD 0 {vdd}
VDDD VDDD 0 {vddd}
IPD 0 PDK dc {iavg} ac 1
VRST RST_S 0 {vddd}
VLO LO_S 0 0
VINJ INJ_S 0 0
VU1 U1_S 0 0
VU2 U2_S 0 0

.control
set num_threads=1

* input-referred noise
noise v(outp,outn) ipd dec 40 100k 600meg
* ngspice gives the integrated totals as rms values, not as powers.
setplot noise2
let in_rms_na = inoise_total * 1e9
print in_rms_na
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata in_density.txt inoise_spectrum

* differential output noise
* The band runs to 20 GHz, far past the 1.6 GHz bandwidth and the post-amplifier's pole, so it
* holds all the noise that a step record of the tester sees. This is the size of the noise in
* the tester's noisy test record.
noise v(outp,outn) ipd dec 20 100k 20g
setplot noise4
let out_rms_mv = onoise_total * 1e3
print out_rms_mv
shell sh $ROOT/benches/cputime.sh
.endc
.end
