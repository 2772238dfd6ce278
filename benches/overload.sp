mimtally overload: no flag at 75 nA in the worst phase, and the flag on every reading taken with s displaced
.include column.spice
* the KLU sparse solver, as in the step bench
.options klu

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* clock and power-down as in the step bench: ready at 2.55 us, read instants 5 ns before each
* falling edge (3.045 us, then every 500 ns), decisions near each rising edge (3.3 us, ...)
vclk clk_src 0 pulse({vddd} 0 50n 1n 1n 249n 500n)
vpd pd_src 0 pwl(0 0 5n 0 6n {vddd} 0.1u {vddd} 0.101u 0)

* placement: from ready to 3.28 us a current that stops by itself as va comes within 15 mV
* of its threshold, whatever the first residue of the corner, so the decision at 3.3 us
* finds va just inside it. 75 nA then flows for four clocks from 3.28 us, and the read
* instant at 4.045 us sees va 765 ns of it above that decision's level, the worst phase.
* 450 nA follows from 5.28 us.
vplace place 0 pwl(0 0 2.56u 0 2.57u 1 3.27u 1 3.28u 0)

* up instance: current out of s
vprogram_up pdin_up source_up 0
iphoto_up source_up 0 pwl(0 0 3.27u 0 3.28u 75n 5.27u 75n 5.28u 450n)
bplace_up pdin_up 0 i = 0.6u * v(place) * max(0, min(1, (1.185 - v(va_up)) / 0.03))
xphoto_up 0 pdin_up sky130_fd_pr__diode_pw2nd_05v5 area=527 perim=92
xup vdda vddd 0 clk_src pd_src pdin_up va_up clk_up pd_up up_up dn_up over_up rst_up dump_up_up dump_dn_up column

* down instance: the same currents into s
vprogram_dn pdin_dn source_dn 0
iphoto_dn source_dn 0 pwl(0 0 3.27u 0 3.28u -75n 5.27u -75n 5.28u -450n)
bplace_dn 0 pdin_dn i = 0.6u * v(place) * max(0, min(1, (v(va_dn) - 0.615) / 0.03))
xphoto_dn 0 pdin_dn sky130_fd_pr__diode_pw2nd_05v5 area=527 perim=92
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
aread [ready1 olf1 ready2 olf2] [ready_up olf_up ready_dn olf_dn] to_read
.model to_read dac_bridge out_low=0 out_high=1 t_rise=1e-10 t_fall=1e-10

.control
set num_threads=1
save clk_src ready_up ready_dn olf_up olf_dn over_up over_dn pdin_up pdin_dn va_up va_dn
+ xup.vmid xup.vrefp xdn.vmid xdn.vrefp vprogram_up#branch vprogram_dn#branch
* 2 ns output grid for the clock samples; the time step itself is limited to 10 ns
tran 2n 6.57u 0 10n
rusage time

let vs_up = v(xup.vrefp) - v(xup.vmid)
let vs_dn = v(xdn.vrefp) - v(xdn.vmid)
let s_up = v(pdin_up) - v(xup.vmid)
let s_dn = v(pdin_dn) - v(xdn.vmid)
let residue_up = (v(va_up) - v(xup.vmid)) / vs_up
let residue_dn = (v(va_dn) - v(xdn.vmid)) / vs_dn
let photo_up = vprogram_up#branch
let photo_dn = vprogram_dn#branch
linearize clk_src ready_up olf_up over_up s_up residue_up photo_up
wrdata overload_up.dat clk_src ready_up olf_up over_up s_up residue_up photo_up
setplot tran1
linearize clk_src ready_dn olf_dn over_dn s_dn residue_dn photo_dn
wrdata overload_dn.dat clk_src ready_dn olf_dn over_dn s_dn residue_dn photo_dn
.endc
.end
