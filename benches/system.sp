Horlux power-up, data in both ranges, a range change, photodiode steps and the test sequence through the controller
.include ../netlists/horlux_afe.spice
.include ../netlists/controller.spice
.include prbs7_system.spice
XAFE VDD 0 VDDD IN OUTP OUTN IBIAS RST_N LO_D INJ_ON_D UNIT1_D UNIT2_D horlux_afe
XCTRL VDDD 0 CLK RST_N RANGE_LO TEST_EN LO_D INJ_ON_D UNIT1_D UNIT2_D TEST_MARK controller
* Each burst stays within its range: 20 uA p-p in the high range, 300 uA p-p in the low range, both on
* 150 uA, so that the loop needs no new settling between them.
.param vddd=1.2 iavg=150u ipp_high=20u ipp_low=300u ilevel1=50u ilevel2=100u
.param ilow1={iavg-ipp_high/2} ihigh1={iavg+ipp_high/2} ilow2={iavg-ipp_low/2} ihigh2={iavg+ipp_low/2}

* photodiode, next stage and bias reference
CPD PDK 0 300f
RPD PDK IN 50
CLP OUTP 0 150f
CLN OUTN 0 150f
IBIAS VDD IBIAS 20u
CMARK TEST_MARK 0 50f

* VDD first, with the light, then VDDD; reset released at 20 us; the clock starts at 119.5 us, after the loop has settled
VDD VDD 0 pwl(0 0 5u {vdd})
VDDD VDDD 0 pwl(0 0 5u 0 6u {vddd})
VRST RST_S 0 pwl(0 0 20u 0 20.0001u {vddd})
RRST RST_S RST_N 1k
VCLK CLK_T 0 pulse(0 {vddd} 119.5u 100p 100p 4.9n 10n)
RCLK CLK_S CLK 50
* One clock pulse at 10 us, during reset: d_cosim hands the controller its inputs only when one of
* them changes, so without an input event while RST_N is low its registers never see the reset.
VCLKR CLK_S CLK_T pwl(0 0 10u 0 10.0001u {vddd} 10.005u {vddd} 10.0051u 0)

* high-range burst at 120 us, low range requested at 120.2 us, low-range burst at 120.4 us
VRANGE RANGE_S 0 pwl(0 0 120.2u 0 120.2001u {vddd})
RRANGE RANGE_S RANGE_LO 1k

* photodiode steps of the low-range test levels on the controller's schedule, from 120.7 us, with REFMARK
* high during each step; they are the reference that the test sequence is held to
IREF 0 PDK pwl(0 0 121020.0n 0 121020.1n {ilevel1} 121340.0n {ilevel1} 121340.1n 0 121660.0n 0 121660.1n {ilevel2} 121980.0n {ilevel2} 121980.1n 0 122300.0n 0 122300.1n {ilevel1} 122620.0n {ilevel1} 122620.1n 0 122940.0n 0 122940.1n {ilevel2} 123260.0n {ilevel2} 123260.1n 0 123580.0n 0 123580.1n {ilevel1} 123900.0n {ilevel1} 123900.1n 0 124220.0n 0 124220.1n {ilevel2} 124540.0n {ilevel2} 124540.1n 0 124860.0n 0 124860.1n {ilevel1} 125180.0n {ilevel1} 125180.1n 0 125500.0n 0 125500.1n {ilevel2} 125820.0n {ilevel2} 125820.1n 0)
VREFMARK REFMARK 0 pwl(0 0 121020.0n 0 121020.1n 1 121340.0n 1 121340.1n 0 121660.0n 0 121660.1n 1 121980.0n 1 121980.1n 0 122300.0n 0 122300.1n 1 122620.0n 1 122620.1n 0 122940.0n 0 122940.1n 1 123260.0n 1 123260.1n 0 123580.0n 0 123580.1n 1 123900.0n 1 123900.1n 0 124220.0n 0 124220.1n 1 124540.0n 1 124540.1n 0 124860.0n 0 124860.1n 1 125180.0n 1 125180.1n 0 125500.0n 0 125500.1n 1 125820.0n 1 125820.1n 0)
RREFMARK REFMARK 0 1meg

* test sequence from 126 us, latched in the low range
VTEST TEST_S 0 pwl(0 0 126u 0 126.0001u {vddd})
RTEST TEST_S TEST_EN 1k

.control
set num_threads=1
set wr_singlescale

* The record runs on a copy of this netlist that also saves every gate, source and drain node of its
* sg13_hv transistors, and its extremes are written for horlux.gate_max.
shell env PYTHONPATH=$ROOT python3 -m horlux.gate_max prepare
source gate_circuit.cir
save outp outn pattern test_mark refmark lo_d inj_on_d
* wrdata writes 9 digits unless told, 1 ps at 120 us, and steps shorter than that would repeat a time.
set numdgt=15
tran 1n 134.2u 0 20n
set curplotname = system
wrdata eye.txt v(outp,outn) v(pattern)
wrdata reference.txt v(outp,outn) v(refmark)
wrdata sequence.txt v(outp,outn) v(test_mark)
meas tran mark_pulses_high when v(test_mark)=0.6 rise=8
meas tran range_lo_at when v(lo_d)=0.6 rise=1
set gate_plots = ( $curplot )
source gate_measure.cir
shell sh $ROOT/benches/cputime.sh
.endc
.end
