Horlux loop gains by Tian's method
.include ../netlists/horlux_afe.spice
.include harness.spice
XTOP VDD 0 VDDD IN OUTP OUTN IBIAS RST_N LO_D INJ_ON_D UNIT1_D UNIT2_D EF EFL EFR EFRL SK horlux_open_loops
.param iavg=0 vddd=1.2
* logic_high carries VDDD's level into the control section under a name of its own, because the
* vector of node VDDD in each plot would hide one called vddd.
.csparam logic_high={vddd}

* A stricter pivot threshold than the default 1e-3 finds the low-range operating point at ff_cold with 500 uA
* of light, where the default ends with every node at NaN.
.option pivrel=1e-2

VDD VDD 0 {vdd}
VDDD VDDD 0 {vddd}
IPD 0 PDK dc {iavg}
VRST RST_S 0 {vddd}
VLO LO_S 0 0
VINJ INJ_S 0 0
VU1 U1_S 0 0
VU2 U2_S 0 0

* Each probe is a voltage source between the driving and the loaded side and a current source into the loaded side.
* The voltage run and the current run give the loop gain of one loop at a time.
VPM EFL EF dc 0 ac 0
IPM 0 EFL dc 0 ac 0
VPR EFRL EFR dc 0 ac 0
IPR 0 EFRL dc 0 ac 0
VPDC IN SK dc 0 ac 0
IPDC 0 IN dc 0 ac 0

.control
set num_threads=1

* The probes, the range and the reset are switched by altering their sources, because a reset would
* parse the whole netlist again for each of the twelve analyses.

* main loop, high range
alter @vpm[acmag] = 1
ac dec 20 10meg 100g
let v1 = v(efl)
let i1 = i(vpm)
alter @vpm[acmag] = 0
alter @ipm[acmag] = 1
ac dec 20 10meg 100g
let t = -1 / (1 - 1 / (2 * (ac1.i1 * v(efl) - ac1.v1 * i(vpm)) + ac1.v1 + i(vpm)))
let tdb = db(t)
let tph = 180 + 180 / pi * cph(t)
meas ac pm_high_deg find tph when tdb=0 fall=last

* replica loop, high range
alter @ipm[acmag] = 0
alter @vpr[acmag] = 1
ac dec 20 10meg 100g
let v1 = v(efrl)
let i1 = i(vpr)
alter @vpr[acmag] = 0
alter @ipr[acmag] = 1
ac dec 20 10meg 100g
let t = -1 / (1 - 1 / (2 * (ac3.i1 * v(efrl) - ac3.v1 * i(vpr)) + ac3.v1 + i(vpr)))
let tdb = db(t)
let tph = 180 + 180 / pi * cph(t)
meas ac pm_rep_high_deg find tph when tdb=0 fall=last

* dc-cancellation loop
alter @ipr[acmag] = 0
alter @vpdc[acmag] = 1
ac dec 20 1 100meg
let v1 = v(in)
let i1 = i(vpdc)
alter @vpdc[acmag] = 0
alter @ipdc[acmag] = 1
ac dec 20 1 100meg
let t = -1 / (1 - 1 / (2 * (ac5.i1 * v(in) - ac5.v1 * i(vpdc)) + ac5.v1 + i(vpdc)))
let tdb = db(t)
let tph = 180 + 180 / pi * cph(t)
meas ac pm_dc_deg find tph when tdb=0 fall=1

* main loop, low range
alter @ipdc[acmag] = 0
alter vlo dc = $&logic_high
alter @vpm[acmag] = 1
ac dec 20 10meg 100g
let v1 = v(efl)
let i1 = i(vpm)
alter @vpm[acmag] = 0
alter @ipm[acmag] = 1
ac dec 20 10meg 100g
let t = -1 / (1 - 1 / (2 * (ac7.i1 * v(efl) - ac7.v1 * i(vpm)) + ac7.v1 + i(vpm)))
let tdb = db(t)
let tph = 180 + 180 / pi * cph(t)
meas ac pm_low_deg find tph when tdb=0 fall=last

* replica loop, low range
alter @ipm[acmag] = 0
alter @vpr[acmag] = 1
ac dec 20 10meg 100g
let v1 = v(efrl)
let i1 = i(vpr)
alter @vpr[acmag] = 0
alter @ipr[acmag] = 1
ac dec 20 10meg 100g
let t = -1 / (1 - 1 / (2 * (ac9.i1 * v(efrl) - ac9.v1 * i(vpr)) + ac9.v1 + i(vpr)))
let tdb = db(t)
let tph = 180 + 180 / pi * cph(t)
meas ac pm_rep_low_deg find tph when tdb=0 fall=last

* dc-cancellation loop while RST_N is low
* The preset switches hold the OTA's output and short its inputs while the first stage is boosted,
* so the loop gain stays far below unity and has no crossover; its largest value is the figure.
alter @ipr[acmag] = 0
alter vlo dc = 0
alter vrst dc = 0
alter @vpdc[acmag] = 1
ac dec 20 1 100meg
let v1 = v(in)
let i1 = i(vpdc)
alter @vpdc[acmag] = 0
alter @ipdc[acmag] = 1
ac dec 20 1 100meg
let t = -1 / (1 - 1 / (2 * (ac11.i1 * v(in) - ac11.v1 * i(vpdc)) + ac11.v1 + i(vpdc)))
let tdb = db(t)
meas ac loop_dc_reset_db max tdb
shell sh $ROOT/benches/cputime.sh
.endc
.end
