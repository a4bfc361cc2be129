Q1 input noise current against collector current, npn13G2 shunt-feedback stage
.lib cornerHBT.lib hbt_typ
.temp 27
.param icq=0.7m rfb=2.5k

* photodiode model and input wiring
Ipd 0 pd DC 0 AC 1
Cpd pd 0 300f
Rpd pd in 50
Cwire in 0 30f

* Q1 behind an ideal cascode, fed by an ideal collector current
XQ1 col in 0 0 npn13G2 Nx=2  $ input transistor at the planned size
Vhold hold 0 0.85
Vsense hold col 0
Ibias 0 col {icq}

* noiseless high-gain stage and feedback resistor
Hgain x 0 Vsense -1e5
Ebuffer out z x 0 1
Voffset z 0 0.85
Rfb out in {rfb}

.control
set num_threads=1
foreach current 0.2m 0.25m 0.3m 0.4m 0.5m 0.6m 0.7m 0.85m 1m 1.25m 1.6m 2m
  alterparam icq = $current
  reset
  noise v(out) Ipd dec 40 100k 600meg
  echo "ic = $current"
  print inoise_total
  setplot previous
  wrdata q1_noise_$current inoise_spectrum
  echo "q1_noise_file = q1_noise_$current"
end
.endc
.end
