mimtally wake: power-down release to ready, with the bias and the reset integrator settled
.include column.spice
* the KLU sparse solver: run side by side at tt, the step bench took 48 s of CPU with it and
* 65 s with the default solver, its figures within 0.003 % of a packet and 0.01 ns
.options klu

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* pd held 3 us, released 100 ns after a rising edge; ready comes at the fourth falling edge
vclk clk_src 0 pulse(0 {vddd} 0 1n 1n 249n 500n)
vpd pd_src 0 pwl(0 0 5n 0 6n {vddd} 3.1u {vddd} 3.101u 0)

* dark photodiode
vsense pdin photodiode 0
xphoto 0 photodiode sky130_fd_pr__diode_pw2nd_05v5 area=527 perim=92

xcolumn vdda vddd 0 clk_src pd_src pdin va clk pd up dn rst dump_up dump_dn column

.include controller.spice

.control
set num_threads=1
save va rst ready pd_src xcolumn.iref xcolumn.xafe.nbias
tran 5n 8u

meas tran pd_fall when v(pd_src)=0.8 fall=1
meas tran ready_rise when v(ready)=0.5 rise=1 from=$&pd_fall
meas tran rst_fall when v(rst)=0.8 fall=1 from=$&pd_fall

* bias: the last time nbias is more than 1 mV from its final value
meas tran nbias_final find v(xcolumn.xafe.nbias) at=7.9u
let nbias_error = abs(v(xcolumn.xafe.nbias) - nbias_final)
meas tran nbias_settled when nbias_error=1e-3 cross=last

* integrator: va within 1 mV of its reset value, judged while rst is still high
let va_reference_time = rst_fall - 5e-9
meas tran va_reset find v(va) at=$&va_reference_time
let va_error = abs(v(va) - va_reset)
meas tran va_settled when va_error=1e-3 cross=last from=$&pd_fall to=$&va_reference_time

* the iref pin in power-down and after release
meas tran iref_pin_pd_v find v(xcolumn.iref) at=3u
meas tran iref_pin_v find v(xcolumn.iref) at=7.9u
let iref_error = abs(v(xcolumn.iref) - iref_pin_v)
meas tran iref_settled when iref_error=1e-3 cross=last

let wake_us = ready_rise
if nbias_settled > wake_us
  let wake_us = nbias_settled
end
if va_settled > wake_us
  let wake_us = va_settled
end
let wake_us = (wake_us - pd_fall) * 1e6
let ready_us = (ready_rise - pd_fall) * 1e6
let bias_settle_us = (nbias_settled - pd_fall) * 1e6
let va_settle_us = (va_settled - pd_fall) * 1e6
let iref_settle_us = (iref_settled - pd_fall) * 1e6
echo "ready_us = $&ready_us"
echo "bias_settle_us = $&bias_settle_us"
echo "va_settle_us = $&va_settle_us"
echo "iref_settle_us = $&iref_settle_us"
echo "wake_us = $&wake_us"
.endc
.end
