mimtally phases: precharge, dump and strobe timing

.include ../cells/phases.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vss vss 0 0

* clock, 2 mhz, rising at 100 ns
vclk clk_src 0 pulse(0 {vddd} 100n 1n 1n 249n 500n)
xclkbuf clk_src 0 0 vddd vddd clk sky130_fd_sc_hd__buf_4

* controller outputs, 2 ns after each falling edge
* windows: rst with up, up, down, both, up, rst with down, down, none
vrst rst_src 0 pwl(0n {vddd} 852n {vddd} 853n 0 2852n 0 2853n {vddd} 3352n {vddd} 3353n 0)
vdump_up dump_up_src 0 pwl(0n 0 352n 0 353n {vddd} 1352n {vddd} 1353n 0 1852n 0 1853n {vddd} 2852n {vddd} 2853n 0)
vdump_dn dump_dn_src 0 pwl(0n 0 1352n 0 1353n {vddd} 2352n {vddd} 2353n 0 2852n 0 2853n {vddd} 3852n {vddd} 3853n 0)
xrstbuf rst_src 0 0 vddd vddd rst sky130_fd_sc_hd__buf_2
xupbuf dump_up_src 0 0 vddd vddd dump_up sky130_fd_sc_hd__buf_2
xdnbuf dump_dn_src 0 0 vddd vddd dump_dn sky130_fd_sc_hd__buf_2

* power-down from 3.7 us, clock still running
vpd pd 0 pwl(0 0 3700n 0 3701n {vdd})

xdut vdda vss clk pd rst dump_up dump_dn p_pre p_as p_am p_bm p_bs strobe phases

* transmission gate load: local complement inverter, gate and wire
.subckt tg_load in vdda vss
xp inb in vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn inb in vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
cgate in vss 8f
cwire in vss 20f
cgateb inb vss 10f
.ends tg_load
xlpre p_pre vdda vss tg_load
xlas p_as vdda vss tg_load
xlam p_am vdda vss tg_load
xlbm p_bm vdda vss tg_load
xlbs p_bs vdda vss tg_load

* two comparator clock inputs and wire
cstrobe strobe vss 30f
cstrobew strobe vss 20f
* the overload detector's first long-l stage and enable nor (about 25 fF of gate), and wire
cstrobeo strobe vss 35f

.control
set num_threads=1
tran 10p 5200n 0 0.2n
linearize v(clk) v(pd) v(vdda) v(p_pre) v(p_as) v(p_am) v(p_bm) v(p_bs) v(strobe) i(vdda)

let last = length(time) - 1
let tt = time[1,last]
let half = v(vdda)[0] / 2
let low = v(vdda)[0] / 10
let never = 1

* edges at 50 %
let on = v(clk) gt half
let clk_up = (on[1,last] - on[0,last-1]) gt 0
let clk_dn = (on[1,last] - on[0,last-1]) lt 0
let on = v(p_pre) gt half
let pre_up = (on[1,last] - on[0,last-1]) gt 0
let on = v(strobe) gt half
let st_up = (on[1,last] - on[0,last-1]) gt 0
let on = v(p_as) gt half
let as_up = (on[1,last] - on[0,last-1]) gt 0
let as_dn = (on[1,last] - on[0,last-1]) lt 0
let on = v(p_am) gt half
let am_up = (on[1,last] - on[0,last-1]) gt 0
let am_dn = (on[1,last] - on[0,last-1]) lt 0
let on = v(p_bs) gt half
let bs_up = (on[1,last] - on[0,last-1]) gt 0
let bs_dn = (on[1,last] - on[0,last-1]) lt 0

* every active clock: dump fall, then precharge and strobe rise; falling edge to dump rise
let t_no_ns = 1e9
let t_no_max_ns = 0
let strobe_margin_ns = 1e9
let window_margin_ns = 1e9
let dumps = 0
let cycle = 0
while cycle lt 8
  let t0 = 100n + cycle * 500n
  let mask = clk_up * (tt gt t0) * (tt lt t0 + 100n)
  let t_rise = vecmin(mask * tt + (1 - mask) * never)
  let mask = clk_dn * (tt gt t0 + 200n) * (tt lt t0 + 300n)
  let t_fall = vecmin(mask * tt + (1 - mask) * never)

  let mask = ((as_dn + am_dn + bs_dn) gt 0) * (tt gt t_rise) * (tt lt t_rise + 100n)
  let dump_fall = vecmax(mask * tt)
  let mask = pre_up * (tt gt t_rise) * (tt lt t_rise + 100n)
  let pre_rise = vecmin(mask * tt + (1 - mask) * never)
  let mask = st_up * (tt gt t_rise) * (tt lt t_rise + 100n)
  let st_rise = vecmin(mask * tt + (1 - mask) * never)
  if dump_fall gt 0
    let t_no = (pre_rise - dump_fall) * 1e9
    let strobe_margin = (st_rise - dump_fall) * 1e9
    if t_no lt t_no_ns
      let t_no_ns = t_no
    end
    if t_no gt t_no_max_ns
      let t_no_max_ns = t_no
    end
    if strobe_margin lt strobe_margin_ns
      let strobe_margin_ns = strobe_margin
    end
  end

  let mask = ((as_up + am_up + bs_up) gt 0) * (tt gt t_fall) * (tt lt t_fall + 200n)
  let dump_rise = vecmin(mask * tt + (1 - mask) * never)
  if dump_rise lt never
    let dumps = dumps + 1
    let window_margin = (dump_rise - t_fall) * 1e9
    if window_margin lt window_margin_ns
      let window_margin_ns = window_margin
    end
  end
  let cycle = cycle + 1
end

* switches that must never conduct together, above 10 %
let pre = v(p_pre) gt low
let as = v(p_as) gt low
let am = v(p_am) gt low
let bm = v(p_bm) gt low
let bs = v(p_bs) gt low
let st = v(strobe) gt low
let phases_overlap = vecmax(pre * as) + vecmax(pre * am) + vecmax(pre * bs) + vecmax(as * am) + vecmax(as * bs) + vecmax(bm * am) + vecmax(bm * bs) + vecmax(st * as) + vecmax(st * am) + vecmax(st * bs)

* power over six active clocks, and over two in power-down
let active = (time ge 600n) * (time lt 3600n)
let phases_power_uw = -mean(i(vdda) * active) / mean(active) * v(vdda)[0] * 1e6
let asleep = (time ge 4200n) * (time lt 5200n)
let phases_pd_na = -mean(i(vdda) * asleep) / mean(asleep) * 1e9
let phases_pd_outputs = vecmax(pre * asleep) + vecmax(as * asleep) + vecmax(am * asleep) + vecmax(bm * asleep) + vecmax(bs * asleep) + vecmax(st * asleep)

echo "phases_dumps = $&dumps"
echo "t_no_ns = $&t_no_ns"
echo "t_no_max_ns = $&t_no_max_ns"
echo "strobe_margin_ns = $&strobe_margin_ns"
echo "window_margin_ns = $&window_margin_ns"
echo "phases_overlap = $&phases_overlap"
echo "phases_pd_outputs = $&phases_pd_outputs"
echo "phases_power_uw = $&phases_power_uw"
echo "phases_pd_na = $&phases_pd_na"
.endc
.end
