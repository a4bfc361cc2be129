Level shifter at the crossing: switching both ways and power-up with VDD first

* ss, -40 C, VDD 3.6 V, VDDD 1.08 V. For the other crossings change the four lines below
* (tt, 27 C, 3.3 V, 1.2 V, cap_typ) or (ff, 85 C, 3.0 V, 1.32 V, cap_bcs).
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_ss
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ss
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_wcs
.param vdd_level=3.6 vddd_level=1.08
.csparam vdd_level={vdd_level}
.csparam vddd_level={vddd_level}
.temp -40

.include ../netlists/lvlshift.spice

* VDD first: VDD at 0.1 to 1.1 us, VDDD at 3 to 4 us
VVDD1 VDD1 0 PWL(0 0 0.1u 0 1.1u {vdd_level})
VVDDD1 VDDD1 0 PWL(0 0 3u 0 4u {vddd_level})

* VDDD first, for comparison
VVDD2 VDD2 0 PWL(0 0 3u 0 4u {vdd_level})
VVDDD2 VDDD2 0 PWL(0 0 0.1u 0 1.1u {vddd_level})

* logic input, 100 ps edges through 50 ohm, high from 6 to 8 us
VA ASRC 0 PWL(0 0 6u 0 6.0001u {vddd_level} 8u {vddd_level} 8.0001u 0)
RA ASRC A 50

X1 VDD1 0 VDDD1 A Y1 YB1 lvlshift
X2 VDD2 0 VDDD2 A Y2 YB2 lvlshift

* switch gates and wire of the injector
XCY1 Y1 0 cparasitic c=30f
XCB1 YB1 0 cparasitic c=30f
XCY2 Y2 0 cparasitic c=30f
XCB2 YB2 0 cparasitic c=30f

.control
set num_threads=1
option method=gear reltol=1e-4
save v(A) v(VDD1) v(VDDD1) v(Y1) v(YB1) v(Y2) v(YB2) i(VVDD1) v(x1.q) v(x1.p) v(x1.det)
tran 10p 9u 0 2n

let half_a = vddd_level / 2
let half_y = vdd_level / 2

* power-up with VDD first, VDDD still absent at 2.5 us
meas tran y_powerup_v find v(Y1) at=2.5u
meas tran yb_powerup_v find v(YB1) at=2.5u
meas tran y_vddd_up_v find v(Y1) at=5.5u
meas tran y_vddd_first_v find v(Y2) at=5.5u
meas tran yb_vddd_first_v find v(YB2) at=5.5u

* delays from A to Y and YB
meas tran y_rise_ns trig v(A) val=half_a rise=1 targ v(Y1) val=half_y rise=1
meas tran y_fall_ns trig v(A) val=half_a fall=1 targ v(Y1) val=half_y fall=1
meas tran yb_fall_ns trig v(A) val=half_a rise=1 targ v(YB1) val=half_y fall=1
meas tran yb_rise_ns trig v(A) val=half_a fall=1 targ v(YB1) val=half_y rise=2
meas tran y_high_v find v(Y1) at=7.9u
meas tran y_low_v find v(Y1) at=8.9u

* static supply current with A low and A high
meas tran idd_low_ua avg i(VVDD1) from=5.5u to=5.9u
meas tran idd_high_ua avg i(VVDD1) from=7.5u to=7.9u

* largest gate-source voltage on the sg13_hv devices (latch nodes, detector, supply)
let vgs_max_v = vecmax(v(VDD1) - v(x1.q))
foreach swing vecmax(v(VDD1)-v(x1.p)) vecmax(v(x1.q)) vecmax(v(x1.p)) vecmax(v(x1.det))
  if $swing gt vgs_max_v
    let vgs_max_v = $swing
  end
end

let y_rise_ns = y_rise_ns * 1e9
let y_fall_ns = y_fall_ns * 1e9
let yb_fall_ns = yb_fall_ns * 1e9
let yb_rise_ns = yb_rise_ns * 1e9
let idd_low_ua = -idd_low_ua * 1e6
let idd_high_ua = -idd_high_ua * 1e6
print y_powerup_v yb_powerup_v y_vddd_up_v y_vddd_first_v yb_vddd_first_v
print y_rise_ns y_fall_ns yb_fall_ns yb_rise_ns y_high_v y_low_v
print idd_low_ua idd_high_ua vgs_max_v
.endc

.end
