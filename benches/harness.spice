* photodiode with its 300 fF and 50 Ohm, driven at PDK
CPD PDK 0 300f
RPD PDK IN 50

* next stage
CLP OUTP 0 150f
CLN OUTN 0 150f

* bench bias reference
IBIAS VDD IBIAS 20u

* control pins through 1 kOhm from sources named *_S
RRST RST_S RST_N 1k
RLO LO_S LO_D 1k
RINJ INJ_S INJ_ON_D 1k
RU1 U1_S UNIT1_D 1k
RU2 U2_S UNIT2_D 1k
