.subckt injector VDD VSS IB_INJ IN INJ_ON UNIT1 UNIT2 LO

* logic complements
XIOP onb INJ_ON VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1          $ inverter
XION onb INJ_ON VSS VSS sg13_hv_nmos w=0.5u l=0.5u ng=1        $ inverter
XI1P unit1inverted UNIT1 VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1  $ inverter
XI1N unit1inverted UNIT1 VSS VSS sg13_hv_nmos w=0.5u l=0.5u ng=1 $ inverter
XT1P unit1passed VSS UNIT1 VDD sg13_hv_pmos w=1u l=0.5u ng=1    $ pass gate with the inverter's delay
XT1N unit1passed VDD UNIT1 VSS sg13_hv_nmos w=0.5u l=0.5u ng=1  $ pass gate
XI2P unit2inverted UNIT2 VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1  $ inverter
XI2N unit2inverted UNIT2 VSS VSS sg13_hv_nmos w=0.5u l=0.5u ng=1 $ inverter
XT2P unit2passed VSS UNIT2 VDD sg13_hv_pmos w=1u l=0.5u ng=1    $ pass gate with the inverter's delay
XT2N unit2passed VDD UNIT2 VSS sg13_hv_nmos w=0.5u l=0.5u ng=1  $ pass gate

* steering commands, both low while off
* unitNb passes a pass gate that matches the inverter ahead of unitNon, so the two commands move
* together and the switch kicks on each steering gate cancel. Without it unitNb led by 0.1 ns,
* both gates dipped together and pulled about 0.5 fC out of IN ahead of every rising step.
XG1AP1 g1amid unit1inverted VDD VDD sg13_hv_pmos w=2u l=0.5u ng=1    $ unit1 = nor(unit1inverted, onb)
XG1AP2 unit1on onb g1amid VDD sg13_hv_pmos w=2u l=0.5u ng=1          $ nor
XG1AN1 unit1on unit1inverted VSS VSS sg13_hv_nmos w=0.5u l=0.5u ng=1 $ nor
XG1AN2 unit1on onb VSS VSS sg13_hv_nmos w=0.5u l=0.5u ng=1           $ nor
XG1BP1 g1bmid unit1passed VDD VDD sg13_hv_pmos w=2u l=0.5u ng=1    $ unit1b = nor(UNIT1, onb)
XG1BP2 unit1b onb g1bmid VDD sg13_hv_pmos w=2u l=0.5u ng=1           $ nor
XG1BN1 unit1b unit1passed VSS VSS sg13_hv_nmos w=0.5u l=0.5u ng=1 $ nor
XG1BN2 unit1b onb VSS VSS sg13_hv_nmos w=0.5u l=0.5u ng=1            $ nor
XG2AP1 g2amid unit2inverted VDD VDD sg13_hv_pmos w=2u l=0.5u ng=1    $ unit2 = nor(unit2inverted, onb)
XG2AP2 unit2on onb g2amid VDD sg13_hv_pmos w=2u l=0.5u ng=1          $ nor
XG2AN1 unit2on unit2inverted VSS VSS sg13_hv_nmos w=0.5u l=0.5u ng=1 $ nor
XG2AN2 unit2on onb VSS VSS sg13_hv_nmos w=0.5u l=0.5u ng=1           $ nor
XG2BP1 g2bmid unit2passed VDD VDD sg13_hv_pmos w=2u l=0.5u ng=1    $ unit2b = nor(UNIT2, onb)
XG2BP2 unit2b onb g2bmid VDD sg13_hv_pmos w=2u l=0.5u ng=1           $ nor
XG2BN1 unit2b unit2passed VSS VSS sg13_hv_nmos w=0.5u l=0.5u ng=1 $ nor
XG2BN2 unit2b onb VSS VSS sg13_hv_nmos w=0.5u l=0.5u ng=1            $ nor

* reference diode and power-down
XSB IB_INJ INJ_ON VDD VDD sg13_hv_pmos w=2u l=0.5u ng=1        $ parks the mirror gates at VDD when off and takes the bias current from VDD
XMPD IB_INJ IB_INJ VDD VDD sg13_hv_pmos w=25u l=8u ng=4        $ reference diode, two 10 uA cells of 12.5u/8u

* cascode reference
XMBN nbias IB_INJ VDD VDD sg13_hv_pmos w=3.125u l=8u ng=1       $ 2.5 uA into the nmos diode
XMNB nbias nbias VSS VSS sg13_hv_nmos w=2u l=4u ng=1           $ nmos bias diode
XMNC pcasc nbias VSS VSS sg13_hv_nmos w=2u l=4u ng=1           $ 2.5 uA through the cascode reference
XMC1 cascref cascref VDD VDD sg13_hv_pmos w=3.125u l=8u ng=1   $ copy of the unit source at its density
XMC2 pcasc pcasc cascref cascref sg13_hv_pmos w=0.8u l=1u ng=1 $ quarter-density cascode copy, sets the source margin
XCC pcasc VSS cap_cmim w=20u l=20u                             $ 0.6 pF hold

* reduced-swing rails
* The steering gates swing between one V_BE and 0.72 V above it, so a switched gate moves
* a quarter of the rail-to-rail charge into IN.
XMRL railsource IB_INJ VDD VDD sg13_hv_pmos w=12.5u l=8u ng=2   $ 10 uA ladder current
XMRC railhigh pcasc railsource railsource sg13_hv_pmos w=12.5u l=1u ng=2   $ ladder cascode
XRR railhigh raillow VSS rppd w=1u l=277u b=0                  $ 72k, 0.72 V swing, off-state leak of 40 nA at 50 uA and 85 C
XQR raillow raillow VSS VSS npn13G2 Nx=1                       $ low rail at one V_BE, collector fed by the cascoded source
XCRH railhigh VSS cap_cmim w=36u l=36u                         $ 2 pF rail decoupling
XCRL raillow VSS cap_cmim w=36u l=36u                          $ 2 pF rail decoupling

* dump node
XMDA dumpfeedA IB_INJ VDD VDD sg13_hv_pmos w=12.5u l=8u ng=2    $ standing feed, one high-range unit
XMDAC dump pcasc dumpfeedA dumpfeedA sg13_hv_pmos w=12.5u l=1u ng=2   $ cascode
XMDB dumpfeedB IB_INJ VDD VDD sg13_hv_pmos w=50u l=8u ng=8      $ low-range extra 40 uA
XMDBC dump casclow dumpfeedB dumpfeedB sg13_hv_pmos w=50u l=1u ng=8   $ cascode, off in the high range
XQD dump dump VSS VSS npn13G2 Nx=2                             $ dump node at one V_BE
XCD dump VSS cap_cmim w=36u l=36u                              $ 2 pF dump decoupling

* range selection of the extra sources
XSLP casclow LO pcasc VSS sg13_hv_nmos w=2u l=0.5u ng=1       $ cascode gate to its reference in the low range, nmos because it passes 0.9 V
XSLH casclow LO VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1          $ cascode gate to VDD in the high range

* unit 1
XU1A u1feedA IB_INJ VDD VDD sg13_hv_pmos w=12.5u l=8u ng=2      $ 10 uA, 100 um2 for 0.33 % matching
XU1AC u1common pcasc u1feedA u1feedA sg13_hv_pmos w=12.5u l=1u ng=2   $ cascode for output resistance
XU1B u1feedB IB_INJ VDD VDD sg13_hv_pmos w=50u l=8u ng=8        $ extra 40 uA for the low range
XU1BC u1common casclow u1feedB u1feedB sg13_hv_pmos w=50u l=1u ng=8   $ cascode
XU1I IN u1gatein u1common u1common sg13_hv_pmos w=8u l=0.45u ng=2      $ steering to IN, 8 um for a small common node
XU1D dump u1gatedump u1common u1common sg13_hv_pmos w=8u l=0.45u ng=2  $ steering to dump
XU1IL u1gatein unit1on raillow VSS sg13_hv_nmos w=2u l=0.5u ng=1     $ IN gate low when steered in
XU1IH u1gatein unit1b railhigh VSS sg13_hv_nmos w=3u l=0.5u ng=1     $ IN gate high otherwise, wider for its body effect
XU1DL u1gatedump unit1b raillow VSS sg13_hv_nmos w=2u l=0.5u ng=1   $ dump gate low otherwise
XU1DH u1gatedump unit1on railhigh VSS sg13_hv_nmos w=3u l=0.5u ng=1 $ dump gate high when steered in, as XU1IH
XU1X IN u1gatedump IN VDD sg13_hv_pmos w=6u l=0.45u ng=1            $ antiphase dummy, also takes up XU1I's channel charge
XU1PI u1gatein INJ_ON VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1         $ steering gates high while off, no path from IN
XU1PD u1gatedump INJ_ON VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1       $ steering gates high while off

* unit 2
XU2A u2feedA IB_INJ VDD VDD sg13_hv_pmos w=12.5u l=8u ng=2      $ 10 uA, 100 um2 for 0.33 % matching
XU2AC u2common pcasc u2feedA u2feedA sg13_hv_pmos w=12.5u l=1u ng=2   $ cascode for output resistance
XU2B u2feedB IB_INJ VDD VDD sg13_hv_pmos w=50u l=8u ng=8        $ extra 40 uA for the low range
XU2BC u2common casclow u2feedB u2feedB sg13_hv_pmos w=50u l=1u ng=8   $ cascode
XU2I IN u2gatein u2common u2common sg13_hv_pmos w=8u l=0.45u ng=2      $ steering to IN, 8 um for a small common node
XU2D dump u2gatedump u2common u2common sg13_hv_pmos w=8u l=0.45u ng=2  $ steering to dump
XU2IL u2gatein unit2on raillow VSS sg13_hv_nmos w=2u l=0.5u ng=1     $ IN gate low when steered in
XU2IH u2gatein unit2b railhigh VSS sg13_hv_nmos w=3u l=0.5u ng=1     $ IN gate high otherwise, wider for its body effect
XU2DL u2gatedump unit2b raillow VSS sg13_hv_nmos w=2u l=0.5u ng=1   $ dump gate low otherwise
XU2DH u2gatedump unit2on railhigh VSS sg13_hv_nmos w=3u l=0.5u ng=1 $ dump gate high when steered in, as XU2IH
XU2X IN u2gatedump IN VDD sg13_hv_pmos w=6u l=0.45u ng=1            $ antiphase dummy, also takes up XU2I's channel charge
XU2PI u2gatein INJ_ON VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1         $ steering gates high while off, no path from IN
XU2PD u2gatedump INJ_ON VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1       $ steering gates high while off

* power-down clamps
* Every node of the reference and the units is held at a rail while INJ_ON is low, because the
* operating point of the whole front end does not converge with them floating.
XKCA u1common INJ_ON VDD VDD sg13_hv_pmos w=0.5u l=0.5u ng=1     $ unit 1 at VDD
XKCB u2common INJ_ON VDD VDD sg13_hv_pmos w=0.5u l=0.5u ng=1     $ unit 2 at VDD
XKCC pcasc INJ_ON VDD VDD sg13_hv_pmos w=0.5u l=0.5u ng=1        $ cascode gate at VDD
XKCD cascref INJ_ON VDD VDD sg13_hv_pmos w=0.5u l=0.5u ng=1      $ cascode reference at VDD
XKCE railsource INJ_ON VDD VDD sg13_hv_pmos w=0.5u l=0.5u ng=1   $ ladder source at VDD
XKCF dumpfeedA INJ_ON VDD VDD sg13_hv_pmos w=0.5u l=0.5u ng=1    $ dump feed at VDD
XKCG dumpfeedB INJ_ON VDD VDD sg13_hv_pmos w=0.5u l=0.5u ng=1    $ dump feed at VDD
XKCL casclow INJ_ON VDD VDD sg13_hv_pmos w=0.5u l=0.5u ng=1     $ low-range cascode gate at VDD
XKCH u1feedA INJ_ON VDD VDD sg13_hv_pmos w=0.5u l=0.5u ng=1     $ unit feeds at VDD
XKCI u1feedB INJ_ON VDD VDD sg13_hv_pmos w=0.5u l=0.5u ng=1     $ unit feeds at VDD
XKCJ u2feedA INJ_ON VDD VDD sg13_hv_pmos w=0.5u l=0.5u ng=1     $ unit feeds at VDD
XKCK u2feedB INJ_ON VDD VDD sg13_hv_pmos w=0.5u l=0.5u ng=1     $ unit feeds at VDD
XKDA dump onb VSS VSS sg13_hv_nmos w=0.5u l=0.5u ng=1            $ dump node at VSS
XKDB raillow onb VSS VSS sg13_hv_nmos w=0.5u l=0.5u ng=1         $ low rail at VSS
XKDC railhigh onb VSS VSS sg13_hv_nmos w=0.5u l=0.5u ng=1        $ high rail at VSS
XKDD nbias onb VSS VSS sg13_hv_nmos w=0.5u l=0.5u ng=1           $ nmos bias at VSS

* wire loads
XWI IN VSS cparasitic c=10f                                    $ route to IN
XWD dump VSS cparasitic c=10f                                  $ dump route

.ends injector
