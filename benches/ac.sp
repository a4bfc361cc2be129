Horlux transimpedance, bandwidth and low corner
.include ../netlists/horlux_afe.spice
.include harness.spice
XAFE VDD 0 VDDD IN OUTP OUTN IBIAS RST_N LO_D INJ_ON_D UNIT1_D UNIT2_D horlux_afe
.param iavg=0 vddd=1.2 lo=0

VDD VDD 0 {vdd}
VDDD VDDD 0 {vddd}
IPD 0 PDK dc {iavg} ac 1
VRST RST_S 0 {vddd}
VLO LO_S 0 {lo*vddd}
VINJ INJ_S 0 0
VU1 U1_S 0 0
VU2 U2_S 0 0

.control
set num_threads=1

* high range
ac dec 40 100 10g
let zdb = db(v(outp,outn))
meas ac z_high_dbohm find zdb at=10meg
let edge = z_high_dbohm - 3
meas ac bw_high when zdb=edge fall=last
meas ac f_low when zdb=edge rise=1
let bw_high_mhz = bw_high / 1e6
let f_low_khz = f_low / 1e3
print bw_high_mhz f_low_khz

* low range
alterparam lo=1
reset
ac dec 20 100k 10g
let zdb = db(v(outp,outn))
meas ac z_low_dbohm find zdb at=10meg
shell sh $ROOT/benches/cputime.sh
.endc
.end
