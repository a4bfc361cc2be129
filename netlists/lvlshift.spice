.subckt lvlshift VDD VSS VDDD A Y YB

* overlapped pull-down commands on the logic supply
* The pull-down that releases a latch node turns off only after the delay chain, once the
* opposite node has fallen and its PMOS pulls the released node up. Released at once, the node
* is pulled about 0.25 V below VSS through the gate capacitance of the cross-coupled PMOS.
XIAN AB A VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1  $ input inverter
XIAP AB A VDDD VDDD sg13_lv_pmos w=0.64u l=0.13u ng=1  $ input inverter
XD1N D1 A VSS VSS sg13_lv_nmos w=0.3u l=0.7u ng=1  $ delay chain, long channels
XD1P D1 A VDDD VDDD sg13_lv_pmos w=0.45u l=0.7u ng=1  $ delay chain
XD2N AD D1 VSS VSS sg13_lv_nmos w=0.3u l=0.7u ng=1  $ delay chain
XD2P AD D1 VDDD VDDD sg13_lv_pmos w=0.45u l=0.7u ng=1  $ delay chain
XDBN ADB AD VSS VSS sg13_lv_nmos w=0.42u l=0.3u ng=1  $ slow, holds Q longer to even the edges
XDBP ADB AD VDDD VDDD sg13_lv_pmos w=0.64u l=0.3u ng=1  $ slow
XS1P A1 AB VDDD VDDD sg13_lv_pmos w=0.45u l=0.13u ng=1  $ A1 = nand(AB, ADB), small for 0.15 ns edges
XS2P A1 ADB VDDD VDDD sg13_lv_pmos w=0.45u l=0.13u ng=1  $ nand
XS1N A1 AB S1 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1  $ nand
XS2N S1 ADB VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1  $ nand
XR1P A2 A VDDD VDDD sg13_lv_pmos w=0.45u l=0.13u ng=1  $ A2 = nand(A, AD), the mirror of A1
XR2P A2 AD VDDD VDDD sg13_lv_pmos w=0.45u l=0.13u ng=1  $ nand
XR1N A2 A R1 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1  $ nand
XR2N R1 AD VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1  $ nand

* pull-downs from logic levels
XMN1 Q A1 VSS VSS sg13_hv_nmos w=4u l=0.45u ng=2  $ about three times the 1.4 um that still switches at ss, -40 C, 3.6 V, 1.08 V with 3 sigma mismatch
XMN2 P A2 VSS VSS sg13_hv_nmos w=4u l=0.45u ng=2  $ same as XMN1 for equal delays

* latch
XMP1 Q P VDD VDD sg13_hv_pmos w=0.6u l=0.8u ng=1  $ weak enough that the 0.3 V overdrive pull-down wins
XMP2 P Q VDD VDD sg13_hv_pmos w=0.6u l=0.8u ng=1  $ same as XMP1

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

* set-reset latch on the rising latch node
* Each output edge waits for the rise of a latch node through its weak PMOS, in both directions,
* so the two edges are alike. It holds while both latch nodes are low, during the overlap. The
* latch-node inputs switch near one threshold voltage, and each PMOS gated by the other output
* sits at VDD, so that output's edge does not pull this one below VSS.
XLQN SET Q VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1  $ set = nor(Q, RESET)
XLSN SET RESET VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1  $ nor
XLSP SETM RESET VDD VDD sg13_hv_pmos w=1.5u l=0.45u ng=1  $ nor
XLQP SET Q SETM VDD sg13_hv_pmos w=1.5u l=0.45u ng=1  $ nor
XLPN RESET P VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1  $ reset = nor(P, SET)
XLRN RESET SET VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1  $ nor
XLRP RESETM SET VDD VDD sg13_hv_pmos w=1.5u l=0.45u ng=1  $ nor
XLPP RESET P RESETM VDD sg13_hv_pmos w=1.5u l=0.45u ng=1  $ nor

* output buffers
XB1N SETB SET VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1  $ small first stage
XB1P SETB SET VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1  $ small first stage
XMYN Y SETB VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1  $ drives the switch gates and wire
XMYP Y SETB VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1  $ twice the nmos for balanced edges
XB2N RESETB RESET VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1  $ same as XB1N
XB2P RESETB RESET VDD VDD sg13_hv_pmos w=1u l=0.45u ng=1  $ same as XB1P
XMBN YB RESETB VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1  $ same as XMYN
XMBP YB RESETB VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1  $ same as XMYP

.ends
