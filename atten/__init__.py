"""ORLA next release: 4-setting stepped attenuator (0/6/12/18 dB) and its
serial control register (issue 5).  rtl/ holds the Verilog, cosim.py the
ngspice d_cosim (Verilator) plumbing."""
