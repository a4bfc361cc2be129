Design review
=============

The plan was reviewed before design work by reviewers who had only the
specification and the plan. Each fault below was shown with a concrete case.
The table gives the case, its severity, the fix that the design carries and the
test or run that covers it. Figures named here come from the runs listed in the
README's table of results.

Faults in the plan
------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - With the main stage's devices at half current, the replica's follower
       base sits 57 to 69 mV low, and a sink can only pull the main base down,
       so the loop rails with 28 to 40 mV left at the output.
     - high
     - The replica uses single-emitter devices at the main stage's current
       density (Nx 2 against 1). The main input carries a standing sink near
       40 uA against the replica's fixed 20 uA, so the loop corrects either
       sign in both ranges.
     - offset bench, both ranges, with and without mismatch. It prints
       ``sink_ua`` (a main sink under 2 uA means the loop has railed).
   * - R2
     - The post-amplifier reads the follower base, so z_low is
       (R_F,low + r_o2) times the gains, and R_on of the switch grows at
       ss_hot, giving 52.4 dBOhm.
     - high
     - R_F2 is 185 Ohm, so that R_F2, the switch and the follower's r_e
       together centre 50 dBOhm. The switch is 40 um wide (about 15 Ohm).
       The replica copies both at twice the resistance.
     - ac bench ``z_low_dbohm`` at every corner.
   * - R3
     - In the low range the loop crosses at 10 to 22 GHz, and a lead
       capacitor that spans the switch stays across R_F1 in the high range.
     - high
     - A capacitor is switched onto the follower base in the low range
       (730 fF since the core was drawn), and a 120 fF lead capacitor sits
       across R_F2 alone.
     - loops bench ``pm_low_deg`` at every corner, ac bench ``bw_high`` with
       the low-range parts attached and off.
   * - R4
     - The replica's loops have no photodiode resistance and no compensation
       of their own, with 6 to 46 degrees of phase margin, never checked.
     - high
     - The replica's input capacitance sits behind 100 Ohm (15 ps), its
       feedback capacitor is set for its own loop, and it copies the
       low-range compensation at half size.
     - loops bench ``pm_rep_high_deg`` and ``pm_rep_low_deg``.
   * - R5
     - The loop nulls the divided outputs, so the divider's ratio mismatch
       times (1 - k) times the output common mode reaches the output
       offset, 20 mV at 3 sigma with small resistors.
     - medium
     - The divider has k = 0.6 and 600 um2 rppd units.
     - offset bench at every corner with 20 samples. It prints
       ``divider_error_pct`` and ``ota_in_mv``.
   * - R6
     - A 30 kHz low corner needs a weak-inversion OTA and tens of pF, so the
       loop slews at a few mV per microsecond and a clocked start-up run is
       too long for CI. At low current the sink's transconductance falls.
     - medium
     - The OTA has a 0.5 uA-a-side input pair and a 48 pF integrator. A
       V-to-I converter and mirror keep g_s near 0.3 mS. While RST_N is low
       the sink is preset and the first stage is boosted.
     - startup bench ``settle_us`` at every corner with no clock, ac bench
       ``f_low_khz`` at every corner.
   * - R7
     - At ss_cold and 3.0 V a cascode gate at 2 V_BE + V_GS needs 3.21 V
       with body effect.
     - high
     - The follower's and the post-amplifier's cascode gates are stacked on
       their own emitter node (25 and 30 kOhm and a diode), so the
       collectors sit 0.5 to 0.6 V above the emitters and the gate
       reference fits under 3.0 V.
     - vce bench ``vcb_q2_min``, ``vcb_pair_min`` and ``vsd_feed_min``.
   * - R8
     - A 500 uA light step or 600 uA p-p data in the high range cuts the
       follower off and floats its collector, so V_CE reaches 1.6 to 2.2 V.
     - medium
     - The stacked cascode gates follow their emitter node, with 0.5 pF
       from gate to emitter for fast edges. The post-amplifier collectors
       have a 10 uA bleed.
     - vce bench runs with a 0 to 500 uA step and 600 uA p-p data on
       300 uA, ``vce_max_v``.
   * - R9
     - The level shifter may not flip at ss, -40 C, 3.6 V and 1.08 V, its
       power-up state is undefined, and rail-to-rail gates see 3.6 V.
     - medium
     - The pull-down is five times the width that flips the latch with
       3 sigma mismatch. A VDDD detector holds the safe state while VDDD
       is absent. The largest gate voltage is reported, not limited.
     - lvlshift_cross deck at that crossing, outside CI (results in the
       README), vce bench ``vgs_max_v``.
   * - R10
     - A dropped TEST_EN leaves the injector stepping on live data, and a
       RANGE_LO change mid-sequence returns a wrong figure with no flag.
     - medium
     - A low TEST_EN sets an abort flop asynchronously. The flop and
       TEST_EN itself clear the units and TEST_MARK at once, and INJ_ON
       falls at the next clock edge. RANGE_LO is latched when the sequence
       starts and held until INJ_ON has fallen.
     - controller testbench (``make ctrl-test``) and the ctrl bench around
       the front end's model: a drop in each phase, a glitch, RANGE_LO
       toggled in the sequence, a stopped clock and a reset mid-sequence.
   * - R11
     - Full-swing steering gates inject as much charge as 200 ps of the
       step, and level 2 switches two pairs, so the step-derived bandwidth
       is wrong.
     - medium
     - The steering pairs swing 0.6 V above one V_BE, and each unit has an
       antiphase dummy on IN.
     - testmode bench prints ``bw_high_mhz`` beside ``bw_pd_high_mhz``,
       and the row ``testmode_bw_high`` holds their difference (L6).

Cases from the second review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - S1
     - No configuration requires the extracted core, so a layout that
       loses bandwidth or fails LVS would pass every row.
     - high
     - When the core is drawn it gets a configuration of kind analog
       (DRC, LVS, extraction), and every transistor bench of the horlux
       configuration simulates its extracted netlist.
     - ``signoff/horlux_core.toml`` (DRC, LVS, extraction and the row
       ``bw_core``), and the layout key of ``horlux_core`` in
       ``signoff/horlux.toml``.
   * - S2
     - With equal output steps in both ranges, a part stuck in the high
       range returns a perfect 50 dBOhm in a low-range test.
     - medium
     - The low-range unit is 50 uA (levels 50 and 100 uA), so a wrong range
       returns a figure 6 dB off.
     - testmode bench ``err_low_pct`` with the 50 and 100 uA levels.
   * - S3
     - After 500 uA of light is removed, the sink keeps drawing it, Q1 cuts
       off and its cascode's source rises, so V_CE reaches about 1.55 V.
     - medium
     - A 10 uA bleed on Q1's collector keeps the cascode on.
     - vce bench run with a 500 to 0 uA step held for 240 us.

Review of the changes in the first cut
--------------------------------------

The first cut changed the plan in eight points (single-emitter devices for
matching, standing sinks of 60 and 30 uA, cascode gates stacked on their
emitter nodes, the low-range compensation, 50 uA low-range units, gating of
the injector outputs with TEST_EN, the loop's sizes, and the benches). They
were reviewed in the same way, by hand calculation on the plan alone. The
table keeps each case with what the simulations of the first cut show.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - C1
     - By hand, g_m1/C_int gives a low corner of 41 to 48 kHz at ff_cold
       with 500 uA of light.
     - high
     - None needed. The transistors give 21.6 kHz there, because the weak-
       inversion pair has less transconductance than the hand estimate.
     - ac bench ``f_low_khz`` at every corner with 0 and 500 uA.
   * - C2
     - The V-to-I converter may run out of headroom at ss_cold, 3.0 V, with
       560 uA of sink current.
     - medium
     - None needed. The sink reaches 523 to 581 uA there in all 20 samples.
     - offset bench ``sink_ua`` at ss_cold with 500 uA.
   * - C3
     - The start-up bench never checks the boosted loop's stability, and a
       power-up with light already present prints no settling time.
     - medium
     - None needed. While RST_N is low the preset holds the OTA's output,
       so the boosted loop's gain stays below -39 dB and has no crossover.
       The start-up bench powers up with the light already present.
     - loops bench ``loop_dc_reset_db`` (row ``dc_reset_gain``); startup
       bench ``settle_us`` and ``vos_final_mv`` (row ``startup_final``).
   * - C4
     - The 1:16 sink mirror could put up to 320 nA of noise on IN without a
       filter on its gate.
     - medium
     - The mirror gate has an RC filter (200 kOhm), now at 2 MHz (0.38 pF)
       to keep the DC loop's phase flat (L1).
     - noise bench ``in_rms_na``, 217 nA at ff_hot in the CI run.
   * - C5
     - The test-mode rows are measured with bench sources in place of the
       controller and its buffers, and the controller's own sequence runs
       only at the typical corner.
     - medium
     - The bench sources drive the level shifters through 1 kOhm with
       100 ps edges, so the shifters are in the path. The controller's own
       sequence is held to photodiode steps in the system bench (L2).
     - testmode bench; system bench at tt, ss_cold and ff_hot.
   * - C6
     - Gating with the raw TEST_EN pin lets a glitch shorter than a clock
       drop the injector for a moment without aborting the sequence, and
       inj_on falls with the units.
     - low
     - An abort flop set asynchronously by a low TEST_EN ends the
       sequence on any low pulse, and INJ_ON falls at the first clock edge
       after the units.
     - controller testbench, a glitch in every phase; ctrl bench scenario
       ``glitch_level2``; planted fault ``abort_only_in_steps``.
   * - C7
     - The low-range correction range at ff_hot is about 2.5 sigma of the
       follower-base offset, so one sample in nine may rail.
     - low
     - Recorded. The lowest main sink current in 200 low-range samples is
       7.2 uA, so no sample railed.
     - offset bench ``sink_ua`` at every corner, 20 samples.

Review of the first cut
-----------------------

The first cut was read as a design review reads a design, with the ac bench
run again at three corners and the tester run on records of known answer.
The cases and their fixes:

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - L1
     - At ff_hot with 500 uA the high range read 68.1 dBOhm at 100 kHz
       against 68.8 dBOhm at 10 MHz, with a bump near 1 MHz, because the DC
       loop's nulling zero and its filter poles formed a doublet. The ac
       bench read 10 MHz only.
     - medium
     - The nulling resistor is 11 kOhm and the filter poles sit at 2 and
       3 MHz. The ac bench prints the least and the greatest
       transimpedance from 300 kHz to 100 MHz under ``z_high_dbohm`` and
       ``z_low_dbohm``, and each range's spread from ten times its low
       corner to 100 MHz.
     - ac bench at every corner with 0 and 500 uA, rows ``flat_high``
       and ``flat_low`` (0.3 dB); loops bench ``pm_dc_deg``.
   * - L2
     - The production test path, from the controller through the buffers,
       level shifters and injector, was never measured against a
       reference.
     - medium
     - The system bench plays photodiode steps of the test levels on the
       controller's schedule before the test sequence, and the tester
       holds the sequence to them.
     - system bench ``err_system_pct`` at tt, ss_cold and ff_hot, row
       ``testmode_system`` (5 %).
   * - L3
     - The testmode bench steps every 16 ns where the controller steps
       every 320 ns, so the window before an edge could sit on the tail of
       the one before.
     - medium
     - None needed in the sampled bench. Its test-mode transimpedance
       agrees with the system bench's within 0.16 % at ss_hot and ff_cold.
       The two errors differ by up to 1.1 % because their references
       differ, as the README records.
     - testmode and system benches at ss_hot and ff_cold, outside CI.
   * - L4
     - The start-up figure did not judge the state reached, so a loop that
       ended railed would pass.
     - medium
     - The startup bench prints the final differential output and the
       main sink current, and powers up with the light already present.
     - startup bench at every corner, row ``startup_final`` (15 mV).
   * - L5
     - The low range's bandwidth and its data path were never measured.
     - medium
     - The ac bench prints the low range's bandwidth, and the link bench
       runs a low-range PRBS7 of 200 uA p-p on 300 uA.
     - rows ``bw_low`` and ``function_low`` at every corner.
   * - L6
     - The step-derived bandwidth read 483 MHz against 1569 MHz at tt,
       because the tester averaged edges that reach the output 0.5 ns
       apart. Each edge also carried a 6 mV dip and a 12 % overshoot.
     - high
     - The tester aligns each direction on its own output edge. The level
       shifter's edges are alike. The steering commands are timed together,
       which cuts the dip to 1.1 mV, and the output overshoot is 8 %.
     - pytest cases with skewed latencies in both orders; testmode bench
       at every corner, row ``testmode_bw_high`` (15 %).
   * - L7
     - With the front end's output noise at the controller's 320 ns steps
       the tester read the bandwidth far low.
     - medium
     - Every edge is combined weighted by level, and a two-pole step is
       fitted to the early response.
     - pytest case with 1.4 mV rms of seeded noise (``out_rms_mv`` of the
       noise bench at tt).
   * - L8
     - The gate-voltage item cited no rating, and the level-shifter latch
       undershot to 3.84 V across a gate.
     - low
     - The pull-downs are driven on fast and off slowly, so the latch nodes
       stay above -0.07 V. The SG13G2 Process Specification (sections 2.4
       to 2.6) allows 3.3 V across a thick-oxide gate, so the item stays
       open.
     - ``benches/lvlshift_cross.sp`` at three settings; ``signoff/pending``.

Review of the work for the drawn core and the model
---------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - P1
     - A testmode bench at the controller's 320 ns steps would cost about
       31 times its run, seven times the 30-minute budget.
     - high
     - The 320 ns schedule is judged in the unsampled system bench at three
       corners, and the sampled testmode bench stays short.
     - system bench; the CPU time of each bench in the README.
   * - P2
     - A circuit fault inside the core planted before the layout existed
       would patch the schematic only and break LVS once the extraction is
       simulated.
     - medium
     - The first circuit fault is in the analog top, which stays schematic:
       the core's range input wired to the level shifter's inverted output.
       The layout fault patches the layout script and rebuilds the GDS.
     - ``[[fault]]`` entries in ``signoff/horlux.toml`` (row ``z_high``) and
       ``signoff/horlux_core.toml`` (``make layout-rules``).
   * - P3
     - A C_F1 slip of two times moves the 10 MHz transimpedance by 0.0002 dB,
       and ``model_bw`` compares the model with the same faulted
       transistors, so no row fails.
     - medium
     - Rows of the project's own hold the model's fitted transimpedances and
       fitted high-range bandwidth to the specification's limits, and the
       circuit fault aimed at the model is a resistor slip, which moves the
       transimpedance.
     - model bench, rows ``fit_z_high``, ``fit_z_low`` and ``fit_bw_high``.
       The planted fault ``rf1_short`` draws and netlists every R_F1 unit
       7.45 um long instead of 9.45 um, so R_F1 falls to about 2.0 kOhm. On
       the patched copy the model bench at ff_hot (``signoff sim``, extracted
       core) fits 66.89 dBOhm against 68.85 dBOhm without it, 1.1 dB under
       the limit, while ``bw_error_pct`` stays at 0.09 %. The row
       ``fit_z_high`` catches it.
   * - P4
     - Compression fitted from the DC transfer finds nothing, because the DC
       loop holds the output within 15 mV from 0 to 500 uA, so ``dr_db`` is
       undefined.
     - medium
     - The model bench steps a 50 MHz sine through seven amplitudes in each
       range with the loop closed and sets V_sat from the -30 dBc input.
       ``dr_db`` is the low range's largest input over the high range's
       noise, printed with ``dr_high_db`` and ``dr_low_db``.
     - model bench at tt, ss_cold and ff_hot; pytest cases of
       ``horlux/model_fit.py``.

Review of the changes for the drawn core
----------------------------------------

The changes made for the drawn core (the DC loop's passband, the core's
compensation with its extracted wiring, the level shifter, the injector's
steering, the tester and the start-up) were given to one more reviewer with
the specification alone, and reviewed by hand calculation. No fault was shown
in the compensation, the level shifter, the injector or the tester. The table
keeps each case with what the simulations show.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - Q1
     - The nulling zero moves with the second stage's current rather than
       going away: by hand it sits near 0.4 MHz in the left half-plane at
       500 uA and near 0.9 MHz in the right half-plane with no light, which
       leaves the band 0.29 to 0.38 dB from flat at ten times the low
       corner.
     - medium
     - None needed. The transistors keep the spread within 0.22 dB at every
       corner with 0 and 500 uA, because the second stage's current moves
       less than the hand estimate assumes. A second stage at fixed current
       would remove the dependence if a later change needs the margin.
     - ac bench, rows ``flat_high`` and ``flat_low`` at every corner.
   * - Q2
     - With 500 uA of light present at power-up, the OTA's output must move
       about 1.7 V after RST_N rises, which by hand takes 0.54 ms at
       -40 C at the slew of a weak-inversion input pair.
     - low
     - None needed. The transistors settle in at most 159 us with 500 uA
       (ss_hot), because the preset puts the sink near the standing current
       and the second stage drives the converter directly.
     - startup bench ``settle_us`` and ``vos_final_mv`` at every corner
       with 0 and 500 uA.

Faults found by later runs
--------------------------

Runs of the built front end found the cases below. Each is now shown by the
bench that the table names.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - T1
     - The bias block's 16u/2u injector mirror spreads the unit step by 1.5
       to 1.7 % (one sigma), so the test-mode error's mean plus three sigma
       reaches 5.98 % (ff_cold, low range) against the 5 % limit.
     - high
     - XMN1, XMN2 and XMN5 at 64u/8u.
     - rows ``unit_step_high`` and ``unit_step_low``
   * - V1
     - A 40 ns pulse of 500 uA from dark in the high range: as Q1 leaves
       saturation, the cascodes' gate capacitance lifts VCAS1 by 0.8 V and
       Q1's V_CE reaches 1.65 V (ss_cold).
     - high
     - 2 pF MIM from VCAS1 to VSS in the drawn core.
     - vce bench, record light-pulse, row ``vce_max``
