Horlux idle supply current
.include ../netlists/horlux_afe.spice
.include harness.spice
XAFE VDD 0 VDDD IN OUTP OUTN IBIAS RST_N LO_D INJ_ON_D UNIT1_D UNIT2_D horlux_afe
.param iavg=0 vddd=1.2

VDD VDD 0 {vdd}
VDDD VDDD 0 {vddd}
IPD 0 PDK dc {iavg}
VRST RST_S 0 {vddd}
VLO LO_S 0 0
VINJ INJ_S 0 0
VU1 U1_S 0 0
VU2 U2_S 0 0

* The current is read from a transient, because a failed operating point falls back to one and can leave a latch undecided.
.control
set num_threads=1
tran 50p 100n
meas tran idd avg i(vdd) from=50n to=100n
let idd_ma = -idd * 1e3
print idd_ma
shell sh $ROOT/benches/cputime.sh
.endc
.end
