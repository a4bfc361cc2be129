.subckt replica VDD VSS INR EFR EFRL B2R LO VCAS1 VBN VBP X1 X2

* input capacitance, half the photodiode's with its 15 ps
XRM INR CM VSS rppd w=2u l=0.5u                   $ 100 Ohm, copies the photodiode's series resistance
XCM CM VSS cap_cmim w=10.6u l=10.6u               $ 165 fF, half of the photodiode and of the injector's drain

* common emitter with cascode
XQ1A X1 INR VSS VSS npn13G2 Nx=1                  $ half of Q1 at the same emitter density
XQ1B X1 INR VSS VSS npn13G2 Nx=1                  $ one of two
XMC1 B2R VCAS1 X1 VSS sg13_hv_nmos w=14u l=0.45u ng=2  $ half of the main cascode
XRC1 VDD RC VSS rppd w=1u l=8.8u                  $ two main R_C units in series
XRC2 RC B2R VSS rppd w=1u l=8.8u                  $ two main R_C units in series
XMB1 X1 VBN VSS VSS sg13_hv_nmos w=1u l=1u        $ 5 uA bleed, half of the main one

* follower
XQ2A X2 B2R EFR VSS npn13G2 Nx=1                  $ 0.5 mA in two, half of the main follower
XQ2B X2 B2R EFR VSS npn13G2 Nx=1                  $ one of two
XMC2 VDD G2 X2 VSS sg13_hv_nmos w=20u l=0.45u ng=2   $ half of the main cascode
XMS2 EFR VBN VSS VSS sg13_hv_nmos w=100u l=1u ng=10  $ 0.5 mA sink

* high-range compensation at the follower base
XCB2 B2R VSS cap_cmim w=2.6u l=2.6u               $ 10 fF, half the main area

* follower cascode reference
XMP2 G2 VBP VDD VDD sg13_hv_pmos w=8u l=1u        $ 20 uA feed
XMD2 G2 G2 S2 VSS sg13_hv_nmos w=0.8u l=0.45u     $ same current density as XMC2
XRS2 S2 EFR VSS rppd w=0.5u l=38.6u               $ 20 kOhm, as in the main stage
XCG2 G2 EFR cap_cmim w=12.7u l=12.7u              $ 0.25 pF, half of the main one

* feedback legs at twice the resistance
XRF1A EFRL RF1 VSS rppd w=1u l=9.45u              $ two main R_F1 units in series
XRF1B RF1 INR VSS rppd w=1u l=9.45u               $ two main R_F1 units in series
XCF1 EFRL INR cap_cmim w=4.2u l=4.2u             $ 27 fF, the replica loop's margin with the extracted wiring
XRF2A SW RF2 VSS rppd w=4u l=2.6u                 $ two main R_F2 units in series
XRF2B RF2 INR VSS rppd w=4u l=2.6u                $ two main R_F2 units in series
XCF2 SW INR cap_cmim w=6.36u l=6.36u              $ 60 fF, half of the main lead capacitor

* range switch and low-range compensation at half size
XMSW EFRL LO SW VSS sg13_hv_nmos w=20u l=0.45u ng=4  $ half of the main switch
XMCS CS LO VSS VSS sg13_hv_nmos w=5u l=0.45u ng=1 $ half of the main one
XCS B2R CS cap_cmim w=15.6u l=15.6u               $ 365 fF, half the main area
.ends replica
