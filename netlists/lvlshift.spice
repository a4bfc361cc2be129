.subckt lvlshift VDD VSS VDDD A Y YB

* input inverter on the logic supply
XMAN AB A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1  $ inv_1 size, drives one pull-down gate
XMAP AB A VDDD VDDD sg13_lv_pmos w=1.12u l=0.13u ng=1  $ inv_1 size

* pull-downs from logic levels
XMN1 Q A VSS VSS sg13_hv_nmos w=4u l=0.45u ng=2  $ five times the 0.75 um that flips the latch at ss, -40 C, 3.6 V, 1.08 V with 3 sigma mismatch
XMN2 P AB VSS VSS sg13_hv_nmos w=4u l=0.45u ng=2  $ same as XMN1 for equal delays

* latch
XMP1 Q P VDD VDD sg13_hv_pmos w=0.3u l=0.8u ng=1  $ long and narrow so the 0.3 V overdrive pull-down wins, 0.8 um for speed
XMP2 P Q VDD VDD sg13_hv_pmos w=0.3u l=0.8u ng=1  $ same as XMP1

* power-up detector
* While VDDD is absent DET follows VDD and XMF holds P low, which sets the safe state
* (Y low, YB high) even when VDD rises first. The chain costs about 0.4 uA once VDDD is up.
XMD1 DET1 VDDD VDD VDD sg13_hv_pmos w=0.3u l=10u ng=1  $ weak pull-up, 40 um in four devices
XMD2 DET2 VDDD DET1 VDD sg13_hv_pmos w=0.3u l=10u ng=1  $ weak pull-up
XMD3 DET3 VDDD DET2 VDD sg13_hv_pmos w=0.3u l=10u ng=1  $ weak pull-up
XMD4 DET VDDD DET3 VDD sg13_hv_pmos w=0.3u l=10u ng=1  $ weak pull-up
XMD5 DET VDDD VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1  $ overrides the pull-up fiftyfold at 1.08 V
XMF P DET VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1  $ outruns XMP2 at VDD with no logic supply

* wiring
XCQ Q VSS cparasitic c=2f  $ latch node wire
XCP P VSS cparasitic c=2f  $ latch node wire

* output inverters
XMYN Y Q VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1  $ drives the switch gates and wire
XMYP Y Q VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1  $ twice the nmos for balanced edges
XMBN YB P VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1  $ same as XMYN
XMBP YB P VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1  $ same as XMYP

.ends
