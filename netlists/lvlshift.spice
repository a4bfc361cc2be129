.subckt lvlshift VDD VSS VDDD DET A Y YB

* pull-down drivers on the logic supply
* Each driver turns its pull-down on fast and off slowly, so a released latch node stays clamped
* while the opposite node falls and its PMOS takes over. Released at once, the node is pulled
* about 0.25 V below VSS through the gate capacitance of the cross-coupled PMOS.
XIAN AB A VSS VSS sg13_lv_nmos w=0.15u l=1.5u ng=1  $ weak, slow fall of AB releases P
XIAP AB A VDDD VDDD sg13_lv_pmos w=0.5u l=0.13u ng=1  $ rise of AB in about 0.1 ns
XIBN AX A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1  $ inv_1 size
XIBP AX A VDDD VDDD sg13_lv_pmos w=1.12u l=0.13u ng=1  $ inv_1 size
XICN AA AX VSS VSS sg13_lv_nmos w=0.15u l=1u ng=1  $ weak, slow fall of AA releases Q, shorter than XIAN to even the edges
XICP AA AX VDDD VDDD sg13_lv_pmos w=0.5u l=0.13u ng=1  $ rise of AA in about 0.1 ns

* pull-downs from logic levels
XMN1 Q AA VSS VSS sg13_hv_nmos w=4u l=0.45u ng=2  $ about three times the width that still switches at ss, -40 C, 3.6 V, 1.08 V with 3 sigma mismatch
XMN2 P AB VSS VSS sg13_hv_nmos w=4u l=0.45u ng=2  $ same as XMN1 for equal delays

* latch
XMP1 Q P VDD VDD sg13_hv_pmos w=0.6u l=0.8u ng=1  $ weak enough that the 0.3 V overdrive pull-down wins
XMP2 P Q VDD VDD sg13_hv_pmos w=0.6u l=0.8u ng=1  $ same as XMP1
XMF P DET VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1  $ safe state while VDDD is absent, outruns XMP2

* wiring
XCQ Q VSS cparasitic c=2f  $ latch node wire
XCP P VSS cparasitic c=2f  $ latch node wire

* set-reset latch on the rising latch node
* Each output edge waits for a latch node to rise through its weak PMOS, in both directions, so
* the two edges are alike. It holds while both latch nodes are low.
XSQ SETB Q VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1  $ a rising Q pulls SETB low
XSP RESETB P VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1  $ a rising P pulls RESETB low
XSAN SETB RESETB VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1  $ cross-coupled inverter, holds SETB while Q falls
XSAP SETB RESETB VDD VDD sg13_hv_pmos w=0.8u l=0.45u ng=1  $ a third as strong as XSQ
XSBN RESETB SETB VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1  $ cross-coupled inverter, holds RESETB while P falls
XSBP RESETB SETB VDD VDD sg13_hv_pmos w=0.8u l=0.45u ng=1  $ a third as strong as XSP

* output inverters
XMYN Y RESETB VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1  $ drives the switch gates and wire
XMYP Y RESETB VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1  $ twice the nmos for balanced edges
XMBN YB SETB VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1  $ same as XMYN
XMBP YB SETB VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1  $ same as XMYP

.ends lvlshift

* One power-up detector serves every level shifter. While VDDD is absent DET follows VDD, which
* sets each shifter's safe state (Y low, YB high) even when VDD rises first. The chain costs
* about 0.4 uA once VDDD is up.
.subckt lvlshift_detector VDD VSS VDDD DET
XMD1 DET1 VDDD VDD VDD sg13_hv_pmos w=0.3u l=10u ng=1  $ weak pull-up, 40 um in four devices
XMD2 DET2 VDDD DET1 VDD sg13_hv_pmos w=0.3u l=10u ng=1  $ weak pull-up
XMD3 DET3 VDDD DET2 VDD sg13_hv_pmos w=0.3u l=10u ng=1  $ weak pull-up
XMD4 DET VDDD DET3 VDD sg13_hv_pmos w=0.3u l=10u ng=1  $ weak pull-up
XMD5 DET VDDD VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1  $ overrides the pull-up fiftyfold at 1.08 V
XWD DET VSS cparasitic c=20f  $ route to the five shifters
.ends lvlshift_detector
