Horlux transimpedance, bandwidth, low corner and passband flatness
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

* Each range prints its 10 MHz figure, then the least and the greatest from 300 kHz to 100 MHz
* under the same name, and its flatness from ten times its low corner to 100 MHz.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* high range
ac dec 40 100 10g
let zdb = db(v(outp,outn))
wrdata z_high.txt zdb
meas ac z_high_dbohm find zdb at=10meg
let edge = z_high_dbohm - 3
meas ac bw_high when zdb=edge fall=last
meas ac f_low when zdb=edge rise=1
let bw_high_mhz = bw_high / 1e6
let f_low_khz = f_low / 1e3
print bw_high_mhz f_low_khz
let flat_from = 10 * f_low
meas ac z_flat_min min zdb from=$&flat_from to=100meg
meas ac z_flat_max max zdb from=$&flat_from to=100meg
let flat_high_db = z_flat_max - z_flat_min
print flat_high_db
meas ac z_band_min min zdb from=300k to=100meg
meas ac z_band_max max zdb from=300k to=100meg
let z_high_dbohm = z_band_min
print z_high_dbohm
let z_high_dbohm = z_band_max
print z_high_dbohm

* low range
alterparam lo=1
reset
ac dec 40 10 10g
let zdb = db(v(outp,outn))
wrdata z_low.txt zdb
meas ac z_low_dbohm find zdb at=10meg
let edge = z_low_dbohm - 3
meas ac bw_low when zdb=edge fall=last
meas ac f_low_low when zdb=edge rise=1
let bw_low_mhz = bw_low / 1e6
let f_low_low_khz = f_low_low / 1e3
print bw_low_mhz f_low_low_khz
let flat_from = 10 * f_low_low
meas ac z_flat_min min zdb from=$&flat_from to=100meg
meas ac z_flat_max max zdb from=$&flat_from to=100meg
let flat_low_db = z_flat_max - z_flat_min
print flat_low_db
meas ac z_band_min min zdb from=300k to=100meg
meas ac z_band_max max zdb from=300k to=100meg
let z_low_dbohm = z_band_min
print z_low_dbohm
let z_low_dbohm = z_band_max
print z_low_dbohm
shell sh $ROOT/benches/cputime.sh
.endc
.end
