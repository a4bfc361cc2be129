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
