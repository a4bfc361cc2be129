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
       against the 10 MHz transimpedance
   * - v_in, v_cm
     - operating point

The bench then runs the model in the same photodiode and prints the model's
bandwidth error against the transistors' (``bw_error_pct``, row
``model_bw``) and the dynamic range (``dr_db``, stretch row ``dyn_range``),
the low range's largest -30 dBc sine input in rms over the high range's
integrated input noise. ``dr_high_db`` and ``dr_low_db`` are each range's
largest input over its own noise. The rows ``fit_z_high``, ``fit_z_low`` and
``fit_bw_high`` hold the fitted figures to the specification's limits.

Results
-------

In the CI run (``signoff run signoff/horlux.toml``, extracted core) the
model bench gave:

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 14 14

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - fit_z_high_dbohm, fit_z_low_dbohm
     - 69.98, 49.85
     - 71.01, 50.54
     - 70.67, 51.04
     - 69.26, 48.69
     - 68.85, 49.08
   * - bw_high_mhz (transistors), fit_bw_high_mhz
     - 1255, 1266
     - 1076, 1095
     - 1096, 1084
     - 1412, 1467
     - 1494, 1529
   * - bw_low_mhz (transistors), fit_bw_low_mhz
     - 1621, 1688
     - 1413, 1460
     - 1341, 1409
     - 1928, 2000
     - 1919, 2033
   * - fit_f0_high_mhz, fit_q_high
     - 1168, 0.795
     - 1004, 0.795
     - 919, 0.887
     - 1489, 0.723
     - 1372, 0.833
   * - fit_f0_low_mhz, fit_q_low
     - 1895, 0.669
     - 1545, 0.695
     - 1504, 0.688
     - 2432, 0.641
     - 2316, 0.675
   * - fit_i_white_pa, fit_i_f2_pa_per_ghz
     - 8.34, 3.93
     - 7.89, 4.23
     - 8.24, 7.38
     - 8.39, 0
     - 8.80, 3.54
   * - fit_i_white_low_pa, fit_i_f2_low_pa_per_ghz
     - 26.2, 0
     - 23.4, 0
     - 26.5, 8.89
     - 25.0, 0
     - 28.7, 0
   * - in_rms_na (transistors), model_in_high_rms_na
     - 207.0, 207.7
     - 196.7, 197.3
     - 211.2, 211.9
     - 205.5, 206.1
     - 217.7, 218.3
   * - fit_vsat_high_mv, fit_vsat_low_mv
     - 625, 387
     - 675, 436
     - 666, 466
     - 563, 327
     - 564, 331
   * - i30_high_ua, i30_low_ua (peak)
     - 128, 805
     - 123, 839
     - 126, 845
     - 125, 779
     - 132, 752
   * - fit_inj_gain, fit_inj_gain_low
     - 1.003, 1.011
     - 1.007, 1.007
     - 1.006, 1.007
     - 1.004, 1.009
     - 1.004, 1.008
   * - bw_error_pct, bw_low_error_pct
     - 0.88, 4.12
     - 1.67, 3.19
     - -1.24, 5.06
     - 3.81, 3.70
     - 2.24, 5.89
   * - dr_db, dr_high_db, dr_low_db
     - 68.8, 52.8, 58.9
     - 69.6, 52.9, 60.3
     - 69.0, 52.5, 59.2
     - 68.5, 52.7, 59.1
     - 67.7, 52.6, 57.6
   * - CPU time of the run
     - 41 s
     - 43 s
     - 50 s
     - 42 s
     - 41 s

The rising term fits to zero where the white part dominates to 600 MHz
(R_F2 in the low range, and the high range at ff_cold).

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
