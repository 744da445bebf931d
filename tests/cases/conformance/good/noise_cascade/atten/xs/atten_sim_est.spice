* made up for the conformance check's tests (tests/test_conformance.py): the attenuator's netlist with its layout estimate, metal resistors through the kit's Rparasitic
.subckt atten IN OUT VSS sw6_on sw6_off sw12_on sw12_off
XR1_6 IN m6 VSS rppd w=1e-6 l=2e-6 m=1 b=0
XMSH6 m6 sw6_on nest_vss_sh6 VSS sg13_lv_nmos w=20e-6 l=0.13e-6 ng=10 m=1
XRest_vss_sh6 nest_vss_sh6 VSS Rparasitic R=9.3303
.ends
