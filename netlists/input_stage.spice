.subckt input_stage VDD VSS IN EF B2 VCAS1 VBN VBP X1 X2 G2

* common emitter with cascode
* Q1 and Q2 are four single-emitter devices each, because the kit's mismatch draws one
* area error of 10 % for each device whatever its size.
XQ1A X1 IN VSS VSS npn13G2 Nx=1                   $ 0.65 mA in four, near the noise optimum for 300 fF
XQ1B X1 IN VSS VSS npn13G2 Nx=1                   $ one of four
XQ1C X1 IN VSS VSS npn13G2 Nx=1                   $ one of four
XQ1D X1 IN VSS VSS npn13G2 Nx=1                   $ one of four
XMC1 B2 VCAS1 X1 VSS sg13_hv_nmos w=28u l=0.45u ng=4  $ 35 times the reference diode, so Q1 sits at one V_BE
XRC VDD B2 VSS rppd w=1u l=8.8u                   $ 2.34 kOhm sets Q1 at (VDD - 2 V_BE) / R_C
XMB1 X1 VBN VSS VSS sg13_hv_nmos w=2u l=1u        $ 10 uA bleed keeps the cascode on when Q1 cuts off

* follower
XQ2A X2 B2 EF VSS npn13G2 Nx=1                    $ 1 mA in four, r_e of 26 Ohm under R_F
XQ2B X2 B2 EF VSS npn13G2 Nx=1                    $ one of four
XQ2C X2 B2 EF VSS npn13G2 Nx=1                    $ one of four
XQ2D X2 B2 EF VSS npn13G2 Nx=1                    $ one of four
XMC2 VDD G2 X2 VSS sg13_hv_nmos w=40u l=0.45u ng=4   $ 50 times the reference diode
XMS2 EF VBN VSS VSS sg13_hv_nmos w=200u l=1u ng=20   $ 1 mA sink, 50 times the core's diode

* high-range compensation at the follower base
XCB2 B2 VSS cap_cmim w=3.65u l=3.65u              $ 20 fF, margin at a small cost in bandwidth

* follower cascode reference
XMP2 G2 VBP VDD VDD sg13_hv_pmos w=8u l=1u        $ 20 uA feed
XMD2 G2 G2 S2 VSS sg13_hv_nmos w=0.8u l=0.45u     $ same current density as XMC2
XRS2 S2 EF VSS rppd w=0.5u l=38.6u                $ 20 kOhm puts Q2's collector 0.4 V above its emitter, for the feed's headroom at ss_cold
XCG2 G2 EF cap_cmim w=18u l=18u                   $ 0.5 pF, the gate follows a fast fall of EF so Q2 keeps its 0.4 V
.ends input_stage
