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

The table gives the typical figure and the worst one over the five corners (tt, ss_cold, ss_hot, ff_cold, ff_hot) for every row of the specification. The worst figures are those of `signoff run signoff/horlux.toml` in a whole CI run (`bash .ci/run` on a clean clone), and the typical ones come from `signoff sim signoff/horlux.toml BENCH --corner tt` on the same decks. Every figure is simulated on the schematic netlists of the blocks with estimated wire loads. Nothing here is extracted from a layout yet, and nothing comes from the model.

| Row | Limit | tt | Worst, at | Bench |
|---|---|---|---|---|
| bw_high | >= 600 MHz (900 stretch) | 1569 MHz | 1373 MHz, ss_cold | ac |
| z_high | 68 to 72 dBOhm | 69.99 dBOhm | 68.85 dBOhm, ff_hot | ac |
| z_low | 48 to 52 dBOhm | 49.85 dBOhm | 51.04 dBOhm, ss_hot | ac |
| lowcut | <= 30 kHz | 14.6 kHz at 500 uA | 21.6 kHz, ff_cold at 500 uA | ac |
| noise_in | <= 350 nA | 189 nA | 201 nA, ff_hot | noise |
| thd_low | <= -30 dBc | -38.2 dBc | -35.9 dBc, ff_hot | thd |
| offset | +-15 mV, 20 samples | -3.6 to 4.8 mV | 5.1 mV, ff_hot at 500 uA | offset |
| testmode_high | +-5 %, 10 samples | -0.8 to 2.7 % | 3.4 %, ss_cold | testmode |
| testmode_low | +-5 %, 10 samples | -0.3 to 3.5 % | 3.7 %, ff_cold | testmode |
| supply | <= 9 mA at 3.3 V, 27 C | 3.73 mA | 3.86 mA, ff | supply |
| vce_max | <= 1.5 V | see below | | vce |
| pm_high | >= 45 deg | 58.8 deg | 56.0 deg, ff_hot | loops |
| pm_low | >= 45 deg | 64.9 deg | 59.9 deg, ff_hot | loops |
| pm_rep_high | >= 45 deg | 59.8 deg | 54.3 deg, ff_hot | loops |
| pm_rep_low | >= 45 deg | 63.0 deg | 53.3 deg, ff_hot | loops |
| pm_dc | >= 45 deg | 93.6 deg | 92.2 deg, ff_hot | loops |
| startup | <= 500 us | 54 us, 125 us at 500 uA | 158 us, ss_hot at 500 uA | startup |
| function | >= 20 mV | 31.3 mV | 27.4 mV, ff_hot | link |
| function_tt | >= 20 mV, tt only | 45.8 mV (low range), 355 mV (high range) | | system |
| model_bw, dyn_range | | not built | | model |
| ctrl_* | | not built | | ctrl, ctrl_flow |

The rows that are not met or not built are listed with their reasons in `signoff/pending`, which CI prints.

## Input transistor current

Q1's collector current is set near the minimum of the input noise current integrated from 100 kHz to 600 MHz. `python3 -m horlux.noise optimum` weighs 4kT(r_b + 1/2g_m) across the input capacitance against 2qI_B and 4kT/R_F with the kit's npn13G2 parameters at the operating point (tt, 27 C). It gives an optimum of 0.55 mA (68.7 nA from Q1 and R_F alone), and 68.8 nA at 0.7 mA, so the minimum is flat. `python3 -m horlux.noise sweep` runs a .noise sweep of a transistor-level shunt-feedback stage with the photodiode and finds its lowest figure at 0.6 mA, within 4 % of the analytic one. The chosen current is set by (VDD - 2 V_BE)/R_C and is 0.64 mA at tt (the noise bench prints it as `ic_q1_ma`), 0.42 mA at ss_cold and 0.91 mA at ff_hot.

## Blocks

Every block is a hand-written ngspice subcircuit in `netlists/`, with the reason for each size beside the device. The core (`horlux_core`) holds the input stage, the replica, both feedback legs and the range switch, and is the cell that will be drawn.

| Subcircuit | File | Function | Current at 3.3 V, 27 C |
|---|---|---|---|
| input_stage | input_stage.spice | Q1 (four npn13G2) with an sg13_hv cascode and an rppd load, follower Q2 (four npn13G2) with a tracking cascode and a 1 mA sink | 0.65 mA and 1 mA |
| feedback | feedback.spice | R_F1 2.5 kOhm with 24 fF, R_F2 185 Ohm with a 120 fF lead | |
| range_switch | range_switch.spice | sg13_hv series switch, 490 fF switched onto the follower base in the low range | |
| replica | replica.spice | half-current copy with twice the resistance, input capacitance behind 100 Ohm | 0.83 mA |
| horlux_core | horlux_core.spice | the four above and their bias | |
| postamp | postamp.spice | degenerated npn13G2 pair, cascodes, 439 Ohm loads | 1 mA |
| dcloop | dcloop.spice | divider (k = 0.6) and 1 MHz filter, two-stage OTA with a 48 pF integrator, V-to-I converter, sinks | 0.1 mA and the sinks |
| injector | injector.spice | PMOS unit sources steered between IN and a dump node | off in normal operation |
| bias | bias.spice | IBIAS reference and cascoded 20 uA outputs | 0.1 mA |
| lvlshift | lvlshift.spice | VDDD to VDD latch with a power-up detector | under 0.5 uA |
| horlux_afe | horlux_afe.spice | analog top, wire loads; `horlux_open_loops` keeps the loops open for the loops bench | |
| controller | controller.spice | `rtl/horlux_ctrl.sv` in d_cosim with kit sg13g2_buf_2 outputs | |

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

When TEST_EN rises the controller latches RANGE_LO, powers the injector, waits 256 clocks, and then runs four rounds of off, level 1, off and level 2, 32 clocks each. The units are 10 uA in the high range and 50 uA in the low range, so a part in the wrong range returns a figure 6 dB off. TEST_EN falling clears the injector at once. The tester procedure (`horlux/tester.py`) takes the output step at each edge from straight lines fitted beside it (from 4 to 14 ns after the edge) and returns (dV2 - dV1)/(I2 - I1) and the bandwidth of the step response.

The step-derived bandwidth is far below the photodiode-driven one, because the steering edges are slow. The testmode bench prints both:

| Corner | bw_pd_high_mhz | bw_high_mhz (step) | bw_low_mhz (step) |
|---|---|---|---|
| tt | 1548 to 1598 | 472 to 494 | 396 to 413 |
| ss_hot | 1383 to 1440 | 289 to 312 | not resolved by the 14 ns window |
| ff_cold | 1699 to 1739 | 735 to 764 | 635 to 654 |

## Level shifter at the supply crossings

The level shifter was run by hand with `benches/lvlshift_cross.sp` (30 fF on each output), outside CI, at the crossings that the supply ranges allow. It switches both ways and powers up in its safe state (Y low, YB high) with VDD first.

| Figure | ss, -40 C, 3.6 V, 1.08 V | tt, 27 C, 3.3 V, 1.2 V | ff, 85 C, 3.0 V, 1.32 V |
|---|---|---|---|
| Y at power-up, VDD first | 0 V | 0 V | 0 V |
| YB at power-up, VDD first | 3.6 V | 3.3 V | 3.0 V |
| Y rise, Y fall | 0.48 ns, 1.15 ns | 0.31 ns, 1.06 ns | 0.25 ns, 1.12 ns |
| Static current | 0.46 uA | 0.25 uA | 0.13 uA |
| Largest sg13_hv gate voltage | 3.84 V | 3.59 V | 3.33 V |

The input NMOS is about five times the width that still flips the latch at the ss crossing with 3 sigma mismatch against it. The largest gate voltage is a latch-node undershoot shorter than 0.3 ns, and the outputs drive sg13_hv gates with the full VDD, which the kit rates for 3.3 V. Both are listed as open.

## Use

The project needs the `signoff` tool, ngspice, Icarus Verilog and the IHP SG13G2 kit under `$PDK_ROOT`. Only the last line `SIGNOFF PASS` of `signoff run` is a sign-off. Two commands do all the work:

| Command | What it does |
|---|---|
| `make` | builds the controller for co-simulation and runs the link bench at tt |
| `make check` | what CI runs: the controller testbench, pytest, then `signoff run` on each configuration in `signoff/`, and prints `signoff/pending` |

`.ci/run` installs what is missing and calls `make check`. Python needs numpy, scipy and pytest. The whole CI run took 1081 s on 8 cores, and `make check` prints the CPU time of each bench over all its runs:

| Bench | CPU time | Bench | CPU time |
|---|---|---|---|
| testmode | 2855 s | thd | 389 s |
| vce | 1767 s | loops | 237 s |
| startup | 708 s | link | 226 s |
| offset | 644 s | system | 197 s |
| ac | 50 s | supply | 34 s |
| noise | 18 s | | |

## Documents

`doc/design_review.rst` holds the faults found in the plan with their fixes and the test or run that covers each. `doc/failures.rst` holds the design failures met and their fixes. `signoff/pending` lists every row, cell and planted fault not met or not built yet.
