mimtally wake: power-down release to ready, with the bias and the reset integrator settled
.include column.spice
* the KLU sparse solver: run side by side at tt, the step bench took 48 s of CPU with it and
* 65 s with the default solver, its figures within 0.003 % of a packet and 0.01 ns
.options klu

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* two releases in one transient. The first follows 3 us of power-down and comes 100 ns after
* a rising edge, so ready comes at the fifth falling edge. The second follows 1.65 us of
* power-down, enough for nbias and the iref pin to reach their power-down levels, and comes
* 4 ns before a falling edge, the shortest reset; never exactly on the edge, which is a race
vclk clk_src 0 pulse(0 {vddd} 0 1n 1n 249n 500n)
vpd pd_src 0 pwl(0 0 5n 0 6n {vddd} 3.1u {vddd} 3.101u 0 6.1u 0 6.101u {vddd} 7.746u {vddd} 7.747u 0)

* dark photodiode
vsense pdin photodiode 0
xphoto 0 photodiode sky130_fd_pr__diode_pw2nd_05v5 area=527 perim=92

xcolumn vdda vddd 0 clk_src pd_src pdin va clk pd up dn over rst dump_up dump_dn column

.include controller.spice

.control
set num_threads=1
save clk_src pd_src rst ready olf va xcolumn.xafe.nbias xcolumn.iref

tran 5n 10.1u
rusage time

* scripts/wake_figures.py judges va by its spread over the sample instants of the last three
* clocks in reset, at most 1 mV. va after rst falls is never judged, since the dark current
* moves it, so an unsettled va adds 5 us a mV of spread to the time to ready.
wrdata wake.dat clk_src pd_src rst ready va xcolumn.xafe.nbias xcolumn.iref
wrdata olf.dat clk_src ready olf
.endc
.end
