* made up for the conformance check's tests (tests/test_conformance.py): the C-only extraction of the rest of rx_in (no resistor), metal resistors through the kit's Rparasitic
.SUBCKT rx_rest lna_out RFOUT VSS VDDD
Cx1 lna_out VSS 1e-15
Cx2 RFOUT VSS 2e-15
.ENDS rx_rest
