.subckt dcloop VDD VSS OUTP OUTN SINK SINKR IB_DC RSTN

* bias from IB_DC
XMB0 IB_DC IB_DC VSS VSS sg13_hv_nmos w=8u l=4u ng=4           $ bias diode, 4 units of 2u/4u at 5 uA
XMSR SINKR IB_DC VSS VSS sg13_hv_nmos w=12u l=4u ng=6          $ replica standing sink 30 uA, same units as the diode
XMBP pbias IB_DC VSS VSS sg13_hv_nmos w=2u l=4u ng=1           $ 5 uA into the pmos bias diode
XMBV preset IB_DC VSS VSS sg13_hv_nmos w=3u l=4u ng=1          $ 7.5 uA into the preset replica
XMPB pbias pbias VDD VDD sg13_hv_pmos w=20u l=4u ng=10         $ pmos bias diode, 10 units of 2u/4u at 0.5 uA

* sense divider and filter
XRP1 OUTP senseptop VSS rppd w=1.4u l=431u b=0                  $ 80k unit, 600 um2 for ratio matching
XRP2 senseptop SP VSS rppd w=1.4u l=431u b=0                    $ top leg 2 units
XRP3 SP sensepbot VSS rppd w=1.4u l=431u b=0                    $ bottom leg 3 units, k = 0.6
XRP4 sensepbot sensepmid VSS rppd w=1.4u l=431u b=0             $ bottom leg
XRP5 sensepmid VSS VSS rppd w=1.4u l=431u b=0                   $ bottom leg
XRN1 OUTN sensentop VSS rppd w=1.4u l=431u b=0                  $ 80k unit
XRN2 sensentop SN VSS rppd w=1.4u l=431u b=0                    $ top leg
XRN3 SN sensenbot VSS rppd w=1.4u l=431u b=0                    $ bottom leg
XRN4 sensenbot sensenmid VSS rppd w=1.4u l=431u b=0             $ bottom leg
XRN5 sensenmid VSS VSS rppd w=1.4u l=431u b=0                   $ bottom leg
XCSP SP VSS cap_cmim w=19u l=19u                               $ 0.53 pF on 96k, pole near 3 MHz
XCSN SN VSS cap_cmim w=19u l=19u                               $ 0.53 pF on 96k

* first stage
XMT tail pbias VDD VDD sg13_hv_pmos w=4u l=4u ng=2              $ tail 1 uA, two bias units
XMBS boostsource pbias VDD VDD sg13_hv_pmos w=20u l=4u ng=10   $ boost 5 uA, ten bias units
XMBW tail RSTN boostsource VDD sg13_hv_pmos w=1u l=0.5u ng=1   $ boost switch, on while RSTN is low
XM1 firstdiode SP tail tail sg13_hv_pmos w=20u l=8u ng=2        $ input pair, 160 um2 for offset, weak inversion
XM2 firstout SN tail tail sg13_hv_pmos w=20u l=8u ng=2          $ input pair
XM3A firstdiode firstdiode loadleft VSS sg13_hv_nmos w=4u l=10u ng=1   $ load, two 4u/10u in series for low gm
XM3B loadleft firstdiode VSS VSS sg13_hv_nmos w=4u l=10u ng=1  $ load lower half
XM4A firstout firstdiode loadright VSS sg13_hv_nmos w=4u l=10u ng=1    $ load
XM4B loadright firstdiode VSS VSS sg13_hv_nmos w=4u l=10u ng=1 $ load lower half

* second stage and integrator
XM6 drive firstout VSS VSS sg13_hv_nmos w=10u l=1u ng=1         $ second stage, sinks the converter current as well
XM7 drive pbias VDD VDD sg13_hv_pmos w=10u l=4u ng=5            $ second stage standing 2.5 uA, five bias units
XRZ drive integratorbottom VSS rppd w=0.5u l=21u b=0           $ 11k, between 1/gm of XM6 with and without light, so neither zero lands below 1 MHz
XCI1 firstout integratorbottom cap_cmim w=80u l=80u            $ integrator, five 9.6 pF plates
XCI2 firstout integratorbottom cap_cmim w=80u l=80u            $ integrator
XCI3 firstout integratorbottom cap_cmim w=80u l=80u            $ integrator
XCI4 firstout integratorbottom cap_cmim w=80u l=80u            $ integrator
XCI5 firstout integratorbottom cap_cmim w=80u l=80u            $ integrator

* voltage to current converter and sink mirror
* The converter resistor runs from a pmos diode down to the ota output, so that the 1.8 V span
* that 0.3 mS needs over 540 uA fits under 3.0 V with only one vgs above it.
XMPX convertertop convertertop VDD VDD sg13_hv_pmos w=40u l=1u ng=4   $ converter diode, wide for low vgs
XRV1 convertertop convertermid VSS rppd w=1u l=81u b=0         $ 21k unit, 42k plus 1/gm sets g_s near 0.3 mS
XRV2 convertermid drive VSS rppd w=1u l=81u b=0                $ second unit
XMPM converterdrain convertertop VDD VDD sg13_hv_pmos w=40u l=1u ng=4 $ 1:1 copy into the nmos diode
XMD converterdrain converterdrain VSS VSS sg13_hv_nmos w=2.5u l=0.5u ng=1   $ mirror diode, one sink finger, ratio 16
XRF converterdrain sinkgate VSS rppd w=0.5u l=385u b=0         $ 200k gate filter
XCF sinkgate VSS cap_cmim w=16u l=16u                          $ 0.38 pF, 2 MHz pole takes the mirror noise off IN and keeps the loop phase flat to 200 kHz
XMS SINK sinkgate VSS VSS sg13_hv_nmos w=40u l=0.5u ng=16      $ main sink, 16 fingers of 2.5u, 600 uA at 0.5 V drain

* preset references
XMPXR presettop presettop VDD VDD sg13_hv_pmos w=80u l=1u ng=8 $ twice XMPX at twice the current
XRVR presettop preset VSS rppd w=1u l=81u b=0                  $ half the converter resistor, holds the 60 uA sink level
XM6R secondreference secondreference VSS VSS sg13_hv_nmos w=10u l=1u ng=1   $ copy of XM6 at its standing current
XM7R secondreference pbias VDD VDD sg13_hv_pmos w=25u l=4u ng=10   $ 6.25 uA, XM7 plus the standing converter current

* preset switches
XIP reset RSTN VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1           $ reset inverter
XIN reset RSTN VSS VSS sg13_hv_nmos w=0.5u l=0.5u ng=1         $ reset inverter
XSO drive RSTN preset VDD sg13_hv_pmos w=1u l=0.5u ng=1        $ output preset
XSF firstout reset secondreference VSS sg13_hv_nmos w=1u l=0.5u ng=1   $ first stage output preset
XSIN SP reset SN VSS sg13_hv_nmos w=1u l=0.5u ng=1             $ input short
XSIP SP RSTN SN VDD sg13_hv_pmos w=1u l=0.5u ng=1              $ input short

* wire loads
XWS SINK VSS cparasitic c=10f                                  $ sink to IN
XWD drive VSS cparasitic c=5f                                  $ ota output
XWF firstout VSS cparasitic c=5f                               $ integrator node

.ends dcloop
