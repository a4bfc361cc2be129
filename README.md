# Horlux

Horlux is the dual-range transimpedance front end of an optical-link receiver on IHP SG13G2. A 300 fF photodiode drives a shunt-feedback npn13G2 stage with 70 dBOhm in the high range and 50 dBOhm in the low range. A scaled replica of that stage is the reference of a differential post-amplifier, a DC-cancellation loop sinks the average photocurrent, and a test injector steps a known current into the input so that the gain and bandwidth can be measured in production without light. A small controller selects the range and runs the test sequence.

```
 VDD 3.0-3.6 V                                                          VDDD 1.2 V
   |                                                                        |
 PD --> IN --+--[input stage: Q1 + cascode, follower Q2]--B2--+         [controller]
   |         |       |  R_F1 (+C_F1)  |                        |      range, test steps
   |         |       +--R_F2--switch--+  range switch         [post-amp]--> OUTP/OUTN
   |         |                                                 ^   |        150 fF a side
   |         |  [replica /2, matched input C]--B2R-------------+   |
   |         +<-- sink <---------- [DC loop: divider, OTA, 48 pF] <+
   |         +<-- injector (steered PMOS units from IBIAS) <-- level shifters <-- controller
   +-- bench model: current source, 300 fF and 50 Ohm
```

## Results

The table gives the typical figure and the worst one over the five corners (tt, ss_cold, ss_hot, ff_cold, ff_hot) for every row of the specification and every row of the project's own. Every figure comes from `signoff run signoff/horlux.toml` in one whole CI run (`bash .ci/run` on a clean clone, the run timed below), with the typical one read from the same run's tt runs. The core (`horlux_core`) is simulated from its drawn layout, extracted with capacitance only. The other blocks are schematic netlists with estimated wire loads. The model rows come from the Verilog-A model fitted in the same run to the front end with the extracted core, and the controller's rows from its RTL and its routed layout. Ranges at tt are the spread over light levels, ranges or mismatch samples, as the row states. `doc/datasheet.rst` gives every row at every corner from the same run.

| Row | Limit | tt | Worst, at | Bench | Source |
|---|---|---|---|---|---|
| bw_high | >= 600 MHz (900 stretch) | 1238 MHz | 1062 MHz, ss_cold | ac | extracted core |
| z_high (10 MHz, and 300 kHz to 100 MHz) | 68 to 72 dBOhm | 69.97 to 70.15 dBOhm | 71.17 dBOhm, ss_cold (least 68.84, ff_hot) | ac | extracted core |
| z_low (10 MHz, and 300 kHz to 100 MHz) | 48 to 52 dBOhm | 49.83 to 49.88 dBOhm | 48.68 dBOhm, ff_cold (greatest 51.07, ss_hot) | ac | extracted core |
| lowcut | <= 30 kHz | 9.2 kHz, 12.5 kHz at 500 uA | 18.0 kHz, ff_cold at 500 uA | ac | extracted core |
| noise_in (high range, no light) | <= 350 nA | 206 nA | 217 nA, ff_hot | noise | extracted core |
| thd_low | <= -30 dBc | -38.3 dBc | -36.0 dBc, ff_hot | thd | extracted core |
| offset | +-15 mV, 20 samples | -2.8 to 3.6 mV | 3.8 mV, ff_hot at 500 uA (least -3.0) | offset | extracted core |
| testmode_high | +-5 %, 10 samples | -0.3 to 0.8 % | 1.3 %, ss_cold | testmode | extracted core |
| testmode_low | +-5 %, 10 samples | 0.5 to 1.5 % | 1.5 %, tt | testmode | extracted core |
| supply | <= 9 mA at 3.3 V, 27 C | 3.73 mA | 3.86 mA, ff process (ff_cold at 3.3 V, 27 C) | supply | extracted core |
| vce_max | <= 1.5 V | 1.39 V | 1.47 V, ff_hot | vce | extracted core |
| pm_high | >= 45 deg | 56.9 deg | 53.0 deg, ff_hot | loops | extracted core |
| pm_low | >= 45 deg | 68.5 deg | 58.0 deg, ff_hot | loops | extracted core |
| pm_rep_high | >= 45 deg | 60.3 deg | 54.2 deg, ff_hot | loops | extracted core |
| pm_rep_low | >= 45 deg | 65.0 deg | 51.7 deg, ff_hot | loops | extracted core |
| pm_dc | >= 45 deg | 88.9 deg, 90.2 at 500 uA | 88.6 deg, ff_cold | loops | extracted core |
| startup (high range) | <= 500 us | 43 us, 125 us at 500 uA | 159 us, ss_hot at 500 uA | startup | extracted core |
| function | >= 20 mV | 31.3 mV | 27.4 mV, ff_hot | link | extracted core |
| function_tt | >= 20 mV, tt only | 31.1 mV (high range, 20 uA p-p), 45.7 mV (low range, 300 uA p-p) | | system | extracted core |
| bw_low (own) | >= 600 MHz | 1614 MHz | 1332 MHz, ss_hot | ac | extracted core |
| flat_high (own) | <= 0.3 dB from ten times the low corner to 100 MHz | 0.19 dB | 0.22 dB, ff_cold | ac | extracted core |
| flat_low (own) | <= 0.3 dB from ten times the low corner to 100 MHz | 0.05 dB | 0.06 dB, ss_hot | ac | extracted core |
| function_low (own) | >= 20 mV, 200 uA p-p on 300 uA, low range | 30.8 mV | 27.0 mV, ff_cold | link | extracted core |
| startup_final (own) | +-15 mV at the end of start-up | -0.14 to 0.09 mV | -0.18 mV, ff_hot | startup | extracted core |
| dc_reset_gain (own) | <= -10 dB with RST_N low | -43.0 dB | -39.1 dB, ss_hot | loops | extracted core |
| testmode_bw_high (own) | +-15 %, 10 samples | 4.2 to 9.8 % | 14.3 %, ff_cold | testmode | extracted core |
| testmode_system (own) | +-5 %, tt, ss_cold, ff_hot | -0.24 % | -0.95 %, ff_hot | system | extracted core |
| unit_step_high (own) | +-5 %, 100 parts, tt and ff_cold | -0.97 to 1.52 % | 1.77 %, ff_cold | unit_step | bias and injector schematics, extracted core |
| unit_step_low (own) | +-5 %, 100 parts, tt and ff_cold | -0.10 to 2.28 % | 2.28 %, tt | unit_step | bias and injector schematics, extracted core |
| gate_max (own) | <= 3.3 V | 3.74 V | 3.85 V, ff_cold (open) | vce | extracted core |
| gate_max_system (own) | <= 3.3 V, tt, ss_cold, ff_hot | 3.52 V | 3.83 V, ff_hot (open) | system | extracted core |
| model_bw (model) | +-10 % | 1.43 % | 2.69 %, ff_cold | model | model |
| dyn_range (model, stretch) | >= 65 dB | 64.6 dB | 64.2 dB, ff_hot (unmet, stretch) | model | model |
| ctrl_bench (RTL) | 0 failures | 0 | | ctrl | RTL |
| ctrl_reset (RTL) | 0 unknown outputs | 0 | | ctrl | RTL |
| ctrl_setup (routed) | >= 0 ns at slow and fast | 5.28 ns | | ctrl_flow | routed |
| ctrl_hold (routed) | >= 0 ns at slow and fast | 0.130 ns | | ctrl_flow | routed |
| ctrl_route (routed) | 0 violations | 0 | | ctrl_flow | routed |
| fit_z_high (own, model) | 68 to 72 dBOhm | 69.98 dBOhm | 68.85 dBOhm, ff_hot (greatest 71.02, ss_cold) | model | model |
| fit_z_low (own, model) | 48 to 52 dBOhm | 49.85 dBOhm | 48.69 dBOhm, ff_cold (greatest 51.04, ss_hot) | model | model |
| fit_bw_high (own, model) | >= 600 MHz | 1258 MHz | 1075 MHz, ss_hot | model | model |
| model_z (own, model) | +-0.2 dB against the transistors | 0.0001 dB | 0.0003 dB, ss_hot | model | model |

The input noise (noise_in) is taken with no light. The DC loop's sink adds noise that rises with the average photocurrent it carries, so with 500 uA of light the front end's input noise is far above this figure. The start-up time (startup) is that of the high range. Started in the low range, the front end settles more slowly, because the DC loop's low corner is lower there, and that case is not in this figure.

The drawn core is signed off on its own by `signoff run signoff/horlux_core.toml` in the same CI run (SIGNOFF PASS). Its row bw_core (the core's -3 dB bandwidth from the photodiode to B2 - B2R, at least 1500 MHz, the plan's budget for the front stage) reads 1946 MHz at tt, 1560 MHz at ss_cold and 2574 MHz at ff_hot on the extracted layout.

Every row of the specification is met in this run. The project's own rows gate_max and gate_max_system, which hold the kit's gate rating, are not, so `signoff run signoff/horlux.toml` ends SIGNOFF OPEN with those two rows in `signoff/pending`, which CI prints. Rail-to-rail sg13_hv gates see VDD, up to 3.6 V, where the SG13G2 Process Specification (sections 2.4 to 2.6) allows at most 3.3 V between gate and source (see Level shifter). The stretch row dyn_range reads 64.2 to 65.1 dB against its 65 dB goal and gates nothing.

## Input transistor current

Q1's collector current is set near the minimum of the input noise current integrated from 100 kHz to 600 MHz. `python3 -m horlux.noise optimum` weighs 4kT(r_b + 1/2g_m) across the input capacitance against 2qI_B and 4kT/R_F with the kit's npn13G2 parameters at the operating point (tt, 27 C). It gives an optimum of 0.55 mA (68.7 nA from Q1 and R_F alone), and 68.8 nA at 0.7 mA, so the minimum is flat. `python3 -m horlux.noise sweep` runs a .noise sweep of a transistor-level shunt-feedback stage with the photodiode and finds its lowest figure at 0.6 mA, within 4 % of the analytic one. The chosen current is set by (VDD - 2 V_BE)/R_C and is 0.64 mA at tt, as `make q1-current` prints from the schematic. The extraction adds capacitance only, so the extracted core has the same operating point, and its four parallel Q1 devices cannot be named in a bench.

## Blocks

Every block is a hand-written ngspice subcircuit in `netlists/`, with the reason for each size beside the device. The core (`horlux_core`) holds the input stage, the replica, both feedback legs and the range switch, and is drawn by `layout/horlux_core.py`.

| Subcircuit | File | Function | Current at 3.3 V, 27 C |
|---|---|---|---|
| input_stage | input_stage.spice | Q1 (four npn13G2) with an sg13_hv cascode and an rppd load, follower Q2 (four npn13G2) with a tracking cascode and a 1 mA sink, 20 fF from the follower base to VSS | 0.64 mA and 1 mA |
| feedback | feedback.spice | R_F1 2.5 kOhm with 38 fF, R_F2 185 Ohm with a 120 fF lead | |
| range_switch | range_switch.spice | sg13_hv series switch, 730 fF switched onto the follower base in the low range | |
| replica | replica.spice | half-current copy with twice the resistance and half the capacitors, input capacitance behind 100 Ohm | 0.83 mA |
| horlux_core | horlux_core.spice | the four above and their bias, with 2 pF holding the gate line VCAS1 of both Q1 cascodes | |
| postamp | postamp.spice | degenerated npn13G2 pair, cascodes, 439 Ohm loads | 1 mA |
| dcloop | dcloop.spice | divider (k = 0.6) and 3 MHz filter, two-stage OTA with a 48 pF integrator and an 11 kOhm nulling resistor, V-to-I converter, sink mirror with a 2 MHz gate filter | 0.1 mA and the sinks |
| injector | injector.spice | PMOS unit sources steered between IN and a dump node by 8 um pairs with a 0.72 V gate swing, commands timed together | off in normal operation |
| bias | bias.spice | IBIAS reference and cascoded 20 uA outputs | 0.1 mA |
| lvlshift | lvlshift.spice | VDDD to VDD latch with a set-reset output stage, and one power-up detector for all five shifters | 0.25 uA (detector) |
| horlux_afe | horlux_afe.spice | analog top, wire loads; `horlux_open_loops` keeps the loops open for the loops bench | |
| controller | controller.spice | `rtl/horlux_ctrl.sv` in d_cosim with kit sg13g2_buf_2 outputs | |

The controller's RTL is `rtl/horlux_ctrl.sv`, and `model/horlux.va` is the front end's Verilog-A model (`doc/model.rst`).

The level shifters' static current is that of their shared power-up detector: 0.46 uA at ss, -40 C, 3.6 V, 0.25 uA at tt and 0.13 uA at ff, 85 C, 3.0 V (`benches/lvlshift_cross.sp`, run outside CI). No limit names it.

## Drawn core

![horlux_core layout](doc/horlux_core.png)

`layout/horlux_core.py` places the kit's PCells one at a time and draws every wire, and `make layout` writes `build/layout/horlux_core.gds`. The picture is made from that GDS by `make picture` (`layout/picture.py`). The six Q1 devices stand in one row in the order A R A A R A with a dummy at each end, each with its cascode finger above it, and the six Q2 devices form a second row the same way, each with its folded sink below and its cascode above. R_F1, R_C and R_F2 are three matched units each (one main, two replica in series) with a dummy at both ends. IN enters on the left edge on Metal2 over a grounded shield, and B2 and B2R leave on the right edge as a matched pair. The 2 pF capacitor on VCAS1 fills a band above the array, with its top plate on VCAS1 and its bottom plate tied to the ptap row under its edge. A ptap ring around the whole core, that row between the array and the band, and two rows between the device rows tie the substrate.

| Figure | Value |
|---|---|
| Size | 107.6 by 89.1 um (9619 um2) |
| Devices | 59 matched by LVS, with shorted dummies (4 npn13G2, 6 rppd) beside them |
| Extracted wiring | 381 fF in all, 21 fF on IN, 20 fF on B2 |
| DRC (kit deck), LVS | zero errors, matched |
| LU.b, worst distance to a tie | 12.3 um (limit 20 um) |
| Wide-metal spacing | no violation |

`layout/rules.py` measures two of the kit's rules on the built GDS, apart from the kit's deck, and `make layout-rules` (part of `make check`) runs it. Its definitions follow the SG13G2 Layout Rules: LU.b (section 7.2.2) holds every portion of N+ active in PWell within 20 um of a pSD tie in PWell, and the wide-metal rules M1.e, M1.f (section 5.16), Mn.e, Mn.f (section 5.17) and TM2.bR (section 5.25) give 0.22 um beside Metal1 wider than 0.3 um, 0.24 um beside Metal2 to Metal5 wider than 0.39 um over a run above 1 um, 0.6 um where width and run pass 10 um, and 5 um beside TopMetal2 wider than 5 um over a run above 50 um. It exits non-zero on a violation or on a check that cannot run.

## Ports

| Port | Direction | Level | Description |
|---|---|---|---|
| VDD, VSS | supply | 3.0 to 3.6 V, 0 V | analog supply and ground |
| VDDD | supply | 1.08 to 1.32 V | controller and level-shifter inputs |
| IN | input | about one V_BE | photodiode anode, photocurrent flows in |
| OUTP, OUTN | output | about VDD - 0.22 V | differential output, rises with photocurrent |
| IBIAS | input | 20 uA sunk | bench bias reference, also the injector's reference |
| CLK, RST_N | input | VDDD | controller clock (100 MHz) and asynchronous reset |
| RANGE_LO | input | VDDD | low-range request |
| TEST_EN | input | VDDD | starts the test sequence, aborts it when it falls |
| TEST_MARK | output | VDDD | high during each injector step |

## Test mode

When TEST_EN rises the controller latches RANGE_LO, powers the injector, waits 256 clocks, and then runs four rounds of off, level 1, off and level 2, 32 clocks each. The units are 10 uA in the high range and 50 uA in the low range, so a part in the wrong range returns a figure 6 dB off. Any low pulse of TEST_EN, however short, ends the sequence: an abort flop set asynchronously by TEST_EN clears the units and TEST_MARK at once, INJ_ON falls at the next clock edge, and RANGE_LO stays latched until INJ_ON has fallen. At the normal end INJ_ON also falls one clock after the units.

The tester procedure (`horlux/tester.py`) takes the output step at each edge from straight lines fitted beside it and returns (dV2 - dV1)/(I2 - I1). For the bandwidth it aligns every edge's response on the output latency of its own direction, because rising and falling commands reach the output at different times, combines all edges weighted by level, and fits a two-pole step with a delay to the early response. Its pytest cases hold the bandwidth to within a few percent on records whose rising and falling edges arrive 0.5 ns apart in either order, and to 10 % with 1.4 mV rms of seeded output noise at the controller's 320 ns steps, more than the noise bench's `out_rms_mv` at tt (1.20 mV from 100 kHz to 20 GHz in the CI run).

The testmode bench steps every 16 ns and holds the test-mode transimpedance to the photodiode-driven 10 MHz figure (rows testmode_high and testmode_low) and the step-derived high-range bandwidth to the photodiode-driven one (row testmode_bw_high). Over its ten mismatch samples in the CI run:

| Corner | bw_pd_high_mhz | bw_high_mhz (step) | bw_high_error_pct | err_high_pct | err_low_pct |
|---|---|---|---|---|---|
| tt | 1219 to 1245 | 1279 to 1352 | 4.2 to 9.8 | -0.3 to 0.8 | 0.5 to 1.5 |
| ss_cold | 1046 to 1068 | 1080 to 1143 | 2.9 to 7.9 | 0.0 to 1.3 | 0.1 to 1.1 |
| ss_hot | 1062 to 1086 | 1057 to 1109 | -1.3 to 3.0 | 0.1 to 1.1 | 0.2 to 1.1 |
| ff_cold | 1377 to 1403 | 1474 to 1598 | 6.4 to 14.3 | -0.3 to 0.9 | 0.2 to 1.3 |
| ff_hot | 1451 to 1482 | 1506 to 1638 | 3.1 to 11.1 | -0.2 to 0.8 | 0.0 to 0.9 |

The step reads fast at ff because the steered current still overshoots by about 14 % (8 % at the output). The steering commands are timed together, which cut the charge dip ahead of each step from 6 mV to 1.1 mV at tt.

The system bench powers the front end up with 150 uA of light, plays a PRBS7 burst in each range (20 uA p-p in the high range, 300 uA p-p in the low range), runs the controller's own 320 ns sequence in the low range, and before it plays photodiode steps of the same levels on the same schedule, so the tester holds the test path against the photodiode in one run (row testmode_system). In the CI run the error is -0.24 % at tt (313.5 against 314.2 Ohm), -0.06 % at ss_cold and -0.95 % at ff_hot. The controller in this run powers the injector down one clock after the units (the abort flop's design), and the bench gives the controller one clock pulse during reset so that its co-simulated registers see RST_N low.

Both benches were also run at ss_hot and ff_cold without mismatch (`signoff sim signoff/horlux.toml testmode --corner C --samples 0` and `signoff sim signoff/horlux.toml system --corner C`), on the circuit of the CI run before the controller's abort flop, except the testmode bench's step limit (20 ps then, 40 ps now, which moves err_low_pct by under 0.01 %), and with the system bench's earlier schedule (clock from 115 us, 5 ns step limit, 300 uA p-p in both bursts):

| Corner | testmode err_low_pct | system err_system_pct | Test-mode transimpedance, 16 ns and 320 ns steps | Reference, 10 MHz ac and photodiode steps |
|---|---|---|---|---|
| ss_hot | 0.71 | -0.15 | 359.0 and 358.5 Ohm | 356.5 and 359.0 Ohm |
| ff_cold | 0.94 | -0.18 | 274.5 and 275.0 Ohm | 272.0 and 275.4 Ohm |

The two errors differ by 0.87 % and 1.11 %. The test-mode transimpedances of the two schedules agree within 0.16 %, so the 16 ns windows do not bias the sampled bench. The difference lies in the references: photodiode steps of 50 and 100 uA read 0.7 to 1.3 % above the small-signal 10 MHz magnitude, which stays within 0.5 % from 80 kHz to 100 MHz (ff_cold, an ac scan of the schematic with 150 uA of light, run outside CI).

Ten samples cannot show a part in a hundred, so the command bench `unit_step` (`horlux/unit_step.py`) holds 100 parts at tt and ff_cold (rows unit_step_high and unit_step_low). It wires the bias block and the injector as the analog top does, with IBIAS at 20 uA, INJ_ON high, and IN, IB_CORE, IB_POST and IB_DC held at the levels that an operating point of the whole front end gives them in each range. The unit step is I2 - I1, the DC current into IN at level 2 less that at level 1. One deck runs the nominal part, and one holds 100 copies of the pair under the kit's mismatch sections with a fixed seed, which draw every device of every copy apart. The testmode deck and its post script give the nominal part's err_high_pct and err_low_pct. Each row judges that error plus the mean less and plus three sigma of the parts' deviation from the nominal step, within ±5 %. The bench also prints the nominal step, the mean and sigma of the deviation, the least and the greatest part, and the nominal part's four bias currents. Signoff's own sampled rows (samples = 100 with statistic 3sigma) would run the command once for each part, reading the kit and simulating the front end anew each time, and could not add the nominal error. In the CI run it took 133 s of CPU time at tt and 160 s at ff_cold, most of it in the deck of 100 parts and the testmode deck:

| Corner | Nominal step, high and low | Sigma of the parts, high and low | Nominal test-mode error, high and low | unit_step_high | unit_step_low |
|---|---|---|---|---|---|
| tt | 10.005 and 50.014 uA | 0.41 and 0.40 % | 0.29 and 1.10 % | -0.97 to 1.52 % | -0.10 to 2.28 % |
| ff_cold | 10.005 and 50.023 uA | 0.47 and 0.45 % | 0.38 and 0.92 % | -1.04 to 1.77 % | -0.43 to 2.25 % |

Every unit copies IB_INJ, which the bias block mirrors from IBIAS through XMN1 and XMN2. These and XMN5, which feeds the other outputs, are 64u/8u, the same W/L as a 16u/2u pair at 16 times the area, which sets the sigmas above.

## Model

`model/horlux.va` is a continuous-time Verilog-A model of the front end, compiled by OpenVAF (`make model`): the transimpedance of each range, two poles, the white input noise current and the noise current that rises with frequency across the input capacitance, tanh compression, and the injector's gain. The command bench `model` fits it at every corner from runs of the front end with the extracted core (`$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`), runs the fitted model in ngspice, and prints its high-range bandwidth error against the transistors (row model_bw), the dynamic range (stretch row dyn_range) and every fitted figure. Rows of the project's own hold the fitted transimpedances and the fitted high-range bandwidth to the specification's limits, so a circuit fault that moves the transimpedance fails a row of the model. `doc/model.rst` describes the parameters, the fit and the long records.

In the CI run the model bench gave, on the extracted core:

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| z_high_dbohm, z_low_dbohm (transistors) | 69.98, 49.85 | 71.02, 50.54 | 70.68, 51.04 | 69.26, 48.69 | 68.85, 49.08 |
| model_z_high_dbohm, model_z_low_dbohm | 69.98, 49.85 | 71.02, 50.54 | 70.68, 51.04 | 69.26, 48.69 | 68.85, 49.08 |
| z_error_db (row model_z, +-0.2 dB) | 0.0001 | 0.0001 | 0.0003 | -0.0000 | 0.0001 |
| bw_high_mhz (transistors), model_bw_high_mhz | 1240, 1258 | 1064, 1086 | 1081, 1075 | 1398, 1436 | 1477, 1497 |
| bw_error_pct (row model_bw, +-10 %) | 1.43 | 2.10 | -0.55 | 2.69 | 1.35 |
| fit_f0_high_mhz, fit_q_high | 1170, 0.79 | 1005, 0.79 | 920, 0.88 | 1490, 0.71 | 1372, 0.81 |
| fit_i_white_pa, fit_i_f2_pa_per_ghz (high range) | 8.32, 4.05 | 7.87, 4.35 | 8.22, 7.48 | 8.37, 0 | 8.78, 3.66 |
| in_rms_na (transistors), model_in_high_rms_na | 206.7, 207.3 | 196.3, 197.0 | 211.0, 211.6 | 205.1, 205.7 | 217.3, 217.9 |
| fit_vsat_high_mv, fit_vsat_low_mv | 625, 387 | 675, 436 | 666, 466 | 563, 327 | 564, 331 |
| i30_high_ua, i30_low_ua (-30 dBc input, peak) | 128, 805 | 123, 839 | 126, 845 | 125, 779 | 132, 752 |
| fit_inj_gain, fit_inj_gain_low | 1.003, 1.011 | 1.007, 1.007 | 1.006, 1.008 | 1.004, 1.009 | 1.004, 1.008 |
| dr_db (stretch row dyn_range, >= 65 dB) | 64.6 | 65.1 | 64.5 | 64.7 | 64.2 |
| dr_high_db, dr_low_db | 52.8, 54.8 | 52.9, 55.8 | 52.5, 54.7 | 52.7, 55.2 | 52.6, 54.0 |

dr_db takes every input as rms: the low range's largest 50 MHz sine, at the model's -30 dBc input or 500 uA peak, whichever is smaller (dr_input_ua, 500 uA at every corner in the CI run), over the high range's input noise from 100 kHz to 600 MHz. A photocurrent cannot fall below zero, so a sine of 500 uA peak already needs all the average light that the DC loop sinks. The noise fit keeps the band's power, so the DC loop's noise below 2 MHz raises the white term rather than being lost.

`make model-thd` and `make model-prbs` run long records on the model fitted at tt (`make model-fit`). They were run once outside CI, on the fit of the committed model bench. The model's -30 dBc input is 128 uA peak in the high range and 805 uA peak in the low range, and at 1.0 mA p-p in the low range it gives -37.8 dBc against -38.3 dBc from the thd bench. The model's THD is not valid past its -30 dBc input, where the transistors distort more (-18.4 against -26.9 dBc at 995 uA peak in the low range). PRBS11 at 1 Gb/s gives a least sampled output of 31.5 mV in the high range (20 uA p-p) and 31.0 mV in the low range (200 uA p-p), against 31.3 and 30.8 mV from the link bench on the transistors at tt. The model's noise is silent in a transient, so its eye is noiseless.

## Controller

`rtl/horlux_ctrl.sv` is synthesisable SystemVerilog at VDDD. The command bench `ctrl` compiles it with Icarus, runs its Icarus testbench (`rtl/horlux_ctrl_tb.sv`, which also counts unknown outputs after reset), and then runs the controller in ngspice with d_cosim and the kit's sg13g2_buf_2 outputs around the front end's model in ten short scenarios: the range selection, the whole sequence in each range (the tester procedure's transimpedance against the model's), TEST_EN dropped in each phase and as a 1 ns glitch, RANGE_LO toggled during the sequence, the clock stopped, and a reset during level 2. It prints `failures` and `unknown_outputs`.

The command bench `ctrl_flow` runs `rtl/flow/run.sh`, which takes the RTL through the kit's stock OpenROAD flow (`$FLOW_HOME`, platform ihp-sg13g2) with CORNERS = slow fast, the kit's slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty, a 5 % derate and a 0.1 ns hold margin, and reads the routed slacks and violations from the flow's own reports (`horlux/flow_report.py`). A missing report fails.

In the CI run the routed controller has 120 standard cells, 21 of them flip-flops, on a die of 9652 um2 (98 by 98 um), and the flow took 69 s on one core:

| Figure | Result | Row |
|---|---|---|
| setup_slack_ns, worst of slow and fast | 5.28 ns | ctrl_setup (>= 0) |
| hold_slack_ns, worst of slow and fast | 0.130 ns | ctrl_hold (>= 0) |
| violations (routing DRC, antenna, max slew, capacitance and fanout) | 0 | ctrl_route (<= 0) |
| failures (ctrl bench) | 0 | ctrl_bench (<= 0) |
| unknown_outputs (Icarus reset test) | 0 | ctrl_reset (<= 0) |

## Planted faults

Each fault is a patch that signoff applies to a copy of the project, and each must turn a passing item into a failing one.

| Fault | Slip | Caught by |
|---|---|---|
| range_switch_inverted | the core's range input wired to the level shifter's inverted output | row z_high (ac bench) |
| rf1_short | every R_F1 unit drawn and netlisted 7.45 um long instead of 9.45 um, in the core's schematic and layout script | row fit_z_high (model bench) |
| abort_only_in_steps | the sequencer takes the abort only while a unit is on | row ctrl_bench (ctrl bench) |
| tie_row_left_out | the substrate tie row between the follower sinks and their cascodes left out of the core's script | `make layout-rules` (`signoff/horlux_core.toml`) |

## Level shifter

The level shifter was run with `benches/lvlshift_cross.sp` (30 fF on each output) at the supply crossings, outside CI, by `make crossings` for the two crossings and at tt with the same deck. It switches both ways and powers up in its safe state (Y low, YB high) with VDD first.

| Figure | ss, -40 C, 3.6 V, 1.08 V | tt, 27 C, 3.3 V, 1.2 V | ff, 85 C, 3.0 V, 1.32 V |
|---|---|---|---|
| Y at power-up, VDD first | 0 V | 0 V | 0 V |
| YB at power-up, VDD first | 3.6 V | 3.3 V | 3.0 V |
| Y rise, Y fall | 1.10 ns, 1.24 ns | 0.97 ns, 1.03 ns | 1.11 ns, 1.13 ns |
| Lowest latch-node voltage | -0.064 V | -0.039 V | -0.045 V |
| Largest sg13_hv gate voltage | 3.66 V | 3.37 V | 3.08 V |
| Static current from VDD (one detector) | 0.46 uA | 0.25 uA | 0.13 uA |
| Least pull-down width that switches with 3 sigma against it | 1.4 um | 0.6 um | 0.6 um |

The 4 um pull-downs are 2.9 times the width that still switches at the ss crossing. The SG13G2 Process Specification (sections 2.4 to 2.6) allows a gate-source voltage of at most 3.3 V on the thick-oxide MOS, stated at 27 C. Every rail-to-rail sg13_hv gate sees VDD, 3.6 V at ff, and the latch outputs overshoot VDD by 84 mV for under 0.1 ns, so the item stays open in `signoff/pending`.

## Crossings

`make crossings` runs each block's shortest bench once, outside CI, from `crossings/horlux.toml` (ac for the core and the post-amplifier, loops and offset for the DC loop, testmode for the injector, and the level shifter's deck), with the extracted core, at the crossings that the specification's ranges allow: ss at -40 C and 3.6 V (ss_cold_high), ff at 85 C and 3.0 V (ff_hot_low), and each process against the opposite passives and bipolars at both temperatures (ss_bcs_cold, ss_bcs_hot at 3.0 V, ff_wcs_cold, ff_wcs_hot at 3.6 V). Every row met at every crossing, so no row was added:

| Figure | Least | Greatest | At |
|---|---|---|---|
| bw_high_mhz | 1024 | 1576 | least at ff_wcs_cold, 500 uA |
| z_high_dbohm | 68.70 | 71.24 | ss_bcs_hot, ff_wcs_cold |
| z_low_dbohm | 49.08 | 50.57 | ss_bcs_cold, ff_wcs_hot |
| f_low_khz | 7.3 | 16.5 | greatest at ss_bcs_cold, 500 uA |
| flat_high_db | 0.10 | 0.23 | greatest at ff_wcs_cold, 500 uA |
| pm_high, pm_low, pm_rep_high, pm_rep_low (deg) | 53.3, 58.4, 54.3, 53.0 | | all at ss_bcs_hot |
| pm_dc_deg | 88.7 | 90.7 | |
| vos_mv (no mismatch) | -0.18 | 0.12 | |
| err_high_pct, err_low_pct | 0.31, 0.52 | 0.68, 0.98 | |
| bw_high_error_pct | -8.0 | 12.9 | ss_bcs_hot, ff_wcs_hot |

## Use

The project needs the `signoff` tool, ngspice, Icarus Verilog, KLayout's Python module and the IHP SG13G2 kit under `$PDK_ROOT`. Only the last line `SIGNOFF PASS` of `signoff run` is a sign-off.

| Command | What it does |
|---|---|
| `make` | builds the core's GDS, the controller for co-simulation and the model, and runs the ac, noise and link benches at tt, printing their headline rows |
| `make check` | what CI runs: the controller testbench, pytest, `make layout-rules`, then `signoff run` on each configuration in `signoff/`, and prints `signoff/pending` |
| `make layout-rules` | measures LU.b and the wide-metal spacing on `build/layout/horlux_core.gds` |
| `make crossings` | each block's shortest bench at the crossings, outside CI |
| `make q1-current` | Q1's collector current at tt on the schematic |
| `make picture` | remakes `doc/horlux_core.png` from the built GDS |
| `make model-fit` | fits the model at tt (the model bench) into `build/model/tt` |
| `make model-thd`, `make model-prbs` | THD against amplitude and a PRBS11 record on the model fitted at tt |
| `make ctrl-flow` | the controller through the OpenROAD flow into `build/ctrl_flow` |
| `make plots` | remakes the datasheet's plots in `doc/plots/` from fresh runs |
| `make results` | writes the datasheet's result table `doc/results.rst` from the last `make signoff` |

`.ci/run` installs what is missing and calls `make check`. Python needs numpy, scipy, pytest and klayout, and `make plots` needs matplotlib as well. The two configurations run side by side. The whole CI run on a clean clone took 1659 s on 8 cores: `signoff run signoff/horlux.toml` ends SIGNOFF OPEN on the two gate-voltage rows of `signoff/pending` (spec 1397 s, faults 182 s) and `signoff run signoff/horlux_core.toml` ends SIGNOFF PASS. `make check` prints the CPU time of each bench over all its runs, 9737 s in all in that run, within the plan's CI budget of 10,000 s:

| Bench | Runs | CPU time | Bench | Runs | CPU time |
|---|---|---|---|---|---|
| testmode | 50 | 2920 s | link | 10 | 544 s |
| vce | 5 | 1841 s | thd | 10 | 436 s |
| offset | 200 | 1313 s | loops | 15 | 378 s |
| system | 3 | 908 s | unit_step | 2 | 293 s |
| startup | 10 | 622 s | model | 5 | 267 s |
| ac | 15 | 88 s | supply | 5 | 60 s |
| ctrl | 1 | 37 s | noise | 5 | 30 s |

A vce run (365 to 374 s) and a system run (288 to 321 s) are the longest single runs. Runs start in the order of the rows, so the project's row testmode_system comes first among its own rows. The run before it, of the same benches with the figures of the table above, took 1755 s and 10765 s of CPU time, over the budget, so the machine's speed alone moves the whole run by a tenth and the budget keeps little margin. The planted faults rerun their rows at every corner, and rf1_short reruns the model bench five times.

## Documents

`doc/datasheet.rst` is the datasheet, with every row at every corner. `doc/model.rst` describes the Verilog-A model and its fit. `doc/design_review.rst` holds the faults found in the plan with their fixes and the test or run that covers each. `doc/failures.rst` holds the design failures met and their fixes. `signoff/pending` lists every row, cell and planted fault not met or not built yet.
