Horlux loop gains by Tian's method
.include ../netlists/horlux_afe.spice
.include harness.spice
XTOP VDD 0 VDDD IN OUTP OUTN IBIAS RST_N LO_D INJ_ON_D UNIT1_D UNIT2_D EF EFL EFR EFRL SK horlux_open_loops
.param iavg=0 vddd=1.2 lo=0 probe=1 loopmain=0 looprep=0 loopdc=0 reset=0

* A stricter pivot threshold than the default 1e-3 finds the low-range operating point at ff_cold with 500 uA
* of light, where the default ends with every node at NaN.
.option pivrel=1e-2

VDD VDD 0 {vdd}
VDDD VDDD 0 {vddd}
IPD 0 PDK dc {iavg}
VRST RST_S 0 {(1-reset)*vddd}
VLO LO_S 0 {lo*vddd}
VINJ INJ_S 0 0
VU1 U1_S 0 0
VU2 U2_S 0 0

* Each probe is a voltage source between the driving and the loaded side and a current source into the loaded side.
* The voltage run (probe=1) and the current run (probe=0) give the loop gain of one loop at a time.
VPM EFL EF dc 0 ac {probe*loopmain}
IPM 0 EFL dc 0 ac {(1-probe)*loopmain}
VPR EFRL EFR dc 0 ac {probe*looprep}
IPR 0 EFRL dc 0 ac {(1-probe)*looprep}
VPDC IN SK dc 0 ac {probe*loopdc}
IPDC 0 IN dc 0 ac {(1-probe)*loopdc}

.control
set num_threads=1

* main loop, high range
alterparam loopmain=1
alterparam probe=1
reset
ac dec 20 10meg 100g
let v1 = v(efl)
let i1 = i(vpm)
alterparam probe=0
reset
ac dec 20 10meg 100g
let t = -1 / (1 - 1 / (2 * (ac1.i1 * v(efl) - ac1.v1 * i(vpm)) + ac1.v1 + i(vpm)))
let tdb = db(t)
let tph = 180 + 180 / pi * cph(t)
meas ac pm_high_deg find tph when tdb=0 fall=last

* replica loop, high range
alterparam loopmain=0
alterparam looprep=1
alterparam probe=1
reset
ac dec 20 10meg 100g
let v1 = v(efrl)
let i1 = i(vpr)
alterparam probe=0
reset
ac dec 20 10meg 100g
let t = -1 / (1 - 1 / (2 * (ac3.i1 * v(efrl) - ac3.v1 * i(vpr)) + ac3.v1 + i(vpr)))
let tdb = db(t)
let tph = 180 + 180 / pi * cph(t)
meas ac pm_rep_high_deg find tph when tdb=0 fall=last

* dc-cancellation loop
alterparam looprep=0
alterparam loopdc=1
alterparam probe=1
reset
ac dec 20 1 100meg
let v1 = v(in)
let i1 = i(vpdc)
alterparam probe=0
reset
ac dec 20 1 100meg
let t = -1 / (1 - 1 / (2 * (ac5.i1 * v(in) - ac5.v1 * i(vpdc)) + ac5.v1 + i(vpdc)))
let tdb = db(t)
let tph = 180 + 180 / pi * cph(t)
meas ac pm_dc_deg find tph when tdb=0 fall=1

* main loop, low range
alterparam loopdc=0
alterparam lo=1
alterparam loopmain=1
alterparam probe=1
reset
ac dec 20 10meg 100g
let v1 = v(efl)
let i1 = i(vpm)
alterparam probe=0
reset
ac dec 20 10meg 100g
let t = -1 / (1 - 1 / (2 * (ac7.i1 * v(efl) - ac7.v1 * i(vpm)) + ac7.v1 + i(vpm)))
let tdb = db(t)
let tph = 180 + 180 / pi * cph(t)
meas ac pm_low_deg find tph when tdb=0 fall=last

* replica loop, low range
alterparam loopmain=0
alterparam looprep=1
alterparam probe=1
reset
ac dec 20 10meg 100g
let v1 = v(efrl)
let i1 = i(vpr)
alterparam probe=0
reset
ac dec 20 10meg 100g
let t = -1 / (1 - 1 / (2 * (ac9.i1 * v(efrl) - ac9.v1 * i(vpr)) + ac9.v1 + i(vpr)))
let tdb = db(t)
let tph = 180 + 180 / pi * cph(t)
meas ac pm_rep_low_deg find tph when tdb=0 fall=last

* dc-cancellation loop while RST_N is low
* The preset switches hold the OTA's output and short its inputs while the first stage is boosted,
* so the loop gain stays far below unity and has no crossover; its largest value is the figure.
alterparam looprep=0
alterparam lo=0
alterparam loopdc=1
alterparam reset=1
alterparam probe=1
reset
ac dec 20 1 100meg
let v1 = v(in)
let i1 = i(vpdc)
alterparam probe=0
reset
ac dec 20 1 100meg
let t = -1 / (1 - 1 / (2 * (ac11.i1 * v(in) - ac11.v1 * i(vpdc)) + ac11.v1 + i(vpdc)))
let tdb = db(t)
meas ac loop_dc_reset_db max tdb
shell sh $ROOT/benches/cputime.sh
.endc
.end
