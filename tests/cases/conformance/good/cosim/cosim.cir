* atten_reg co-simulation (d_cosim + Verilator)
.options itl1=100 itl2=50 itl4=10 gminsteps=1 srcsteps=1

* serial-write harness (ideal sources): codes 1 2 3 0
V_clk clk 0 PWL(0 0 5e-09 0 5.1e-09 1.2 1e-08 1.2 1.01e-08 0 1.5e-08 0 1.51e-08 1.2 2e-08 1.2 2.01e-08 0 2.5e-08 0 2.51e-08 1.2 3e-08 1.2 3.01e-08 0 3.5e-08 0 3.51e-08 1.2 4e-08 1.2 4.01e-08 0 4.5e-08 0 4.51e-08 1.2 5e-08 1.2 5.01e-08 0 5.5e-08 0 5.51e-08 1.2 6e-08 1.2 6.01e-08 0 6.5e-08 0 6.51e-08 1.2 7e-08 1.2 7.01e-08 0 7.5e-08 0 7.51e-08 1.2 8e-08 1.2 8.01e-08 0 8.5e-08 0 8.51e-08 1.2 9e-08 1.2 9.01e-08 0 9.5e-08 0 9.51e-08 1.2 1e-07 1.2 1.001e-07 0 1.05e-07 0 1.051e-07 1.2 1.1e-07 1.2 1.101e-07 0 1.15e-07 0 1.151e-07 1.2 1.2e-07 1.2 1.201e-07 0 1.25e-07 0 1.251e-07 1.2 1.3e-07 1.2 1.301e-07 0 1.35e-07 0 1.351e-07 1.2 1.4e-07 1.2 1.401e-07 0 1.45e-07 0 1.451e-07 1.2 1.5e-07 1.2 1.501e-07 0 1.55e-07 0 1.551e-07 1.2 1.6e-07 1.2 1.601e-07 0 1.65e-07 0 1.651e-07 1.2 1.7e-07 1.2 1.701e-07 0 1.75e-07 0 1.751e-07 1.2 1.8e-07 1.2 1.801e-07 0 1.85e-07 0 1.851e-07 1.2 1.9e-07 1.2 1.901e-07 0 1.95e-07 0 1.951e-07 1.2 2e-07 1.2 2.001e-07 0 2.05e-07 0 2.051e-07 1.2 2.1e-07 1.2 2.101e-07 0 2.15e-07 0 2.151e-07 1.2 2.2e-07 1.2 2.201e-07 0 2.25e-07 0 2.251e-07 1.2 2.3e-07 1.2 2.301e-07 0 2.35e-07 0 2.351e-07 1.2 2.4e-07 1.2 2.401e-07 0)
V_rst_n rst_n 0 PWL(0 1.2 2e-09 1.2 2.1e-09 0 4e-08 0 4.01e-08 1.2)
V_sdata sdata 0 PWL(0 0 5e-08 0 5.01e-08 1.2 6e-08 1.2 6.01e-08 0 9e-08 0 9.01e-08 1.2 1e-07 1.2 1.001e-07 0 1.4e-07 0 1.401e-07 1.2 1.6e-07 1.2 1.601e-07 0)
V_load load 0 PWL(0 0 6e-08 0 6.01e-08 1.2 7e-08 1.2 7.01e-08 0 1.1e-07 0 1.101e-07 1.2 1.2e-07 1.2 1.201e-07 0 1.6e-07 0 1.601e-07 1.2 1.7e-07 1.2 1.701e-07 0 2.1e-07 0 2.101e-07 1.2 2.2e-07 1.2 2.201e-07 0)

* digital side: d_cosim pin order as Verilator's inputs.h / outputs.h
A_adc [clk rst_n sdata load] [d_clk d_rst_n d_sdata d_load] adc_h
.model adc_h adc_bridge(in_low=0.48 in_high=0.72)
A_reg [d_clk d_rst_n d_sdata d_load] [d_gain_sel1 d_gain_sel0 d_sw6_on d_sw6_off d_sw12_on d_sw12_off] reg_model
.model reg_model d_cosim(simulation="so/atten_reg.so")
A_dac_gain_sel1 [d_gain_sel1] [gain_sel1] dac_ctl
A_dac_gain_sel0 [d_gain_sel0] [gain_sel0] dac_ctl
A_dac_sw6_on [d_sw6_on] [sw6_on] dac_ctl
A_dac_sw6_off [d_sw6_off] [sw6_off] dac_ctl
A_dac_sw12_on [d_sw12_on] [sw12_on] dac_ctl
A_dac_sw12_off [d_sw12_off] [sw12_off] dac_ctl
.model dac_ctl dac_bridge(out_low=0 out_high=1.2 out_undef=0.6 t_rise=100p t_fall=100p)
* ---- caller's analog circuit and probes

* ----
.control
set noaskquit
op
write op.raw
save clk rst_n sdata load gain_sel1 gain_sel0 sw6_on sw6_off sw12_on sw12_off
tran 1e-10 2.4e-07 0 2e-10
write cosim.raw
quit
.endc
.end
