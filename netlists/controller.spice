.subckt controller VDDD VSS CLK RST_N RANGE_LO TEST_EN LO_D INJ_ON_D UNIT1_D UNIT2_D TEST_MARK

* inputs to events
* Thresholds sit at mid-rail of VDDD. The bridges default to 1 ns delays, so every delay is set.
AIN [CLK RST_N RANGE_LO TEST_EN] [CLK_E RST_N_E RANGE_LO_E TEST_EN_E] controller_in
.model controller_in adc_bridge in_low=0.6 in_high=0.6 rise_delay=10p fall_delay=10p

* register transfer level in Icarus
* d_cosim maps the vectors onto the module ports in declaration order, inputs then outputs.
ACTRL [CLK_E RST_N_E RANGE_LO_E TEST_EN_E] [RANGE_Q_E INJ_ON_E UNIT1_E UNIT2_E TEST_MARK_E] controller_rtl
.model controller_rtl d_cosim simulation="ivlng" delay=10p
+ sim_args=["$ROOT/build/rtl/horlux_ctrl.vvp"]

* events to cell inputs
* The bridge levels are fixed at the nominal 1.2 V, so the buffers restore the edges and levels of VDDD.
AOUT [RANGE_Q_E INJ_ON_E UNIT1_E UNIT2_E TEST_MARK_E] [RANGE_Q INJ_ON UNIT1 UNIT2 MARK] controller_out
.model controller_out dac_bridge out_low=0 out_high=1.2 out_undef=0 t_rise=50p t_fall=50p

* output buffers
XBLO LO_D RANGE_Q VDDD VSS sg13g2_buf_2
XBINJ INJ_ON_D INJ_ON VDDD VSS sg13g2_buf_2
XBU1 UNIT1_D UNIT1 VDDD VSS sg13g2_buf_2
XBU2 UNIT2_D UNIT2 VDDD VSS sg13g2_buf_2
XBMARK TEST_MARK MARK VDDD VSS sg13g2_buf_2

* wiring to the analog top
XCLO LO_D VSS cparasitic c=10f  $ route estimate
XCINJ INJ_ON_D VSS cparasitic c=10f  $ route estimate
XCU1 UNIT1_D VSS cparasitic c=10f  $ route estimate
XCU2 UNIT2_D VSS cparasitic c=10f  $ route estimate
XCMARK TEST_MARK VSS cparasitic c=10f  $ route estimate to the pad

.ends
