mimtally step: packet discontinuity and settling at one up step and one down step
.include column.spice
* the KLU sparse solver: run side by side at tt, the step bench took 48 s of CPU with it and
* 65 s with the default solver, its figures within 0.003 % of a packet and 0.01 ns
.options klu

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* the clock starts high, so that its first falling edge comes while pd is high and resets the
* controllers even if a mismatch sample's operating point hides pd's rising edge
vclk clk_src 0 pulse({vddd} 0 50n 1n 1n 249n 500n)
* a short power-down at start-up, released 50 ns after a falling edge; ready comes at the fifth
* falling edge, 2.55 us.
* The wake bench covers a long power-down.
vpd pd_src 0 pwl(0 0 5n 0 6n {vddd} 0.1u {vddd} 0.101u 0)

* up instance: 60 nA out of s from ready on, 0.22 to 0.32 packet a clock over the corners.
* A further 60 fC (half a packet) before the first sample brings the residue near the threshold,
* so that the step comes at the second to fourth clock whatever the first residue, with a
* clock of constant current on both sides. The current is constant before the first sample
* instant, from which the settling residual is read, so s holds one tracking error throughout.
vsense_up pdin_up photodiode_up 0
iphoto_up photodiode_up 0 pwl(0 0 2.56u 0 2.57u 310n 2.8u 310n 2.81u 60n)
xphoto_up 0 photodiode_up sky130_fd_pr__diode_pw2nd_05v5 area=527 perim=92
xup vdda vddd 0 clk_src pd_src pdin_up va_up clk_up pd_up up_up dn_up over_up rst_up dump_up_up dump_dn_up column

* down instance: the same current into s, with 40 fC before the first sample. The residue
* after reset sits 0.05 to 0.45 packet below vmid over corners and crossings (the reset
* switch's charge), so a down step needs less charge than an up step to come at the second
* to fourth clock.
vsense_dn pdin_dn photodiode_dn 0
iphoto_dn 0 photodiode_dn pwl(0 0 2.56u 0 2.57u 230n 2.8u 230n 2.81u 60n)
xphoto_dn 0 photodiode_dn sky130_fd_pr__diode_pw2nd_05v5 area=527 perim=92
xdn vdda vddd 0 clk_src pd_src pdin_dn va_dn clk_dn pd_dn up_dn dn_dn over_dn rst_dn dump_up_dn dump_dn_dn column

* both controllers from their rtl in one d_cosim instance, bridges under 1 ns. They share the
* up column's clk and pd, as the columns of a sensor share theirs: d_cosim drops inputs queued
* in a time step that one controller's output cuts short, so the two must change together.
ain [over_dn dn_dn up_dn over_up dn_up up_up pd_up clk_up] [dover2 ddn2 dup2 dover1 ddn1 dup1 dpd1 dclk1] to_logic
.model to_logic adc_bridge in_low=0.8 in_high=0.8 rise_delay=1e-10 fall_delay=1e-10
acontrollers [dover2 ddn2 dup2 dpd1 dclk1 dover1 ddn1 dup1 dpd1 dclk1]
+ [olf2 ovf2 b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 ready2 dump_dn2 dump_up2 rst2
+  olf1 ovf1 a9 a8 a7 a6 a5 a4 a3 a2 a1 a0 ready1 dump_dn1 dump_up1 rst1] controllers
.model controllers d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/controller_x2.vvp"] delay=1e-10
aout [rst1 dump_up1 dump_dn1 rst2 dump_up2 dump_dn2] [rst_up dump_up_up dump_dn_up rst_dn dump_up_dn dump_dn_dn] to_volts
.model to_volts dac_bridge out_low=0 out_high={vddd} t_rise=2e-10 t_fall=2e-10
aread [ready1 olf1 a9 a8 a7 a6 a5 a4 a3 a2 a1 a0 ready2 olf2 b9 b8 b7 b6 b5 b4 b3 b2 b1 b0]
+ [ready_up olf_up count_up9 count_up8 count_up7 count_up6 count_up5 count_up4 count_up3 count_up2 count_up1 count_up0
+  ready_dn olf_dn count_dn9 count_dn8 count_dn7 count_dn6 count_dn5 count_dn4 count_dn3 count_dn2 count_dn1 count_dn0] to_read
.model to_read dac_bridge out_low=0 out_high=1 t_rise=1e-10 t_fall=1e-10

.control
set num_threads=1
save clk_src va_up va_dn xup.vmid xup.vrefp xdn.vmid xdn.vrefp ready_up ready_dn
+ count_up0 count_up1 count_up2 count_up3 count_up4 count_up5 count_up6 count_up7 count_up8 count_up9
+ count_dn0 count_dn1 count_dn2 count_dn3 count_dn4 count_dn5 count_dn6 count_dn7 count_dn8 count_dn9
+ clk_up xup.xafe.strobe xup.xafe.p_as xup.xafe.xcore.as_b
+ clk_dn xdn.xafe.strobe xdn.xafe.p_bs xdn.xafe.xcore.bs_b
+ pdin_up pdin_dn vdda olf_up olf_dn
* 2 ns output grid for the clock samples; the time step itself is limited to 10 ns
tran 2n 6.1u 0 10n
rusage time

* margins at the dump switches themselves: nmos gate (p_as, p_bs) and pmos gate (onb), 50% points
meas tran up_on when v(xup.xafe.p_as)=0.85 rise=1 from=2.6u
meas tran up_onb when v(xup.xafe.xcore.as_b)=0.85 fall=1 from=2.6u
meas tran up_off when v(xup.xafe.p_as)=0.85 fall=1 from=2.6u
meas tran up_offb when v(xup.xafe.xcore.as_b)=0.85 rise=1 from=$&up_onb
let up_search = up_on - 300e-9
meas tran up_clock_fall when v(clk_up)=0.85 fall=1 from=$&up_search
meas tran up_strobe when v(xup.xafe.strobe)=0.85 rise=1 from=$&up_off
meas tran dn_on when v(xdn.xafe.p_bs)=0.85 rise=1 from=2.6u
meas tran dn_onb when v(xdn.xafe.xcore.bs_b)=0.85 fall=1 from=2.6u
meas tran dn_off when v(xdn.xafe.p_bs)=0.85 fall=1 from=2.6u
meas tran dn_offb when v(xdn.xafe.xcore.bs_b)=0.85 rise=1 from=$&dn_onb
let dn_search = dn_on - 300e-9
meas tran dn_clock_fall when v(clk_dn)=0.85 fall=1 from=$&dn_search
meas tran dn_strobe when v(xdn.xafe.strobe)=0.85 rise=1 from=$&dn_off
let up_open = up_off
if up_offb > up_off
  let up_open = up_offb
end
let dn_open = dn_off
if dn_offb > dn_off
  let dn_open = dn_offb
end
let up_close = up_on
if up_onb < up_on
  let up_close = up_onb
end
let dn_close = dn_on
if dn_onb < dn_on
  let dn_close = dn_onb
end
let strobe_margin_ns = (up_strobe - up_open) * 1e9
if (dn_strobe - dn_open) * 1e9 < strobe_margin_ns
  let strobe_margin_ns = (dn_strobe - dn_open) * 1e9
end
let window_margin_ns = (up_close - up_clock_fall) * 1e9
if (dn_close - dn_clock_fall) * 1e9 < window_margin_ns
  let window_margin_ns = (dn_close - dn_clock_fall) * 1e9
end
echo "strobe_margin_ns = $&strobe_margin_ns"
echo "window_margin_ns = $&window_margin_ns"

let vs_up = v(xup.vrefp) - v(xup.vmid)
let vs_dn = v(xdn.vrefp) - v(xdn.vmid)

* s against vmid on the simulator's own time points, beside the gates of the dump switch that
* joins the packet to s, for the residual on s when that switch opens
let s_up = v(pdin_up) - v(xup.vmid)
let s_dn = v(pdin_dn) - v(xdn.vmid)
wrdata settle_up.dat clk_src ready_up vdda xup.xafe.p_as xup.xafe.xcore.as_b s_up vs_up
wrdata settle_dn.dat clk_src ready_dn vdda xdn.xafe.p_bs xdn.xafe.xcore.bs_b s_dn vs_dn

linearize clk_src va_up xup.vmid vs_up ready_up olf_up count_up0 count_up1 count_up2 count_up3 count_up4 count_up5 count_up6 count_up7 count_up8 count_up9
wrdata step_up.dat clk_src va_up xup.vmid vs_up ready_up count_up0 count_up1 count_up2 count_up3 count_up4 count_up5 count_up6 count_up7 count_up8 count_up9
wrdata olf_up.dat clk_src ready_up olf_up
setplot tran1
linearize clk_src va_dn xdn.vmid vs_dn ready_dn olf_dn count_dn0 count_dn1 count_dn2 count_dn3 count_dn4 count_dn5 count_dn6 count_dn7 count_dn8 count_dn9
wrdata step_dn.dat clk_src va_dn xdn.vmid vs_dn ready_dn count_dn0 count_dn1 count_dn2 count_dn3 count_dn4 count_dn5 count_dn6 count_dn7 count_dn8 count_dn9
wrdata olf_dn.dat clk_src ready_dn olf_dn
.endc
.end
