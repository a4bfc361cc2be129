Design failures
===============

Each failure met during design, with its cause and its fix.

Front end
---------

Operating point with the injector powered down
   The whole front end found no operating point while INJ_ON was low. Every
   node of the injector's reference and unit sources sat between two off
   devices. Each such node now has a small switch to a rail while INJ_ON is
   low, and IB_INJ takes its 20 uA from VDD, so the bias output never starves.

Low-range cascode gate of the injector
   A PMOS passed the 0.9 V cascode reference to the low-range sources. With
   its body at VDD it never turned on, so the gate floated and the low-range
   operating point failed. The pass device is now an NMOS, and the gate is
   held at VDD while the injector is off.

Follower collector under a light step
   A 500 uA step in the high range took Q2's V_CE to 1.76 V for a few
   nanoseconds, because its cascode gate followed the emitter only through
   a 25 kOhm stack. A 0.5 pF capacitor from the gate to the emitter now
   carries fast edges, and the post-amplifier's gate has the same.

Q1's collector at the end of a light pulse
   A 40 ns pulse of 500 uA from dark in the high range took Q1's V_CE to
   1.651 V at ss_cold and 1.563 V at tt, within 1 ns of the pulse's end.
   During the pulse Q1 saturated (its collector at 0.04 V at ss_cold) and
   pulled its cascode into triode (B2 at 0.12 V). When the light ended, B2
   and Q1's collector rose by about 1.8 V within 0.4 ns, and the cascodes'
   gate capacitance coupled about 125 fC into their gate line VCAS1, which
   only the 20 uA feed and the diode stack held. VCAS1 rose from 2.02 to
   2.80 V, and Q1's collector followed it to 1.65 V. The vce bench stepped
   the light only with the DC loop settled, so Q1 never left saturation
   within a record. A 2 pF cmim from VCAS1 to VSS now takes the charge,
   VCAS1 moves by at most 48 mV, and Q1's V_CE in the pulse stays at or
   below 1.07 V. The vce bench keeps the pulse as its record light-pulse.
   With VCAS1 held, Q1 pulls B2 lower on a rising light edge, and Q2's
   V_CE in the data record rose from 1.43 to 1.47 V at ff_hot.

Sink railed in the low range with mismatch
   With mismatch the main sink fell to zero in some samples of the low range
   and left up to 12 mV of offset. The kit draws one 10 % emitter-area error
   for each npn13G2 whatever its size, so the stages differed by about 5 mV
   at the follower bases, and 40 uA through the 230 Ohm low-range leg could
   correct only 9 mV. Q1 and Q2 are now four single-emitter devices (two in
   the replica, two a side in the post-amplifier), and the standing sinks
   are 60 and 30 uA.

Injector reference switch
   A PMOS switch in series with the injector's reference diode had its body
   at VDD and dropped 1 V at ss_hot, so the bias output left saturation and
   every unit was 2.6 % low. The diode now takes the bias current directly,
   and a switch to VDD parks it while INJ_ON is low.

Sink converter headroom at ss_cold
   A source-degenerated PMOS converter ran out of headroom at 3.0 V, and the
   sink stopped at 375 uA with 500 uA of light. The converter resistor now
   runs from a PMOS diode down to the OTA output, and that diode is mirrored
   into the sink.

Sink mirror ratio
   A 2.5 um diode finger against 5 um sink fingers gave a ratio of 12 to 13,
   not 16, from narrow-width and channel-length effects at L = 0.5 um. The
   diode is now one finger of the sink's own width.

Divider mismatch
   Divider units of 308 um2 gave 6.4 mV of output offset at 3 sigma. The
   units are now 600 um2.

Injector leakage
   With INJ_ON low the steering gates fell to 0 V and IN lost 15 uA into the
   dump node, and in the low range a 0.5 V swing let 0.07 uA leak to IN.
   The steering commands are gated by INJ_ON, every steering gate is pulled
   to VDD when off, and the steering devices are 16 um wide with a 0.6 V
   swing.

Bias reference
   A resistor-biased NMOS cascode reference at IBIAS converged to a false
   point with every output near zero at three of nine corners. IBIAS now
   feeds a stacked NMOS diode pair.

Level-shifter power-up
   With VDD first and VDDD absent, both input devices were off and the
   latch came up undefined. A detector of four long PMOS against an NMOS
   now holds the safe side low until VDDD is present.

Passband below 1 MHz
   The high-range transimpedance rose from 69.0 dBOhm at 100 kHz to
   70.25 dBOhm at 630 kHz and fell back to 69.95 dBOhm at 10 MHz (tt,
   500 uA). The loop gain, printed by a Tian probe on IN, flattened above a
   left-half-plane zero near 60 to 90 kHz, set by the 50 kOhm nulling
   resistor against the 48 pF integrator, and then fell through the 400 kHz
   and 1 MHz filter poles. The nulling resistor is now 11 kOhm, between
   1/gm of the second stage with and without light, and the filter poles
   sit at 2 and 3 MHz. The spread from ten times the low corner to 100 MHz
   is now at most 0.22 dB.

Phase margin with the extracted core
   With the core's extracted wiring (21 fF on IN, 20 fF on B2, 39 fF on
   EF) every core loop lost 5 to 10 degrees, and the replica's low-range
   loop fell to 43 degrees at ff_hot. Removing the extracted capacitors net
   by net showed the replica's collector, follower output and cascode gate
   wiring as the largest parts. Shorter replica wiring gained only 1.2
   degrees, and a larger feedback capacitor alone stops helping past about
   38 fF. The core now has 20 fF from B2 and 10 fF from B2R to VSS, a
   38 fF feedback capacitor (27 fF in the replica) and a 730 fF low-range
   capacitor (365 fF in the replica), and its worst margin is 52 degrees.

Level-shifter edges
   The output fell 0.5 to 0.8 ns later than it rose, because the falling
   edge waited for the weak latch PMOS to pull the other node up. A
   cross-coupled set-reset stage, set by whichever latch node rises, now
   drives the outputs, so both edges wait for the same kind of rise.

Level-shifter latch undershoot
   A released latch node was pulled to about -0.28 V, 0.2 ns after the
   input rose, through the gate capacitance of the cross-coupled PMOS. Each
   pull-down is now driven by a skewed inverter that turns it on fast and
   off slowly, and the latch nodes stay above -0.07 V.

Injector dip ahead of each step
   The complement steering command led the true one by 0.1 ns, so both
   steering gates dipped together and pulled 0.5 fC out of IN, a 6 mV dip
   at the output. A pass gate in the complement's path now matches the
   inverter's delay, and the steering devices are 8 um wide. The dip is
   1.1 mV at tt.

Injector leakage after the steering devices shrank
   The 8 um steering devices leaked 345 nA into IN at ff_hot in the low
   range, and one mismatch sample read err_low_pct -3.2 %. The steering-gate
   swing is now 0.72 V, which holds the leakage near 40 nA.

Unit step spread by the bias mirror
   The testmode bench's ten samples per corner stayed within 5 %, which
   says little of the tail of the spread between parts. The
   unit_step bench (``signoff sim signoff/horlux.toml unit_step --corner C``)
   found the unit step I2 - I1 spread by 1.47 % at one sigma at tt and
   1.67 % at ff_cold, in both ranges, and the rows read up to 5.55 % (tt)
   and 5.98 % (ff_cold) in the low range. A deck of the same 100 parts at
   tt that also printed each part's IB_INJ, run outside CI, showed IB_INJ
   spread by 1.44 % and the step following it with a correlation of 0.99.
   IB_INJ is XMN1's current copied by XMN2, both 16u/2u (32 um2) at
   0.23 V of overdrive. XMN1, XMN2 and XMN5 are now 64u/8u, the same W/L
   at 16 times the area. IB_INJ's spread fell to 0.36 % and the unit
   step's to 0.41 % (high) and 0.40 % (low) at tt and 0.47 % and 0.45 % at
   ff_cold. The rows now read -0.97 to 1.52 % and -0.10 to 2.28 % at tt,
   and -1.04 to 1.77 % and -0.44 to 2.25 % at ff_cold. An operating point
   of the bias block and injector at the front end's levels, outside CI,
   moved IB_CORE, IB_POST, IB_DC and IB_INJ by under 0.03 % at tt,
   ss_cold and ff_hot.

Benches and measurements
------------------------

Operating point with mismatch
   One mismatch sample at ss_cold with 500 uA of light found no operating
   point by gmin and source stepping, and its transient fallback stopped,
   although a regulated point exists (0.1 mV of offset, 560 uA of sink).
   Every run now adds 1 TOhm from each node to ground (``rshunt``), which
   moves no figure by a measurable amount and lets the stepping converge.

Integrated noise
   The first noise bench printed 368 uA, because ngspice gives
   ``inoise_total`` as an rms value and the bench took its square root
   again. The bench now scales the total directly. The project's own
   integration of the spectrum agrees with it.

Loops bench parameter
   A parameter named ``dc`` replaced the keyword in ``dc {iavg}`` and the
   deck stopped. The probe parameters now have names of their own.

Differential measures
   ``meas tran ... max v(a,b)`` printed nothing in a control section, and
   nodes at the level of ``horlux_afe`` are named without the inner
   instance. The vce bench measures vectors made with ``let``.

Test-mode window
   With 12 ns steps the tester's bandwidth window started above the
   low-range bandwidth and refused the record, so the steps are 16 ns. With
   a 2 ns settling time the line fitted after each edge still held the slow
   end of the step at ss_hot, and the test mode read 7 % low. The window now
   starts 4 ns after the edge and is 10 ns long.

Start-up ramp
   With 500 uA of light while VDD rose, and at ss_hot even without light, the
   start-up run stopped with 'time step too small' near half the supply. VDD
   now rises in 5 us and the light follows it. The vce bench keeps a 1 us
   power-up with the light rising with VDD, at 5 ns steps.

Light step before the end of the ramp
   With the supply ramp lengthened to 5 us, the vce run that drops the light
   at 2 us put a PWL point before an earlier one, and ngspice stopped with
   'breakpoint in the past'. The light now drops at 10 us.

Length of the system run
   The first system run, with 2 ns steps over 158 us and the clock from
   140 us, had not finished after 26 minutes of CPU time. The loop settles
   by 115 us, so the clock starts there and the data at 120 us, with a
   10 ns step limit. The run takes about 250 s.

End of a data burst
   The link run stopped with 'time step too small' where the photocurrent
   returns to its average after the last bit, at every corner, with a 20 ps
   step limit. The run takes 10 ps steps.

Time step of the controller's co-simulation
   Without a step limit the co-simulation took 231 s for 10 us, against
   7.8 s with a 1 ns limit. Every transient gives a step limit.

Sweep deck spectra
   ``setplot noise1`` inside a loop wrote the first spectrum into every
   file. The sweep now sets the previous plot after each noise run.

Unknown outputs in Icarus
   Icarus 13's ``$isunknown`` on a concatenation of wires returned 1 for
   known values. The testbench compares the reduction with ``1'bx``.

Start-up with light present
   With 500 uA of light before the supply, the start-up run found no
   operating point at ss_cold, because every supply was at 0 V and Q1's
   self-heating model stalled. The run now starts from a discharged circuit
   (uic), as a real power-up does.

Probes into the extracted core
   The vce and noise benches named devices and nets inside the core's
   subcircuits, which the flat extracted netlist does not have, and the
   runs were voided. The vce bench now probes nets that the core brings up
   to its own level, and Q1's collector current is read from the schematic
   with ``make q1-current``, since the extraction adds capacitance only.

Stale layout in a design run
   After the layout script changed, ``signoff sim`` extracted the GDS left
   by the previous ``make layout`` and gave the old figures with the new
   schematic. Every run while designing now follows ``make layout``, and
   ``make check`` builds the GDS before sign-off.

Operating point beside the follower-base capacitors
   With the capacitors from B2 and B2R to VSS in the extracted core, the
   loops bench found no low-range operating point at ff_cold with 500 uA
   of light. The netlist converged with plain capacitors in their place and
   failed again with the kit's cap_cmim and its 55 mOhm series resistance.
   The loops bench now sets a pivot threshold of 1e-2 instead of 1e-3, and
   its other figures are unchanged.

Tester comb filter
   Rising and falling test-mode edges reach the output about 0.5 ns apart,
   and the tester averaged them aligned on TEST_MARK, which notched the
   response and read 0.31 to 0.34 of the true bandwidth on skewed records.
   Each direction is now aligned on the output before the edges are
   combined.

Tester under output noise
   A transform of the whole window took in the output noise and read 0.14
   of the true bandwidth with 1.4 mV rms of noise at the controller's
   320 ns steps. The tester now combines every edge weighted by level and
   fits a two-pole step with a delay to the early response.

Cost of the level-shifter rebuild
   The first set-reset shifter had 42 devices and took the testmode bench
   from 54 to 95 s a run. It now has 21 devices and shares one power-up
   detector with the other four, and the bench took about 75 s a run with
   20 ps steps (see the length of the testmode bench below).

Offset operating point at ff_cold
   With the extracted core, the low-range operating point with 500 uA of
   light failed in 8 of 20 mismatch samples at ff_cold, through gmin
   stepping, source stepping and the transient fallback. No solver option
   tried (pivot thresholds, gmin, KLU, iteration limits) converged every
   sample. Sweeping the light up from zero in ten steps and taking the last
   point converges in all 200 samples, so the offset bench does that.

Power-up at ss_cold in the vce bench
   The first power-up run of the vce bench found no operating point at
   ss_cold with the extracted core, with every supply at 0 V. Its two
   power-up runs now start from a discharged circuit, as the start-up bench
   does.

Time step of the system run at ss_cold
   With a 10 ns step limit the system run at ss_cold stopped on a time step
   too small in the first data burst, at a follower transistor of the
   extracted core. A 5 ns limit runs through.

   The 5 ns limit did not cure it. To shorten the run, the clock was
   started at 119.5 us instead of 115 us, once with the 5 ns limit and once
   with 20 ns, and both runs at ss_cold stopped the same way at 120.080 and
   120.075 us, with ngspice naming Q2 of the main stage. The deck with the
   5 ns limit, run again with Q2's nodes saved and a stop at 119.9 us, ran
   through, and its waveforms place those times on a rising light edge
   where Q2 leaves hard saturation. The high-range burst was 300 uA p-p,
   like the low-range one, which overdrove the stage: at each zero run B2
   reached 2.32 V and Q2's collector-emitter voltage fell to 0.09 V with
   its base-collector junction forward biased by 0.82 V. The high-range
   burst is now 20 uA p-p, the level of the function row, on the same 150
   uA, and the low-range burst keeps 300 uA p-p. With it the bench at
   ss_cold (signoff sim) ran through with the clock from 119.5 us and a 20
   ns step limit in 238 s of CPU time against 416 s before. It gave the
   same low-range eye (49.33 mV), 35.18 mV in the high range, and a
   test-mode error of -0.03 % against -0.02 %.

Repeated times in the system records
   The first system run with a 20 ns step limit gave records that the eye
   and tester scripts refused, because a time repeated. wrdata writes nine
   significant digits unless told otherwise, which is 1 ps at 120 us, and
   45 steps shorter than that near breakpoints printed as the time before
   them. The bench sets numdgt to 15.

CPU time over the CI budget
   The first whole CI run that passed with the unit_step bench and the vce
   bench's light-pulse record took 10765 s of bench CPU time against the
   plan's 10,000 s. The two additions take about 450 s. The next whole run,
   of the same benches with the same figures, took 9737 s, with testmode at
   2920 against 3076 s and vce at 1841 against 2341 s, so the machine's
   speed decides whether the budget holds. No bench has been shortened for
   it.

Start-up with light at ff_hot
   With the bias block's 64u/8u mirror and the 2 pF on VCAS1 together (either
   alone passed), the startup run at ff_hot with 500 uA stopped on a time
   step too small at 0.79 us, naming the injector's dump diode XQD. Saved
   nodes of that run show VDD at 0.57 V, IN at 0.93 V with the light and no
   core current, and the steering devices, whose gates sit near 0.33 V
   before the level shifters are supplied, passing it to the dump node at
   0.58 V with 2.1 uA in XQD. The same deck passed with print steps of 4, 5
   and 6 ns, and with a 10 or 15 ns step limit, all with the same final sink
   current, so the failure lies in the solver's step sequence. The bench now
   takes a 5 ns print step, which costs no more CPU time.

Length of the testmode bench
   The testmode bench took 72 to 101 s a run with 20 ps steps, which put a
   whole sign-off past 30 minutes. With 40 ps steps a run takes about 45 s,
   the transimpedance moves by under 0.01 % and the step-derived bandwidth
   by under 1 %.

Nominal unit-step deck with KLU
   With KLU the unit_step bench's deck of the single nominal part found no
   operating point at ff_cold once UNIT2 was high. Gmin stepping, source
   stepping and the transient fallback all failed at the injector's rail
   diode XQR. The default solver converged at every state at tt, ss_cold,
   ff_cold and ff_hot, so only the deck of 100 parts, which runs three times
   faster with KLU, keeps it.

Model
-----

Rising noise of the model
   The model's .noise input current was white only. Its rising term was a
   ``ddt()`` of the noise node's voltage added to the input current, and
   ngspice's .noise gave no noise through that term, so the term added
   nothing at any frequency. The capacitor is now a branch of its own, and
   its current reaches the input through a 1 Ohm node. The model's pytest
   cases hold the density to i_white^2 + (i_f2 f)^2 in both ranges.

Model transients that crawled
   The capacitor was first placed on the input itself (1 fF, to keep its
   load small), behind a 1 Ohm noise node and then behind a noise voltage
   source. Either way a PRBS record of the model advanced in steps of about
   10 fs and was stopped after minutes. The capacitor is now 1 pF behind a
   noise voltage source, which nothing drives in a transient, and the input
   carries no capacitor.

Implicit equations of the two poles
   With the pole equations written as ``ddt(V(state)) / w0``, OpenVAF added
   implicit equations for the derivatives, and a PRBS through the model
   stopped at 18 ns on 'Timestep too small' at one of them. The equations
   are now scaled by a fixed 0.1 ns, so each charge is a node voltage
   times a constant and the state stays continuous when the range changes
   w0.

Aborted transients that passed
   A transient that stopped on 'Timestep too small' printed no error line,
   and the rest of the control section ran on, so the model bench read a
   sweep whose end was zeros. The project's ngspice runner now voids a run
   on 'Timestep too small' or 'simulation(s) aborted'.

Amplitude sweep of the extracted front end
   With a 40 ps step limit, the 50 MHz amplitude sweep in the high range
   stopped on 'Timestep too small' at tt, at the PWL corner into its top
   level (179 uA) and, with smooth steps, at the stop time. The amplitude
   now steps through tanh edges with no PWL corner. The step limit is
   150 ps, with which the sweeps and the injector steps ran through at all
   five corners, with and without the planted R_F1 slip, and gave the THD
   within 0.03 dB and the injector's transimpedance within 0.02 % of the
   runs at 37 ps, in a third of the CPU time.

Compression of the low range
   A tanh fitted to the fundamental of the low range's amplitude sweep gave
   V_sat = 1.69 V at tt, because the gain rises by 8 % near 1 mA before it
   falls, where the follower's sink runs out on one side. That model put
   the -30 dBc input at 3.4 mA against 0.8 mA on the transistors. V_sat is
   now set so that the model's THD reaches -30 dBc at the transistors'
   input in each range.

Controller never reset in the system bench
   After the abort flop was added, the system bench's test sequence never
   started and TEST_MARK stayed low at tt. d_cosim hands the controller its
   inputs only when one of them changes, and the system bench holds RST_N
   low from the start and runs no clock until 115 us, so the first input
   event was RST_N rising and the registers never saw a reset. An Icarus
   run of the same stimulus showed the sequencer and the abort flop still
   unknown at 126 us. The old sequencer had left that state by chance,
   while the abort flop holds it. The system bench now gives one clock pulse
   during reset, at 10 us, after which the sequence ran at tt with an error
   of -0.10 %.

Whole run over its budget
   The first whole CI run with the model and the controller's benches took
   1846 s. Its run folders showed two causes. The system runs at ss_cold
   and ff_hot, about 360 s each, started 1119 s into the spec check, after
   every locked row's runs, and ran alone at its end. The planted R_F1 slip
   reran the model bench, 90 s a run, in three rounds of two corners. The
   project's rows now start with testmode_system, the model bench's
   transients run with a 150 ps step limit (about 43 s a run), and the two
   configurations run side by side. The next whole run took 1614 s.

   A later whole run of unchanged benches took 1854 s and again ended on
   the two system runs, 401 and 420 s. Most of its benches took 7 to 25 %
   more CPU time than the same simulations in the next run, so the
   machine's speed varies as well. The system bench now keeps its
   high-range burst within range, which let its clock start at 119.5 us and
   its step limit rise to 20 ns (see Time step of the system run at
   ss_cold), and the next whole run took 1539 s with system runs of 241 to
   249 s.
