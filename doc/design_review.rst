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
     - A 390 fF capacitor is switched onto the follower base in the low
       range, and a 120 fF lead capacitor sits across R_F2 alone.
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
     - lvlshift_cross deck by hand at that crossing (results in the
       README), vce bench ``vgs_max_v``.
   * - R10
     - A dropped TEST_EN leaves the injector stepping on live data, and a
       RANGE_LO change mid-sequence returns a wrong figure with no flag.
     - medium
     - The controller gates its injector outputs with TEST_EN itself, so a
       falling TEST_EN clears them at once. RANGE_LO is latched when the
       sequence starts.
     - controller testbench (``make ctrl-test``), cases for a drop and a
       toggle in each phase, a stopped clock and a reset mid-sequence.
   * - R11
     - Full-swing steering gates inject as much charge as 200 ps of the
       step, and level 2 switches two pairs, so the step-derived bandwidth
       is wrong.
     - medium
     - The steering pairs swing 0.6 V above one V_BE, and each unit has an
       antiphase dummy on IN.
     - testmode bench prints ``bw_high_mhz`` beside ``bw_pd_high_mhz``.
       The step-derived figure is still below the photodiode-driven one,
       which is listed as open.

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
     - not built yet, listed in ``signoff/pending``.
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
     - Open. RST_N is released at 20 us in the bench, so the boost lasts
       20 us. Power-up with light is covered for V_CE only.
     - startup bench ``settle_us``; vce bench power-up with light.
   * - C4
     - The 1:16 sink mirror could put up to 320 nA of noise on IN without a
       filter on its gate.
     - medium
     - The mirror gate has a 400 kHz RC filter (200 kOhm, 1.9 pF).
     - noise bench ``in_rms_na``, 201 nA at ff_hot.
   * - C5
     - The test-mode rows are measured with bench sources in place of the
       controller and its buffers, and the controller's own sequence runs
       only at the typical corner.
     - medium
     - The bench sources drive the level shifters through 1 kOhm with
       100 ps edges, so the shifters are in the path. Running the
       controller's sequence at ss_cold and ff_hot with the error printed
       is open.
     - testmode bench; system bench at tt.
   * - C6
     - Gating with the raw TEST_EN pin lets a glitch shorter than a clock
       drop the injector for a moment without aborting the sequence, and
       inj_on falls with the units.
     - low
     - Open. An abort flop set by TEST_EN low and a delayed fall of INJ_ON
       in the injector would remove both.
     - controller testbench (the glitch cases are not in it yet).
   * - C7
     - The low-range correction range at ff_hot is about 2.5 sigma of the
       follower-base offset, so one sample in nine may rail.
     - low
     - Recorded. The lowest main sink current in 200 low-range samples is
       7.2 uA, so no sample railed.
     - offset bench ``sink_ua`` at every corner, 20 samples.
