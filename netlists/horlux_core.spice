.include input_stage.spice
.include feedback.spice
.include range_switch.spice
.include replica.spice

.subckt horlux_core VDD VSS IN INR EF EFL EFR EFRL B2 B2R LO IB_CORE

* main stage and its legs
XSTAGE VDD VSS IN EF B2 VCAS1 IB_CORE VBP X1 X2 G2 input_stage
XLEGS IN EFL SW VSS feedback
XRANGE EFL SW B2 LO VSS range_switch

* replica
XREP VDD VSS INR EFR EFRL B2R LO VCAS1 IB_CORE VBP X1R X2R replica

* bias from IB_CORE
XMN0 IB_CORE IB_CORE VSS VSS sg13_hv_nmos w=4u l=1u  $ reference diode and sink gate line, 0.2 V overdrive
XMN1 VBP IB_CORE VSS VSS sg13_hv_nmos w=4u l=1u   $ feeds the PMOS diode
XMP0 VBP VBP VDD VDD sg13_hv_pmos w=8u l=1u         $ PMOS diode for the cascode feeds
XMP1 VCAS1 VBP VDD VDD sg13_hv_pmos w=8u l=1u      $ 20 uA into the Q1 cascode reference
XMD1 VCAS1 VCAS1 Q1REF VSS sg13_hv_nmos w=0.8u l=0.45u  $ same current density as the Q1 cascode
XQREF Q1REF Q1REF VSS VSS npn13G2 Nx=1            $ one V_BE under the cascode reference
XCV VCAS1 VSS cap_cmim w=100u l=13.3u             $ 2 pF, so the 125 fC that the cascodes couple in as Q1 leaves saturation moves VCAS1 by under 50 mV

.ends horlux_core
