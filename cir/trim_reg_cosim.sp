* trim register, RTL run by Icarus Verilog through d_cosim

.subckt trim_reg load rst_n ph0 ph1 ph2 ph3 gn0 gn1 gn2 gn3 pc0 pc1 pc2 pc3 gc0 gc1 gc2 gc3 vdd vss

* input bridges
abridge_in [load rst_n ph3 ph2 ph1 ph0 gn3 gn2 gn1 gn0]
+ [d_load d_rst_n d_ph3 d_ph2 d_ph1 d_ph0 d_gn3 d_gn2 d_gn1 d_gn0] trim_reg_adc
.model trim_reg_adc adc_bridge in_low={vdd/2} in_high={vdd/2}
+ rise_delay=10p fall_delay=10p

* Vectors are passed msb first, in the declaration order of the module
* ports. The bridge and model delays default to 1 ns each, so they are cut
* to 10 ps to keep the load to code delay well under a nanosecond.
acosim [d_load d_rst_n d_ph3 d_ph2 d_ph1 d_ph0 d_gn3 d_gn2 d_gn1 d_gn0]
+ [d_pc3 d_pc2 d_pc1 d_pc0 d_gc3 d_gc2 d_gc1 d_gc0] trim_reg_rtl
.model trim_reg_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/trim_reg.vvp"]
+ delay=10p

* output bridges
abridge_out [d_pc0 d_pc1 d_pc2 d_pc3 d_gc0 d_gc1 d_gc2 d_gc3]
+ [pc0 pc1 pc2 pc3 gc0 gc1 gc2 gc3] trim_reg_dac
.model trim_reg_dac dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ t_rise=100p t_fall=100p

.ends trim_reg
