mimtally power: active vdda power at 60 nA, and vdda plus iref current in power-down
.include column.spice
* the KLU sparse solver: run side by side at tt, the step bench took 48 s of CPU with it and
* 65 s with the default solver, its figures within 0.003 % of a packet and 0.01 ns
.options klu

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* 9.6 us in power-down with the clock running, then release, ready at the fifth falling edge
* (11.75 us), and 20 counted clocks
vclk clk_src 0 pulse(0 {vddd} 0 1n 1n 249n 500n)
vpd pd_src 0 pwl(0 0 5n 0 6n {vddd} 9.6u {vddd} 9.601u 0)

* 60 nA from ready on
vsense pdin photodiode 0
iphoto photodiode 0 pwl(0 0 11.75u 0 11.76u 60n)
xphoto 0 photodiode sky130_fd_pr__diode_pw2nd_05v5 area=527 perim=92

xcolumn vdda vddd 0 clk_src pd_src pdin va clk pd up dn over rst dump_up dump_dn column

.include controller.spice

.control
set num_threads=1
save vdda vdda#branch v.xcolumn.viref_sense#branch clk_src ready olf count0 count1 count2
tran 5n 23u

* power-down: 2 us ending 0.1 us before the release
meas tran vdda_pd_current avg vdda#branch from=7.5u to=9.5u
meas tran iref_pd_current avg v.xcolumn.viref_sense#branch from=7.5u to=9.5u
let pd_ua = (-vdda_pd_current + iref_pd_current) * 1e6
echo "pd_ua = $&pd_ua"

* active: 20 clocks after ready, counting
meas tran vdda_active_current avg vdda#branch from=12.75u to=22.75u
meas tran vdda_volts find v(vdda) at=12.75u
let active_uw = -vdda_active_current * vdda_volts * 1e6
echo "active_uw = $&active_uw"

wrdata olf.dat clk_src ready olf
.endc
.end
