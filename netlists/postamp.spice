.subckt postamp VDD VSS INP INN OUTP OUTN IB_POST

* degenerated pair
XQA1 XA INP EA VSS npn13G2 Nx=1                   $ 0.5 mA a side in two devices, which halves the pair's offset power
XQA2 XA INP EA VSS npn13G2 Nx=1                   $ one of two
XQB1 XB INN EB VSS npn13G2 Nx=1                   $ matched to XQA1
XQB2 XB INN EB VSS npn13G2 Nx=1                   $ one of two
XREA EA T VSS rppd w=2u l=1.8u                    $ 268 Ohm, gain of 1.25 and 125 mV of linear input
XREB EB T VSS rppd w=2u l=1.8u                    $ matched to XREA
XMT T IB_POST VSS VSS sg13_hv_nmos w=200u l=1u ng=20  $ 1 mA tail, 50 times the diode

* cascodes and loads
XMCA OUTP G XA VSS sg13_hv_nmos w=20u l=0.45u ng=4  $ 25 uA/um, as the reference diode
XMCB OUTN G XB VSS sg13_hv_nmos w=20u l=0.45u ng=4  $ matched to XMCA
XRLP VDD OUTP VSS rppd w=2u l=3.14u               $ 439 Ohm sets the gain of 1.25, pole near 2 GHz with 150 fF
XRLN VDD OUTN VSS rppd w=2u l=3.14u               $ matched to XRLP
XMBA XA IB_POST VSS VSS sg13_hv_nmos w=2u l=1u    $ 10 uA bleed so a cut-off side cannot float
XMBB XB IB_POST VSS VSS sg13_hv_nmos w=2u l=1u    $ matched to XMBA

* bias
XMN0 IB_POST IB_POST VSS VSS sg13_hv_nmos w=4u l=1u  $ reference diode, 0.2 V overdrive at 20 uA
XMN1 VBP IB_POST VSS VSS sg13_hv_nmos w=4u l=1u   $ feeds the PMOS diode
XMP0 VBP VBP VDD VDD sg13_hv_pmos w=8u l=1u       $ PMOS diode
XMPG G VBP VDD VDD sg13_hv_pmos w=8u l=1u         $ 20 uA into the cascode reference
XMDG G G S VSS sg13_hv_nmos w=0.8u l=0.45u        $ same current density as the cascodes
XRSG S T VSS rppd w=0.5u l=57u                    $ 30 kOhm holds the collectors 0.6 V above the tail
XCG G T cap_cmim w=18u l=18u                      $ 0.5 pF, the gate follows a fast fall of the tail
.ends postamp
