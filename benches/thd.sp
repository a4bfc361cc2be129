Horlux low-range distortion at 1 mA peak-to-peak and 50 MHz
.include ../netlists/horlux_afe.spice
.include harness.spice
XAFE VDD 0 VDDD IN OUTP OUTN IBIAS RST_N LO_D INJ_ON_D UNIT1_D UNIT2_D horlux_afe
.param iavg=0 vddd=1.2

VDD VDD 0 {vdd}
VDDD VDDD 0 {vddd}
IPD 0 PDK dc {iavg} sin({iavg} 0.5m 50meg)
VRST RST_S 0 {vddd}
VLO LO_S 0 {vddd}
VINJ INJ_S 0 0
VU1 U1_S 0 0
VU2 U2_S 0 0

* The first period settles the start and the last two are analysed. Against the last four periods of a
* 100 ns record the figure moved by under 0.01 dB at ff_hot, the worst corner.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save outp outn
tran 10p 60n 0 10p
linearize
wrdata thd_low.txt v(outp,outn)
shell sh $ROOT/benches/cputime.sh
.endc
.end
