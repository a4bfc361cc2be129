Horlux test-mode transimpedance against the photodiode in both ranges
.include ../netlists/horlux_afe.spice
.include harness.spice
XAFE VDD 0 VDDD IN OUTP OUTN IBIAS RST_N LO_D INJ_ON_D UNIT1_D UNIT2_D horlux_afe
.param iavg=0 vddd=1.2 lo=0

VDD VDD 0 {vdd}
VDDD VDDD 0 {vddd}
IPD 0 PDK dc {iavg} ac 1
VRST RST_S 0 {vddd}
VLO LO_S 0 {lo*vddd}
VINJ INJ_S 0 {vddd}

* twice off, level 1, off, level 2, 16 ns each from 20 ns, with MARK standing for TEST_MARK
VU1 U1_S 0 pwl(0 0 36n 0 36.1n {vddd} 52n {vddd} 52.1n 0 68n 0 68.1n {vddd} 84n {vddd} 84.1n 0 100n 0 100.1n {vddd} 116n {vddd} 116.1n 0 132n 0 132.1n {vddd} 148n {vddd} 148.1n 0)
VU2 U2_S 0 pwl(0 0 68n 0 68.1n {vddd} 84n {vddd} 84.1n 0 132n 0 132.1n {vddd} 148n {vddd} 148.1n 0)
VMARK MARK 0 pwl(0 0 36n 0 36.1n 1 52n 1 52.1n 0 68n 0 68.1n 1 84n 1 84.1n 0 100n 0 100.1n 1 116n 1 116.1n 0 132n 0 132.1n 1 148n 1 148.1n 0)
RMARK MARK 0 1meg

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save outp outn mark

* high range: photodiode figure at mid-band, its bandwidth, then the injector steps
ac lin 5 9meg 11meg
wrdata zpd_high.txt mag(v(outp,outn))
ac dec 20 10meg 10g
let zdb = db(v(outp,outn))
meas ac zpd_mid find zdb at=10meg
let edge = zpd_mid - 3
meas ac bw_pd when zdb=edge fall=last
let bw_pd_high_mhz = bw_pd / 1e6
print bw_pd_high_mhz
echo "$&bw_pd_high_mhz" > bw_pd_high.txt
* A 40 ps step limit keeps a run near 45 s. Against 20 ps it moves the transimpedance by under
* 0.01 % and the step-derived bandwidth by under 1 % (tt and ff_cold).
tran 20p 165n 0 40p
linearize
wrdata tm_high.txt v(outp,outn) v(mark)

* low range
* A reset drops the saves, and without them every one of the front end's 2581 vectors is kept.
alterparam lo=1
reset
save outp outn mark
ac lin 5 9meg 11meg
wrdata zpd_low.txt mag(v(outp,outn))
tran 20p 165n 0 40p
linearize
wrdata tm_low.txt v(outp,outn) v(mark)
shell sh $ROOT/benches/cputime.sh
.endc
.end
