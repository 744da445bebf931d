* made up for the conformance check's tests (tests/test_conformance.py): the LNA's schematic netlist with its layout estimate, metal resistors through the kit's Rparasitic
.subckt lna RFIN RFOUT VDD VSS IBIAS
XCin nlg RFIN cap_cmim w=36.46e-6 l=36.46e-6 m=1
XLg nlg g1 VSS Lg_w ind_lg
LLg nlg Lg_w 3.50095n
XM1 nc g1 VSS VSS lna_m1 w=144e-6 l=0.13e-6 ng=72 m=1
XRD VDD nc VSS rppd w=2e-6 l=5.38e-6 m=1 b=0
Cest_RFIN_VSS RFIN VSS 12.5f
.ends
