Horlux datasheet
================

Horlux is the dual-range transimpedance front end of an optical-link
receiver on IHP SG13G2. A 300 fF photodiode drives a shunt-feedback npn13G2
stage with 70 dBOhm in the high range and 50 dBOhm in the low range. A scaled
replica of that stage is the reference of a resistor-loaded differential
post-amplifier, which drives 150 fF on each output. A DC-cancellation loop
sinks up to 500 uA of average photocurrent from the input. A test injector
steps a known current into the input, so that the transimpedance and the
bandwidth can be measured in production without light. A small controller
at VDDD selects the range and runs the test sequence.

::

   VDD 3.0-3.6 V                                                     VDDD 1.2 V
     |                                                                   |
   PD --> IN --+--[input stage: Q1, cascode, follower Q2]--B2--+     [controller]
     |         |       R_F1 (high) / R_F2 + switch (low)       |
     |         |  [replica, matched input C]--B2R------------[post-amp]--> OUTP/OUTN
     |         +<-- sink <--------- [DC loop: divider, OTA, 48 pF] <-------+
     |         +<-- injector (steered units from IBIAS) <-- level shifters <-- controller
     +-- photodiode: 300 fF and 50 Ohm

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 18 12 20 50

   * - Port
     - Direction
     - Level
     - Description
   * - VDD, VSS
     - supply
     - 3.0 to 3.6 V, 0 V
     - analog supply and ground
   * - VDDD
     - supply
     - 1.08 to 1.32 V
     - controller and level-shifter inputs
   * - IN
     - input
     - about one V_BE
     - photodiode anode, photocurrent flows in
   * - OUTP, OUTN
     - output
     - about VDD - 0.22 V
     - differential output, rises with photocurrent
   * - IBIAS
     - input
     - 20 uA sunk
     - bias reference, also the injector's reference
   * - CLK, RST_N
     - input
     - VDDD
     - controller clock (100 MHz) and asynchronous reset, active low
   * - RANGE_LO
     - input
     - VDDD
     - low-range request
   * - TEST_EN
     - input
     - VDDD
     - a rising edge starts the test sequence, any low pulse ends it
   * - TEST_MARK
     - output
     - VDDD
     - high during each injector step, for the tester's capture

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 45 55

   * - Condition
     - Range
   * - VDD
     - 3.0 to 3.6 V
   * - VDDD
     - 1.08 to 1.32 V
   * - Temperature
     - -40 to 85 C
   * - Average photocurrent
     - 0 to 500 uA
   * - Photodiode
     - 300 fF with 50 Ohm in series
   * - Load
     - 150 fF on each output
   * - IBIAS
     - 20 uA
   * - CLK
     - 100 MHz

The corners are tt (3.3 V, 27 C), ss_cold (3.0 V, -40 C), ss_hot (3.0 V,
85 C), ff_cold (3.6 V, -40 C) and ff_hot (3.6 V, 85 C), with worst-case
resistors, capacitors and bipolars at ss and best-case ones at ff.

Operation
---------

In the high range R_F1 (2.5 kOhm) closes the input stage's loop, and the
post-amplifier's gain of 1.25 brings the differential transimpedance to
70 dBOhm. RANGE_LO closes an sg13_hv switch in series with R_F2 in both the
main stage and the replica, and switches a capacitor onto each follower base
to keep the loop stable, which gives 50 dBOhm. The DC loop senses the
differential output through a divider and a 3 MHz filter and integrates it
onto the input sink, so the output stays within the offset limit from 0 to
500 uA of light with a low corner below 30 kHz. While RST_N is low the
loop's OTA is boosted and its sink preset, so start-up needs no clock.

Test mode
~~~~~~~~~

When TEST_EN rises the controller latches RANGE_LO, powers the injector,
waits 256 clocks, and then runs four rounds of off, level 1, off and level 2,
32 clocks each. Level 1 is one unit and level 2 two units (10 and 20 uA in
the high range, 50 and 100 uA in the low range, all ratios of IBIAS), so a
part in the wrong range returns a figure 6 dB off. Every unit copies IBIAS
through a mirror of 64u/8u devices in the bias block and the injector's own
PMOS mirror, and the matching of these two mirrors sets how far one part's
test-mode figure lies from another's. The units are steered
between IN and a dump node, so their current is settled before each step.
TEST_MARK is high during each step. At the end the units are steered to the
dump node and INJ_ON falls one clock later.

Any low pulse of TEST_EN, however short, ends the sequence. The units and
TEST_MARK clear at once, INJ_ON falls at the next clock edge, and RANGE_LO
stays latched until INJ_ON has fallen. A reset clears every output at once.

The tester procedure (``python3 -m horlux.tester``) reads the differential
output and TEST_MARK, takes the output step at each edge from straight lines
fitted beside it, and returns the transimpedance (dV2 - dV1)/(I2 - I1) and
the bandwidth of the step response.

Results
-------

The table gives every row of the specification and of the project's own at
every corner, from ``signoff run signoff/horlux.toml`` in one whole CI run
(``bash .ci/run`` on a clean clone, 1659 s on 8 cores, SIGNOFF OPEN on the
two gate-voltage rows of ``signoff/pending``), the
same run as the README's table. ``make results`` writes the table from a
run's ``values.csv``. Where a row is run at several light levels, ranges or mismatch
samples, the corner's figure is the one nearest a limit. The source is
*extracted core* for the front end with ``horlux_core`` simulated from its
drawn layout (capacitance extraction) and the other blocks as schematics
with estimated wire loads, *model* for figures of the Verilog-A model fitted
at that corner from the extracted front end, *RTL* for the controller in
Icarus and in ngspice co-simulation, and *routed* for the controller after
the OpenROAD flow, timed at its slow and fast corners. The rows that run at
one corner are shown at tt.

.. include:: results.rst

Row noise_in is taken in the high range with no light. The DC loop's sink
adds noise that rises with the average photocurrent it carries, so with
500 uA of light the front end's input noise is far above this figure. Row
startup is the high range. Started in the low range, the front end settles
more slowly, because the DC loop's low corner is lower there, and that case
is not in this figure.

Curves
------

``make plots`` draws these from ``signoff sim`` runs of the same benches on
the extracted core, and from ``make model-thd`` on the model fitted at tt.

.. figure:: plots/transimpedance.png

   Differential transimpedance from the photodiode in both ranges at tt,
   ss_cold and ff_hot, with no light (ac bench).

.. figure:: plots/noise.png

   Input noise current density in the high range at tt with no light (noise
   bench). The rise below 2 MHz is the DC loop's sink.

.. figure:: plots/thd.png

   THD at 50 MHz against input amplitude in both ranges, the model fitted at
   tt against the transistors' points (``make model-thd``). The model is not
   valid past its -30 dBc input.

.. figure:: plots/eye.png

   PRBS7 at 1 Gb/s, 20 uA p-p on 20 uA of light, high range at tt, folded
   on two bit periods (link bench). ngspice's devices make no noise in a
   transient, so the eye shows no noise. The output noise is 1.20 mV rms
   from 100 kHz to 20 GHz (noise bench at tt in the CI run).

.. figure:: plots/testmode.png

   The controller's test sequence in the low range at tt, with TEST_MARK
   (system bench).

Model
-----

``model/horlux.va`` is a continuous-time Verilog-A model of the front end,
compiled by OpenVAF: the transimpedance of each range, two poles, white and
rising input noise current, tanh compression and the injector's gain. The
model bench fits it at every corner from runs of the extracted front end and
compares its bandwidth with the transistors' (rows ``model_bw``,
``fit_z_high``, ``fit_z_low``, ``fit_bw_high`` and the stretch row
``dyn_range``). Its parameters, fit and long records are described in
``doc/model.rst``.

Layout
------

.. figure:: horlux_core.png

   ``horlux_core``, drawn by ``layout/horlux_core.py``: the input stage, the
   replica, both feedback legs, the range switch and the 2 pF capacitor on
   the cascode gate line VCAS1, 107.6 by 89.1 um.

The controller is placed and routed by the kit's stock OpenROAD flow
(``rtl/flow``): 120 standard cells, 21 of them flip-flops, on a die of 98 by 98 um in the CI run.
