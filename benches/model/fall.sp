mimtally fall: the whole circuit counts down a photodiode current of -60 nA
.include ../column.spice
.options klu

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* clock and power-down as in the ramp bench, ready at 2.75 us
vclk clk_src 0 pulse(0 {vddd} 0 1n 1n 249n 500n)
vpd pd_src 0 pwl(0 0 5n 0 6n {vddd} 0.6u {vddd} 0.601u 0)

* the current reverses so that va falls: 0 to -60 nA over a clock from ready, then held, about
* five down packets in twenty clocks. A packet is 4.25 clocks of charge, so the decisions fall
* at phases spread across the 70 mV that va moves in a clock
vsense pdin photodiode 0
iphoto photodiode 0 pwl(0 0 2.75u 0 3.25u -60n 20u -60n)
xphoto 0 photodiode sky130_fd_pr__diode_pw2nd_05v5 area=527 perim=92

xcolumn vdda vddd 0 clk_src pd_src pdin va clk pd up dn over rst dump_up dump_dn column

.include ../controller.spice

.control
set num_threads=1
save clk_src va xcolumn.vmid xcolumn.vrefp vsense#branch
+ ready ovf count0 count1 count2 count3 count4 count5 count6 count7 count8 count9
tran 2n 13.5u 0 10n
let charge = integ(vsense#branch)
let vs = v(xcolumn.vrefp) - v(xcolumn.vmid)
linearize clk_src va xcolumn.vmid vs charge ready ovf count0 count1 count2 count3 count4 count5 count6 count7 count8 count9
wrdata fall.dat clk_src va xcolumn.vmid vs charge ready ovf count0 count1 count2 count3 count4 count5 count6 count7 count8 count9
.endc
.end
