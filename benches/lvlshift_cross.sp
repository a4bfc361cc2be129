Level shifter at the crossing: switching both ways and power-up with VDD first

* ss, -40 C, VDD 3.6 V, VDDD 1.08 V. For the other crossings change the five lines below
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

X1 VDD1 0 VDDD1 DET1 A Y1 YB1 lvlshift
X2 VDD2 0 VDDD2 DET2 A Y2 YB2 lvlshift
XD1 VDD1 0 VDDD1 DET1 lvlshift_detector
XD2 VDD2 0 VDDD2 DET2 lvlshift_detector

* switch gates and wire of the injector
XCY1 Y1 0 cparasitic c=30f
XCB1 YB1 0 cparasitic c=30f
XCY2 Y2 0 cparasitic c=30f
XCB2 YB2 0 cparasitic c=30f

.control
set num_threads=1
option method=gear reltol=1e-4
save v(A) v(VDD1) v(VDDD1) v(Y1) v(YB1) v(Y2) v(YB2) i(VVDD1) i(VVDDD1) v(x1.q) v(x1.p) v(DET1) v(x1.setb) v(x1.resetb)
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
meas tran iddd_low_ua avg i(VVDDD1) from=5.5u to=5.9u
meas tran iddd_high_ua avg i(VVDDD1) from=7.5u to=7.9u

* largest voltage across an sg13_hv gate oxide, to VSS or to VDD, over every node that drives one
let vgs_max_v = vecmax(v(VDD1) - v(x1.q))
foreach swing vecmax(v(x1.q)) vecmax(v(VDD1)-v(x1.p)) vecmax(v(x1.p)) vecmax(v(DET1)) vecmax(v(VDD1)-v(DET1)) vecmax(v(x1.setb)) vecmax(v(VDD1)-v(x1.setb)) vecmax(v(x1.resetb)) vecmax(v(VDD1)-v(x1.resetb)) vecmax(v(VDD1)-v(VDDD1))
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
let iddd_low_ua = -iddd_low_ua * 1e6
let iddd_high_ua = -iddd_high_ua * 1e6
print y_powerup_v yb_powerup_v y_vddd_up_v y_vddd_first_v yb_vddd_first_v
print y_rise_ns y_fall_ns yb_fall_ns yb_rise_ns y_high_v y_low_v
let latch_min_v = vecmin(v(x1.q))
if vecmin(v(x1.p)) lt latch_min_v
  let latch_min_v = vecmin(v(x1.p))
end
print idd_low_ua idd_high_ua iddd_low_ua iddd_high_ua vgs_max_v latch_min_v

* least pull-down width that still switches both ways with 3 sigma mismatch against it
* The kit's sg13_hv mismatch coefficients are typed in. Each pull-down gets a 3 sigma threshold
* rise and mobility loss for its area, and the latch PMOS a 3 sigma gain, their threshold shift
* counted as current at a 2.8 V overdrive.
let pmos_area = 0.6 * 0.8
let pmos_gain = 1 + 3 * 0.004 / sqrt(pmos_area) + 2 * 3 * 0.0045 / sqrt(pmos_area) / 2.8
alter @n.x1.xmp1.nsg13_hv_pmos[factuo] = pmos_gain
alter @n.x1.xmp2.nsg13_hv_pmos[factuo] = pmos_gain
* Each run is a new plot, so the widths tried are kept in a control variable.
set flip_width = 0
foreach width 0.6 0.8 1.0 1.2 1.4 1.6 2.0 2.4 3.0 4.0
  if $flip_width = 0
    let area = $width * 0.45
    alter @n.x1.xmn1.nsg13_hv_nmos[w] = $width * 1e-6
    alter @n.x1.xmn2.nsg13_hv_nmos[w] = $width * 1e-6
    alter @n.x1.xmn1.nsg13_hv_nmos[delvto] = 3 * 0.007 / sqrt(area)
    alter @n.x1.xmn2.nsg13_hv_nmos[delvto] = 3 * 0.007 / sqrt(area)
    alter @n.x1.xmn1.nsg13_hv_nmos[factuo] = 1 - 3 * 0.005 / sqrt(area)
    alter @n.x1.xmn2.nsg13_hv_nmos[factuo] = 1 - 3 * 0.005 / sqrt(area)
    tran 20p 9u 0 2n
    meas tran flip_high find v(Y1) at=7.9u
    meas tran flip_low find v(Y1) at=8.9u
    if flip_high gt 0.9 * vdd_level
      if flip_low lt 0.1 * vdd_level
        set flip_width = $width
      end
    end
  end
end
echo "flip_width_um = $flip_width"
.endc

.end
