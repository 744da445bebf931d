* made up for the conformance check's tests (tests/test_conformance.py): an extracted rest of rx_in, metal resistors through the kit's Rparasitic
.SUBCKT rx_rest lna_out RFOUT VSS VDDD
XRred1 lna_out n1 Rparasitic R=1.0
XRred2 n1 RFOUT Rparasitic R=2.0
Cx1 n1 VSS 1e-15
.ENDS rx_rest
