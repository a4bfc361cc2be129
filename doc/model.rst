Verilog-A model
===============

``model/horlux.va`` is a continuous-time model of the front end for records
too long for the transistors. ``make model`` compiles it with OpenVAF to
``build/model/horlux.osdi``, which ngspice loads with ``pre_osdi``. An input
current flows through ``r_in`` to ``v_in`` and is sensed there, passes two
poles scaled by the range's transimpedance, and drives a differential output
through V_sat tanh(v / V_sat) about ``v_cm``. The output rises with current
into IN, as on the transistors.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 15 15 70

   * - Port
     - Direction
     - Description
   * - in
     - inout
     - photocurrent input, ``r_in`` to ``v_in``
   * - outp, outn
     - output
     - differential output, ideal sources about ``v_cm``
   * - lo
     - input
     - low range above ``v_logic``
   * - inj_on, unit1, unit2
     - input
     - injector on, and its two units, each adding one unit current

Parameters
----------

Parameters that end in ``_low`` apply in the low range. The low range's noise
and injector gain default to the high range's.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Parameter
     - Meaning
   * - z_high, z_low
     - differential transimpedance in Ohm
   * - f0_high, q_high, f0_low, q_low
     - natural frequency in Hz and quality factor of the two poles
   * - i_white, i_f2, i_white_low, i_f2_low
     - input noise current density i_white^2 + (i_f2 f)^2 in A^2/Hz
   * - vsat_high, vsat_low
     - differential saturation voltage of the tanh
   * - inj_gain, inj_gain_low, i_unit_high, i_unit_low
     - injector unit current, i_unit times inj_gain (10 and 50 uA nominal)
   * - r_in, v_in, v_cm
     - input resistance and level, output common mode
   * - v_logic, v_edge
     - threshold and width of the control inputs
   * - c_noise
     - capacitor behind which the rising noise is a white voltage (1 pF)

Fit
---

The command bench ``model`` (``python3 -m horlux.model_bench``) fits the
model at each corner to the front end with the extracted core, and writes
the parameters as the card ``horlux_fit`` in ``horlux_model.spice`` in its
run folder. Each parameter comes from one run of the transistors:

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Parameter
     - Taken from
   * - z_high, z_low
     - ac run of each range, magnitude at 10 MHz
   * - f0, q
     - least squares of the complex logarithm of the response from 10 MHz to
       twice the bandwidth, less the model's own photodiode division
   * - i_white, i_f2
     - .noise input density of each range from 100 kHz to 600 MHz, fitted
       with the band's power kept exactly, so the DC loop's low-frequency
       noise raises the white term
   * - vsat
     - a 50 MHz sine stepped through seven amplitudes, a factor of 1.2 apart,
       in each range with the DC loop closed: V_sat puts the model's
       -30 dBc input where the transistors' is
   * - inj_gain
     - test-mode steps of one and two units, through the tester procedure,
       against the 10 MHz transimpedance, on the nominal part (the spread
       of the unit step between parts is held by the unit_step bench, not
       modelled)
   * - v_in, v_cm
     - operating point

The bench checks every key of the card against the parameters that
``model/horlux.va`` declares before it runs the model, and refuses a run whose
log shows a parameter that ngspice ignored. A misspelt key would otherwise
leave that parameter at its default without an error.

The bench then runs the model in the same photodiode and the same ac and
.noise analyses as the transistors, and reads every figure of the model from
those runs:

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Figure
     - Meaning
   * - model_z_high_dbohm, model_z_low_dbohm
     - the model's transimpedance at 10 MHz in each range (rows
       ``fit_z_high`` and ``fit_z_low``, 68 to 72 and 48 to 52 dBOhm)
   * - model_bw_high_mhz
     - the model's high-range -3 dB bandwidth against its 10 MHz value (row
       ``fit_bw_high``, at least 600 MHz)
   * - z_high_error_db, z_low_error_db
     - the model's transimpedance at 10 MHz over the transistors' (z_high_dbohm,
       z_low_dbohm), in dB
   * - z_error_db
     - the one of the two farther from zero (row ``model_z``, within 0.2 dB)
   * - bw_error_pct
     - the model's high-range bandwidth against the transistors' (row
       ``model_bw``, within 10 %)
   * - dr_db
     - the dynamic range (stretch row ``dyn_range``, at least 65 dB)

The dynamic range takes every input as rms. The largest input of a range is
the 50 MHz sine at the model's -30 dBc input (``model_i30_low_ua``, peak) or
500 uA peak (``light_range_ua``), whichever is smaller, and ``dr_input_ua``
prints the one taken. The bound holds because a photocurrent cannot go below
zero, so a sine of 500 uA peak already needs 500 uA of average light, all
that the DC loop can sink (1 mA peak-to-peak on 500 uA). ``dr_db`` is the low
range's largest input over the high range's input noise from 100 kHz to
600 MHz, and ``dr_high_db`` and ``dr_low_db`` are each range's largest input
over its own noise.

Results
-------

The model bench was run at two corners on the extracted core, by
``signoff sim signoff/horlux.toml model --corner tt`` and
``--corner ff_hot``:

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Figure
     - tt
     - ff_hot
   * - z_high_dbohm, z_low_dbohm (transistors)
     - 69.98, 49.85
     - 68.85, 49.08
   * - model_z_high_dbohm, model_z_low_dbohm
     - 69.98, 49.85
     - 68.85, 49.08
   * - z_high_error_db, z_low_error_db
     - 0.0001, -0.00004
     - 0.0001, -0.00003
   * - bw_high_mhz (transistors), model_bw_high_mhz
     - 1255, 1266
     - 1494, 1528
   * - bw_low_mhz (transistors), model_bw_low_mhz
     - 1621, 1688
     - 1919, 2032
   * - bw_error_pct, bw_low_error_pct
     - 0.88, 4.12
     - 2.24, 5.89
   * - fit_f0_high_mhz, fit_q_high
     - 1168, 0.795
     - 1372, 0.833
   * - fit_f0_low_mhz, fit_q_low
     - 1895, 0.669
     - 2316, 0.675
   * - fit_i_white_pa, fit_i_f2_pa_per_ghz
     - 8.34, 3.93
     - 8.80, 3.54
   * - fit_i_white_low_pa, fit_i_f2_low_pa_per_ghz
     - 26.2, 0
     - 28.7, 0
   * - in_rms_na (transistors), model_in_high_rms_na
     - 207.0, 207.7
     - 217.7, 218.3
   * - in_low_rms_na (transistors), model_in_low_rms_na
     - 642.6, 643.1
     - 703.6, 704.1
   * - fit_vsat_high_mv, fit_vsat_low_mv
     - 625, 387
     - 564, 331
   * - i30_high_ua, i30_low_ua (transistors, peak)
     - 128, 805
     - 132, 752
   * - model_i30_high_ua, model_i30_low_ua (peak)
     - 128, 805
     - 132, 753
   * - fit_inj_gain, fit_inj_gain_low
     - 1.003, 1.011
     - 1.004, 1.008
   * - light_range_ua, dr_input_ua
     - 500, 500
     - 500, 500
   * - dr_db, dr_high_db, dr_low_db
     - 64.6, 52.8, 54.8
     - 64.2, 52.6, 54.0
   * - CPU time of the run
     - 41 s
     - 41 s

The model's transimpedance at 10 MHz agrees with the transistors' within
0.001 dB, because the fit takes z_high and z_low at that frequency. The low
range's -30 dBc input lies above 500 uA at both corners, so the bound sets
the dynamic range. The stretch row ``dyn_range`` is not met at tt or ff_hot.
In the CI run, with the model's high-range input noise at 197.0 to
217.9 nA, dr_db reads 64.6 dB at tt, 65.1 dB at ss_cold, 64.5 dB at ss_hot,
64.7 dB at ff_cold and 64.2 dB at ff_hot, so the row is met at ss_cold
alone. An input noise of 180 nA would give 65.9 dB.

The rising term fits to zero where the white part dominates to 600 MHz
(R_F2 in the low range, and the high range at ff_cold in the last CI run).

Long records
------------

``make model-thd`` and ``make model-prbs`` run the model with the card from
a tt run of the bench (``make model-fit``, in ``build/model/tt``). The THD
record sweeps a 50 MHz sine through 36 amplitudes a factor of 1.1 apart in
each range (10 to 281 uA high, 100 uA to 2.8 mA low) and writes
``build/model/model_thd/thd.csv`` (source, range, amplitude in uA peak, THD
in dBc) with the transistors' swept points beside the model's. The PRBS
record plays PRBS11 at 1 Gb/s, 20 uA p-p in the high range and 200 uA p-p in
the low range, about zero because the model has no DC loop, and writes each
range's eye as the lowest 1 and the highest 0 against the sampling delay.
Its noise sources are silent in a transient, so the eye is noiseless and
the Q factor divides half the eye by the model's output noise from .noise
(100 kHz to 10 GHz).

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Figure at tt
     - High range
     - Low range
   * - model -30 dBc input, peak (rms)
     - 128 uA (90.6 uA)
     - 805 uA (569 uA)
   * - least sampled output with the right sign
     - 31.5 mV
     - 31.0 mV
   * - eye height, width (at 4 ps steps of delay)
     - 63.0 mV, 1000 ps
     - 62.0 mV, 1000 ps
   * - output noise, Q
     - 1.12 mV, 28
     - 0.35 mV, 87

The least sampled outputs agree with the link bench's on the transistors at
tt (31.3 mV high, 30.8 mV low, PRBS7 with the DC loop). At 1.0 mA p-p in the
low range the model gives -37.8 dBc, against -38.3 dBc from the thd bench.
Against the transistors' swept points, the model's THD lies within 1.2 dB in
the low range up to its -30 dBc input, and up to 5 dB above the transistors'
in the high range, whose distortion rises more steeply than a tanh's. Past
the -30 dBc input the transistors distort more than the model: -18.4 against
-26.9 dBc at 995 uA peak in the low range, where the follower clips on one
side, and -19.8 against -24.9 dBc at 179 uA in the high range. The model's
THD is not valid past the -30 dBc input.
