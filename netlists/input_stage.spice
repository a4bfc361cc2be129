.subckt input_stage VDD VSS IN EF B2 VCAS1 VBN VBP

* common emitter with cascode
XQ1 X1 IN VSS VSS npn13G2 Nx=2                    $ 0.7 mA, near the noise optimum for 300 fF
XMC1 B2 VCAS1 X1 VSS sg13_hv_nmos w=28u l=0.45u ng=4  $ 35 times the reference diode, so Q1 sits at one V_BE
XRC VDD B2 VSS rppd w=1u l=8.8u                   $ 2.34 kOhm sets Q1 at (VDD - 2 V_BE) / R_C
XMB1 X1 VBN VSS VSS sg13_hv_nmos w=2u l=1u        $ 10 uA bleed keeps the cascode on when Q1 cuts off

* follower
XQ2 X2 B2 EF VSS npn13G2 Nx=2                     $ 1 mA, r_e of 26 Ohm under R_F
XMC2 VDD G2 X2 VSS sg13_hv_nmos w=40u l=0.45u ng=4   $ 50 times the reference diode
XMS2 EF VBN VSS VSS sg13_hv_nmos w=200u l=1u ng=20   $ 1 mA sink, 50 times the core's diode

* follower cascode reference
XMP2 G2 VBP VDD VDD sg13_hv_pmos w=8u l=1u        $ 20 uA feed
XMD2 G2 G2 S2 VSS sg13_hv_nmos w=0.8u l=0.45u     $ same current density as XMC2
XRS2 S2 EF VSS rppd w=0.5u l=47u                  $ 25 kOhm puts Q2's collector 0.5 V above its emitter
XCG2 G2 EF cap_cmim w=18u l=18u                   $ 0.5 pF, the gate follows a fast fall of EF so Q2 keeps its 0.5 V
.ends input_stage
