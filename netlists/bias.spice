.subckt bias VDD VSS IBIAS IB_CORE IB_POST IB_DC IB_INJ

* nmos reference: a stacked diode pair, so IBIAS itself is the cascode gate
XMN3 IBIAS IBIAS nref VSS sg13_hv_nmos w=16u l=1u  $ cascode diode, its body effect copies that of the output cascodes
XMN1 nref nref VSS VSS sg13_hv_nmos w=64u l=8u  $ reference diode, 16 times the area of a 16u/2u one at the same W/L for a quarter of its mismatch, 0.24 V overdrive

* injector sink
XMN2 ninj nref VSS VSS sg13_hv_nmos w=64u l=8u  $ copy of XMN1, sets every injector unit
XMN4 IB_INJ IBIAS ninj VSS sg13_hv_nmos w=16u l=1u  $ copy of XMN3

* feed of the pmos reference
XMN5 nfeed nref VSS VSS sg13_hv_nmos w=64u l=8u  $ copy of XMN1
XMN6 pcas IBIAS nfeed VSS sg13_hv_nmos w=16u l=1u  $ copy of XMN3

* pmos reference, the mirror image of the nmos one
XRP pbias pcas VSS rppd w=1u l=86u b=0  $ 22.5 kOhm, 0.45 V at 20 uA for the cascode gate
XMP3 pbias pcas pref VDD sg13_hv_pmos w=32u l=1u  $ reference cascode, 0.15 V overdrive
XMP1 pref pbias VDD VDD sg13_hv_pmos w=48u l=2u  $ reference, 0.2 V overdrive, 2 um for matching

* sourced outputs
XMP2 pcore pbias VDD VDD sg13_hv_pmos w=48u l=2u  $ copy of XMP1
XMP4 IB_CORE pcas pcore VDD sg13_hv_pmos w=32u l=1u  $ copy of XMP3
XMP5 ppost pbias VDD VDD sg13_hv_pmos w=48u l=2u  $ copy of XMP1
XMP6 IB_POST pcas ppost VDD sg13_hv_pmos w=32u l=1u  $ copy of XMP3
XMP7 pdc pbias VDD VDD sg13_hv_pmos w=48u l=2u  $ copy of XMP1
XMP8 IB_DC pcas pdc VDD sg13_hv_pmos w=32u l=1u  $ copy of XMP3

.ends
