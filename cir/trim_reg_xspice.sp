* trim register as xspice flip-flops, clocked by load, both codes reset to 8

.subckt trim_reg load rst_n ph0 ph1 ph2 ph3 gn0 gn1 gn2 gn3 pc0 pc1 pc2 pc3 gc0 gc1 gc2 gc3 vdd vss

* input bridges
abridge_in [load rst_n ph0 ph1 ph2 ph3 gn0 gn1 gn2 gn3]
+ [d_load d_rst_n d_ph0 d_ph1 d_ph2 d_ph3 d_gn0 d_gn1 d_gn2 d_gn3] trim_reg_adc
.model trim_reg_adc adc_bridge in_low={vdd/2} in_high={vdd/2}
+ rise_delay=10p fall_delay=10p

* flip-flops
ainv d_rst_n d_rst trim_reg_inv
aph0 d_ph0 d_load NULL d_rst d_pc0 NULL trim_reg_ff
aph1 d_ph1 d_load NULL d_rst d_pc1 NULL trim_reg_ff
aph2 d_ph2 d_load NULL d_rst d_pc2 NULL trim_reg_ff
aph3 d_ph3 d_load d_rst NULL d_pc3 NULL trim_reg_ff
agn0 d_gn0 d_load NULL d_rst d_gc0 NULL trim_reg_ff
agn1 d_gn1 d_load NULL d_rst d_gc1 NULL trim_reg_ff
agn2 d_gn2 d_load NULL d_rst d_gc2 NULL trim_reg_ff
agn3 d_gn3 d_load d_rst NULL d_gc3 NULL trim_reg_ff

* The xspice delays default to 1 ns, so they are cut to 10 ps to keep the
* load to code delay well under a nanosecond. The outputs start unknown, as
* the register does before its first reset.
.model trim_reg_inv d_inverter rise_delay=10p fall_delay=10p
.model trim_reg_ff d_dff clk_delay=10p set_delay=10p reset_delay=10p
+ rise_delay=10p fall_delay=10p ic=2

* output bridges
abridge_out [d_pc0 d_pc1 d_pc2 d_pc3 d_gc0 d_gc1 d_gc2 d_gc3]
+ [pc0 pc1 pc2 pc3 gc0 gc1 gc2 gc3] trim_reg_dac
.model trim_reg_dac dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ t_rise=100p t_fall=100p

.ends trim_reg
