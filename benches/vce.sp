Horlux collector-emitter and gate voltages through power-up, mode changes, light steps and data
.include ../netlists/horlux_afe.spice
.include harness.spice
.include prbs7.spice
XAFE VDD 0 VDDD IN OUTP OUTN IBIAS RST_N LO_D INJ_ON_D UNIT1_D UNIT2_D horlux_afe
.param vddd=1.2 steady=0 light=0 change=0 tstep=1 modes=0 tmode=1 vdd_delay=0 pulse=0
.param iavg=0 ipp=0 ilow={iavg-ipp/2} ihigh={iavg+ipp/2}

* VDD rises in 5 us before VDDD and RST_N is released at 20 us, unless the run starts steady or VDD
* is delayed until after VDDD
VDD VDD 0 pwl(0 {steady*vdd} 5u {vdd}) td={vdd_delay}
VDDD VDDD 0 pwl(0 {steady*vddd} 5u {steady*vddd} 6u {vddd})
VRST RST_S 0 pwl(0 {steady*vddd} 20u {steady*vddd} 20.0001u {vddd})

* light rising with VDD, or steady, changed by change times 500 uA at tstep
IPD 0 PDK pwl(0 {steady*light*500u} 5u {light*500u} {tstep} {light*500u} {tstep+1n} {(light+change)*500u})

* pulse times 500 uA of light from 2 to 42 ns, with 0.1 ns edges
IPULSE 0 PDK pwl(0 0 2n 0 2.1n {pulse*500u} 42n {pulse*500u} 42.1n 0)

* from tmode: low range, injector on, each unit in and out, injector off, high range
VLO LO_S 0 pwl(0 0 {tmode} 0 {tmode+0.1n} {modes*vddd} {tmode+20u} {modes*vddd} {tmode+20.0001u} 0)
VINJ INJ_S 0 pwl(0 0 {tmode+4u} 0 {tmode+4.0001u} {modes*vddd} {tmode+16u} {modes*vddd} {tmode+16.0001u} 0)
VU1 U1_S 0 pwl(0 0 {tmode+6u} 0 {tmode+6.0001u} {modes*vddd} {tmode+10u} {modes*vddd} {tmode+10.0001u} 0)
VU2 U2_S 0 pwl(0 0 {tmode+8u} 0 {tmode+8.0001u} {modes*vddd} {tmode+12u} {modes*vddd} {tmode+12.0001u} 0)

.control
set num_threads=1

* The records run on a copy of this netlist that also saves every gate, source and drain node of its
* sg13_hv transistors, and their extremes are written for horlux.gate_max after the last record.
* A reset drops the saves made here, so they follow each one.
shell env PYTHONPATH=$ROOT python3 -m horlux.gate_max prepare
source gate_circuit.cir
set gate_plots = ( )

* power-up without and with 500 uA of light; mode changes and a 0 to 500 uA step; a 500 to 0 uA step;
* 600 uA peak-to-peak data on 300 uA; a 40 ns pulse of 500 uA from dark; power-up with VDDD first
* Power-up runs take 5 ns steps, because at 20 ns they stop on a time step too small, and start from a
* discharged circuit, because the operating point with no supply does not converge at ss_cold.
* Each record ends well after the latest maximum of vce_max_v and gate_max_v at the five corners, and
* cutting the records from 100 to 250 us moved neither figure at tt or at ff_hot, the worst corner.
let run = 0
while run < 7
  let from = 0
  if run = 0
    set gate_record = power-up
    * vce_max_v peaks on the supply ramp, by 5 us, and the gates at the reset release at 20 us
    set analysis = ( 5n 40u 0 5n uic )
    let from = 30u
  end
  if run = 1
    set gate_record = light-power-up
    * Q2's V_CE peaks 17 to 34 us after the reset release, while the loop takes up the light
    set analysis = ( 5n 100u 0 5n uic )
    alterparam light=1
    reset
    let from = 30u
  end
  if run = 2
    set gate_record = modes-step
    * the modes change from 2 to 22 us, and Q2's V_CE peaks 21 to 40 us after the step at 30 us
    set analysis = ( 20n 130u 0 20n )
    alterparam steady=1
    alterparam light=0
    alterparam modes=1
    alterparam tmode=2u
    alterparam change=1
    alterparam tstep=30u
    reset
  end
  if run = 3
    set gate_record = step-down
    * Q1's V_CE peaks at the step at 10 us
    set analysis = ( 20n 80u 0 20n )
    alterparam light=1
    alterparam modes=0
    alterparam tmode=1
    alterparam change=-1
    alterparam tstep=10u
    reset
  end
  if run = 4
    set gate_record = data
    set analysis = ( 10p 135n 0 10p )
    alterparam light=0
    alterparam change=0
    alterparam tstep=1
    alterparam iavg=300u
    alterparam ipp=600u
    reset
  end
  if run = 5
    set gate_record = light-pulse
    * Q1 saturates during the pulse, and its V_CE peaks within 1 ns of the pulse's end. Steps of 20 ps
    * instead of 10 ps move Q1's peak by under 1 mV and the record's largest V_CE by under 5 mV at tt
    * and ss_cold, for half the time.
    set analysis = ( 20p 60n 0 20p )
    alterparam iavg=0
    alterparam ipp=0
    alterparam pulse=1
    reset
  end
  if run = 6
    set gate_record = vddd-first
    * VDDD rises at 5 us, VDD from 10 to 15 us and RST_N at 20 us
    set analysis = ( 5n 30u 0 5n uic )
    alterparam steady=0
    alterparam pulse=0
    alterparam vdd_delay=10u
    reset
    let from = 25u
  end
  save xafe.xtop.xcore.x1 xafe.xtop.xcore.x2 xafe.ef xafe.efr xafe.xtop.xcore.x1r xafe.xtop.xcore.x2r
  save xafe.xtop.xpost.xa xafe.xtop.xpost.ea xafe.xtop.xpost.xb xafe.xtop.xpost.eb xafe.xtop.xcore.q1ref
  save xafe.xtop.xinj.raillow xafe.xtop.xinj.dump xafe.xtop.xcore.g2 xafe.xtop.b2 vdd
  tran $analysis
  set curplotname = $gate_record
  set gate_plots = ( $gate_plots $curplot )

  meas tran vce_q1 max v(xafe.xtop.xcore.x1)
  let vce_q2_wave = v(xafe.xtop.xcore.x2) - v(xafe.ef)
  meas tran vce_q2 max vce_q2_wave
  meas tran vce_r1 max v(xafe.xtop.xcore.x1r)
  let vce_r2_wave = v(xafe.xtop.xcore.x2r) - v(xafe.efr)
  meas tran vce_r2 max vce_r2_wave
  let vce_pa_wave = v(xafe.xtop.xpost.xa) - v(xafe.xtop.xpost.ea)
  meas tran vce_pa max vce_pa_wave
  let vce_pb_wave = v(xafe.xtop.xpost.xb) - v(xafe.xtop.xpost.eb)
  meas tran vce_pb max vce_pb_wave
  meas tran vce_ref max v(xafe.xtop.xcore.q1ref)
  meas tran vce_rail max v(xafe.xtop.xinj.raillow)
  meas tran vce_dump max v(xafe.xtop.xinj.dump)
  let vce_max_v = vce_q1
  if vce_q2 > vce_max_v
    let vce_max_v = vce_q2
  end
  if vce_r1 > vce_max_v
    let vce_max_v = vce_r1
  end
  if vce_r2 > vce_max_v
    let vce_max_v = vce_r2
  end
  if vce_pa > vce_max_v
    let vce_max_v = vce_pa
  end
  if vce_pb > vce_max_v
    let vce_max_v = vce_pb
  end
  if vce_ref > vce_max_v
    let vce_max_v = vce_ref
  end
  if vce_rail > vce_max_v
    let vce_max_v = vce_rail
  end
  if vce_dump > vce_max_v
    let vce_max_v = vce_dump
  end
  print vce_max_v

  * least collector-base voltage of the follower and the pair, and the cascode feed's headroom, once biased
  let vcb_q2_min_wave = v(xafe.xtop.xcore.x2) - v(xafe.xtop.b2)
  meas tran vcb_q2_min min vcb_q2_min_wave from=$&from
  let vcb_pair_min_wave = v(xafe.xtop.xpost.xa) - v(xafe.xtop.b2)
  meas tran vcb_pair_min min vcb_pair_min_wave from=$&from
  let vsd_feed_min_wave = v(vdd) - v(xafe.xtop.xcore.g2)
  meas tran vsd_feed_min min vsd_feed_min_wave from=$&from
  let run = run + 1
end
source gate_measure.cir
shell sh $ROOT/benches/cputime.sh
.endc
.end
