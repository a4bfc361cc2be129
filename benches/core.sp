Horlux core bandwidth, high range
XCORE VDD 0 IN INR EF EF EFR EFR B2 B2R LO IB_CORE horlux_core

VDD VDD 0 {vdd}
IBC VDD IB_CORE 20u
VLO LO 0 0

* photodiode with its 300 fF and 50 Ohm
IPD 0 PDK dc 0 ac 1
CPD PDK 0 300f
RPD PDK IN 50

* post-amplifier inputs
* 6.1 fF is Im(Y)/omega of one input of netlists/postamp.spice at 50 to 200 MHz, the other input held at the
* same dc, in an ac run about its operating point (B2 from 1.60 to 1.85 V, 1 mA tail, 150 fF loads).
* It moves by under 0.2 fF from ss_cold to ff_hot.
CB2 B2 0 6.1f
CB2R B2R 0 6.1f

.control
set num_threads=1
ac dec 40 1meg 20g
let zdb = db(v(b2) - v(b2r))
meas ac z_core_dbohm find zdb at=10meg
let edge = z_core_dbohm - 3
meas ac bw_core when zdb=edge fall=last
let bw_core_mhz = bw_core / 1e6
print bw_core_mhz
shell sh $ROOT/benches/cputime.sh
.endc
.end
