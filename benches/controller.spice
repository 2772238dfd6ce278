* the controller of one column from its rtl, joined to the deck's nodes clk pd up dn over and
* rst dump_up dump_dn; count, ready, ovf and olf are read at 0 and 1 V
* bridges under 1 ns
ain [over dn up pd clk] [over_d dn_d up_d pd_d clk_d] to_logic
.model to_logic adc_bridge in_low=0.8 in_high=0.8 rise_delay=1e-10 fall_delay=1e-10
acontroller [over_d dn_d up_d pd_d clk_d]
+ [olf_d ovf_d c9 c8 c7 c6 c5 c4 c3 c2 c1 c0 ready_d dump_dn_d dump_up_d rst_d] controller
.model controller d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/controller.vvp"] delay=1e-10
aout [rst_d dump_up_d dump_dn_d] [rst dump_up dump_dn] to_volts
.model to_volts dac_bridge out_low=0 out_high={vddd} t_rise=2e-10 t_fall=2e-10
aread [ready_d ovf_d olf_d c9 c8 c7 c6 c5 c4 c3 c2 c1 c0]
+ [ready ovf olf count9 count8 count7 count6 count5 count4 count3 count2 count1 count0] to_read
.model to_read dac_bridge out_low=0 out_high=1 t_rise=1e-10 t_fall=1e-10
