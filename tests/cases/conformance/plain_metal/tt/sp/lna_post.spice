* Deliberate test bug (a planted deck for the conformance check): one metal resistor of the extracted core written plain (Rext_2), not through the kit's Rparasitic
* made up for the conformance check's tests (tests/test_conformance.py): an extracted LNA view, metal resistors through the kit's Rparasitic
.SUBCKT lna_core RFIN RFOUT VDD VSS g1 nlg
X_9 RFOUT g1.P0.GatPoly VSS.P0.nSD VSS sg13_lv_nmos w=8.0u l=0.13u ng=4 m=0.25
XRext_1 g1 g1.P0.GatPoly Rparasitic R=8.11363636364
Rext_2 VSS VSS.P0.nSD 0.0541760722348
XRred1 RFIN nlg Rparasitic R=0.252718810989
Cext_1 g1 VSS 1.5e-15
.ENDS lna_core
.subckt lna RFIN RFOUT VDD VSS IBIAS
Xcore RFIN RFOUT VDD VSS g1 nlg lna_core
XLg nlg g1 VSS Lg_w ind_lg
LLg nlg Lg_w 3.50095n
.ends lna
