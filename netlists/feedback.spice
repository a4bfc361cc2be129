.subckt feedback IN EFL SW VSS

* high range
XRF1 EFL IN VSS rppd w=1u l=9.45u                 $ 2.5 kOhm, 70 dBOhm with the post-amplifier's gain of 1.25
XCF1 EFL IN cap_cmim w=5u l=5u                    $ 38 fF, near the best margin with the extracted wiring

* low range
XRF2 SW IN VSS rppd w=4u l=2.6u                   $ 185 Ohm, with the switch 250 Ohm beside R_F1
XCF2 SW IN cap_cmim w=9u l=9u                     $ 120 fF lead across R_F2 alone
.ends feedback
