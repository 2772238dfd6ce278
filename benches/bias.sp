mimtally bias: reference diode, power-down and wake-up

.include ../cells/bias.spice

.param tpd = 2u
* the macro's reference current, 2 uA, 10% either way
.param iref=2u

vdda vdda 0 {vdd}
vss vss 0 0
vpd pd 0 pwl(0 {vdd} {tpd} {vdd} {tpd+1n} 0)

* sensor reference mirror on its own supply
vsen vsen 0 1.8
isen nsen 0 {iref}
xsen1 nsen nsen vsen vsen sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsen2 irefm nsen vsen vsen sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
viref irefm iref 0

xdut vdda vss iref pd nbias bias

* ota tail (k = 14) and second-stage (k = 22) sinks, as in cells/ota.spice
vload nload 0 0.5
xtail nload nbias vss vss sky130_fd_pr__nfet_01v8 w=56 l=2 nf=1 ad=16.24 as=16.24 pd=112.58 ps=112.58
xstage nload nbias vss vss sky130_fd_pr__nfet_01v8 w=88 l=2 nf=1 ad=25.52 as=25.52 pd=176.58 ps=176.58
cwire nbias 0 50f

.control
set num_threads=1
tran 1n 5u 0 2n
linearize v(nbias) v(iref) i(vdda) i(viref)

* power-down current, last microsecond before the release
let window = time ge 1u and time lt 2u
let ipd = (i(viref) - i(vdda)) * window
let bias_pd_na = mean(ipd) / mean(window) * 1e9

* final values and the last time nbias is 1 mV off
let last = length(time) - 1
let nbias_v = v(nbias)[last]
let iref_pin_v = v(iref)[last]
let off = abs(v(nbias) - nbias_v) gt 1m
let bias_settle_us = (vecmax(off * time) - 2u) * 1e6

echo "nbias_v = $&nbias_v"
echo "iref_pin_v = $&iref_pin_v"
echo "bias_settle_us = $&bias_settle_us"
echo "bias_pd_na = $&bias_pd_na"
.endc
.end
