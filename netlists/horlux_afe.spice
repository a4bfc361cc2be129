.include bias.spice
.include horlux_core.spice
.include postamp.spice
.include dcloop.spice
.include injector.spice
.include lvlshift.spice

.subckt horlux_open_loops VDD VSS VDDD IN OUTP OUTN IBIAS RST_N LO_D INJ_ON_D UNIT1_D UNIT2_D EF EFL EFR EFRL SINK

* signal path
XCORE VDD VSS IN INR EF EFL EFR EFRL B2 B2R LO IB_CORE horlux_core
XPOST VDD VSS B2 B2R OUTP OUTN IB_POST postamp
XDC VDD VSS OUTP OUTN SINK INR IB_DC RSTH dcloop

* bias and test injector
XBIAS VDD VSS IBIAS IB_CORE IB_POST IB_DC IB_INJ bias
XINJ VDD VSS IB_INJ IN INJ_ON UNIT1 UNIT2 LO injector

* level shifters
XLSD VDD VSS VDDD LSDET lvlshift_detector
XLSR VDD VSS VDDD LSDET LO_D LO LOB lvlshift
XLSI VDD VSS VDDD LSDET INJ_ON_D INJ_ON INJ_ONB lvlshift
XLS1 VDD VSS VDDD LSDET UNIT1_D UNIT1 UNIT1B lvlshift
XLS2 VDD VSS VDDD LSDET UNIT2_D UNIT2 UNIT2B lvlshift
XLSN VDD VSS VDDD LSDET RST_N RSTH RSTHB lvlshift

* wire loads
XWOP OUTP VSS cparasitic c=20f                    $ estimated output wiring to the next stage
XWON OUTN VSS cparasitic c=20f                    $ estimated output wiring to the next stage
XWB2 B2 VSS cparasitic c=15f                      $ estimated core to post-amplifier wiring
XWB2R B2R VSS cparasitic c=15f                    $ estimated core to post-amplifier wiring
XWIN IN VSS cparasitic c=10f                      $ estimated sink and injector wiring on IN
XWLO LO VSS cparasitic c=30f                      $ estimated range control line
XWI INJ_ON VSS cparasitic c=20f                   $ estimated injector control line
XWU1 UNIT1 VSS cparasitic c=20f                   $ estimated injector control line
XWU2 UNIT2 VSS cparasitic c=20f                   $ estimated injector control line
XWRS RSTH VSS cparasitic c=20f                    $ estimated reset line
.ends horlux_open_loops

* The follower outputs and the sink reach their loads here, so the loops bench can break them.
.subckt horlux_afe VDD VSS VDDD IN OUTP OUTN IBIAS RST_N LO_D INJ_ON_D UNIT1_D UNIT2_D
XTOP VDD VSS VDDD IN OUTP OUTN IBIAS RST_N LO_D INJ_ON_D UNIT1_D UNIT2_D EF EF EFR EFR IN horlux_open_loops
.ends horlux_afe
