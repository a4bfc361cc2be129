Horlux PRBS7 link at 1 Gb/s
.include ../netlists/horlux_afe.spice
.include harness.spice
.include prbs7.spice
XAFE VDD 0 VDDD IN OUTP OUTN IBIAS RST_N LO_D INJ_ON_D UNIT1_D UNIT2_D horlux_afe
.param iavg=20u ipp=20u ilow={iavg-ipp/2} ihigh={iavg+ipp/2} vddd=1.2 lo=0

VDD VDD 0 {vdd}
VDDD VDDD 0 {vddd}
VRST RST_S 0 {vddd}
VLO LO_S 0 {lo*vddd}
VINJ INJ_S 0 0
VU1 U1_S 0 0
VU2 U2_S 0 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save outp outn pattern
tran 10p 131n 0 10p
linearize
wrdata eye.txt v(outp,outn) v(pattern)
shell sh $ROOT/benches/cputime.sh
.endc
.end
