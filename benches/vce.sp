Horlux collector-emitter voltages through power-up, mode changes and light steps
.include ../netlists/horlux_afe.spice
.include harness.spice
XAFE VDD 0 VDDD IN OUTP OUTN IBIAS RST_N LO_D INJ_ON_D UNIT1_D UNIT2_D horlux_afe
.param vddd=1.2 light=0 step=0 drop=0

* VDD rises before VDDD, and the bias reference with VDD
VDD VDD 0 pwl(0 0 1u {vdd})
VDDD VDDD 0 pwl(0 0 1u 0 2u {vddd})
VRST RST_S 0 pwl(0 0 2u 0 2.1u 0 20u 0 20.1u {vddd})

* light: on from power-up, stepped up at 60 us, or dropped at 60 us
IPD 0 PDK pwl(0 {light*500u} 60u {light*500u} 60.1u {(light+step-drop)*500u})

* mode changes after the loop has settled: low range, injector on, units, back
VLO LO_S 0 pwl(0 0 30u 0 30.1n 0 30.1u {vddd} 40u {vddd} 40.1u 0)
VINJ INJ_S 0 pwl(0 0 32u 0 32.1u {vddd} 38u {vddd} 38.1u 0)
VU1 U1_S 0 pwl(0 0 33u 0 33.1u {vddd} 35u {vddd} 35.1u 0)
VU2 U2_S 0 pwl(0 0 34u 0 34.1u {vddd} 36u {vddd} 36.1u 0)

.control
set num_threads=1
