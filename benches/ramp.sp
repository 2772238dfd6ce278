mimtally ramp: the whole circuit counts a 0 to 60 nA photodiode ramp over 100 clocks
.include column.spice
* the KLU sparse solver: run side by side at tt, the step bench took 48 s of CPU with it and
* 65 s with the default solver, its figures within 0.003 % of a packet and 0.01 ns
.options klu

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* 2 MHz clock; pd pulses at power-up, falls 100 ns after a rising edge, ready at the fifth
* falling edge, 2.75 us
vclk clk_src 0 pulse(0 {vddd} 0 1n 1n 249n 500n)
vpd pd_src 0 pwl(0 0 5n 0 6n {vddd} 0.6u {vddd} 0.601u 0)

* photodiode: ideal current beside a 0.5 pF kit n+/p-well junction; vsense sees both
vsense pdin photodiode 0
iphoto photodiode 0 pwl(0 0 2.75u 0 52.75u 60n 60u 60n)
xphoto 0 photodiode sky130_fd_pr__diode_pw2nd_05v5 area=527 perim=92

xcolumn vdda vddd 0 clk_src pd_src pdin va clk pd up dn over rst dump_up dump_dn column

.include controller.spice

* replica of the cf units, for their value at this corner; the post script adds the
* extracted wiring between pdin and va, and checks that the units match the core's
vcf_test cf_test 0 pwl(0 0 100n 0 600n 1)
xcf1 cf_test 0 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcf2 cf_test 0 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcf3 cf_test 0 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcf4 cf_test 0 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcf5 cf_test 0 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcf6 cf_test 0 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcf7 cf_test 0 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcf8 cf_test 0 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85

.control
set num_threads=1
save vdda clk_src va pdin xcolumn.vmid xcolumn.vrefp vsense#branch vcf_test#branch
+ xcolumn.xafe.xcore.plate_a xcolumn.xafe.xcore.plate_b
+ ready ovf olf count0 count1 count2 count3 count4 count5 count6 count7 count8 count9
* 2 ns output grid for the clock samples; the time step itself is limited to 10 ns
tran 2n 53.3u 0 10n

* cf from the replica's current on a 2 V/us ramp
meas tran cf_current avg vcf_test#branch from=200n to=550n
let cf_ff = abs(cf_current) / 2e6 * 1e15
echo "cf_ff = $&cf_ff"

* headroom: va, s and both packet plates from either rail, from ready to the end
meas tran va_high max v(va) from=2.75u to=53.3u
meas tran va_low min v(va) from=2.75u to=53.3u
meas tran s_high max v(pdin) from=2.75u to=53.3u
meas tran s_low min v(pdin) from=2.75u to=53.3u
meas tran plate_a_high max v(xcolumn.xafe.xcore.plate_a) from=2.75u to=53.3u
meas tran plate_a_low min v(xcolumn.xafe.xcore.plate_a) from=2.75u to=53.3u
meas tran plate_b_high max v(xcolumn.xafe.xcore.plate_b) from=2.75u to=53.3u
meas tran plate_b_low min v(xcolumn.xafe.xcore.plate_b) from=2.75u to=53.3u
let lows = vector(4)
let lows[0] = va_low
let lows[1] = s_low
let lows[2] = plate_a_low
let lows[3] = plate_b_low
let highs = vector(4)
let highs[0] = va_high
let highs[1] = s_high
let highs[2] = plate_a_high
let highs[3] = plate_b_high
let from_vss = vecmin(lows)
let from_vdd = vecmin(v(vdda)) - vecmax(highs)
let headroom_v = from_vss
if from_vdd < from_vss
  let headroom_v = from_vdd
end
echo "headroom_v = $&headroom_v"

wrdata olf.dat clk_src ready olf

* charge from the photodiode (source and junction), then a 1 ns grid for the count check
let charge = integ(vsense#branch)
let vs = v(xcolumn.vrefp) - v(xcolumn.vmid)
linearize clk_src va xcolumn.vmid vs charge ready ovf count0 count1 count2 count3 count4 count5 count6 count7 count8 count9
wrdata ramp.dat clk_src va xcolumn.vmid vs charge ready ovf count0 count1 count2 count3 count4 count5 count6 count7 count8 count9
.endc
.end
