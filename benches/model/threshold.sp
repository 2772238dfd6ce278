mimtally model parameters: strobe instant and both comparator thresholds at a given slope of va
.include ../column.spice
* a bisection to 0.1 mV on nodes near 1.2 V needs reltol below the default 1e-3
.options reltol=1e-4

* the slope of va at the ramp's end current, 60 nA on about 425 fF; the model bench sets it
* from the charge gain of its corner
.param slope=0.141e6

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* references as in the column; no power-down, no reset, no dumps
vrefp_source vrefp_s 0 1.2
rrefp vrefp_s vrefp 1k
crefp vrefp 0 10p
vrefn_source vrefn_s 0 0.6
rrefn vrefn_s vrefn 1k
crefn vrefn 0 10p
vclk clk_src 0 pulse(0 {vddd} 20n 1n 1n 249n 500n)
xclk_buffer clk_src 0 0 vddd vddd clk sky130_fd_sc_hd__buf_2
vlow low 0 0

* phases and both comparators as in the afe; va comes from a source through the ota's output
* resistance instead of the core, as a ramp that passes level + off at the strobe instant with
* the given slope. The first strobe after the operating point decides, at about 30 ns.
* The core is left out to keep the bisection short, so the switch lines p_* are unloaded. The
* strobe has its own gate, and at tt it rose 10.8 ns after the clock here against 11 ns in the
* phases bench with its estimated switch loads; a nanosecond moves a threshold by 0.14 mV at
* the ramp's end slope.
xphases vdda 0 clk low low low low p_pre p_as p_am p_bm p_bs strobe phases
xadc va 0 sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
vlevel level 0 1.2
voff off 0 0
vslope slope 0 0
vat at 0 30n
bsource va_source 0 v = v(level) + v(off) + v(slope) * (time - v(at))
rsource va_source va 5k
xup vdda 0 strobe low va vrefp up comparator
xdn vdda 0 strobe low vrefn va dn comparator
xup_load up 0 0 vddd vddd up_logic sky130_fd_sc_hd__buf_2
xdn_load dn 0 0 vddd vddd dn_logic sky130_fd_sc_hd__buf_2

* the slope of va, a source for the control block to read
vslope_given slope_given 0 {slope}

.control
set num_threads=1
save vdda vddd slope_given clk_src strobe va up dn
op
let half_clock = v(vddd) / 2
let half = v(vdda) / 2
let rising = v(slope_given)
set half_clock = "$&half_clock"
set threshold = "$&half"
set rising = "$&rising"
echo "slope_v_per_s = $rising"

* strobe instant: the rising edge of clk_src at 20 ns, against the strobe's
tran 0.1n 50n 0 0.5n
meas tran clock_rise when v(clk_src)=$half_clock rise=1
meas tran strobe_rise when v(strobe)=$threshold rise=1
let strobe_ns = (strobe_rise - clock_rise) * 1e9
echo "strobe_ns = $&strobe_ns"
set strobe_rise = "$&strobe_rise"
alter vat dc = $strobe_rise

* nine single decisions from -25 to +25 mV find where va at the strobe instant turns the
* comparator, to 0.1 mV: 1 the up comparator with va rising at the given slope, 2 the same
* with va still, 3 the down comparator with va still. The slope moves the up threshold by
* the slope times the comparator's decision delay, which the model adds to the strobe instant
foreach run 1 2 3
  if $run eq 1
    alter vlevel dc = 1.2
    alter vslope dc = $rising
  end
  if $run eq 2
    alter vslope dc = 0
  end
  if $run eq 3
    alter vlevel dc = 0.6
  end
  set low = -25m
  set high = 25m
  repeat 9
    let middle = ($low + $high) / 2
    set middle = "$&middle"
    alter voff dc = $middle
    tran 0.1n 50n 0 0.5n
    if $run eq 3
      let decided = v(dn)[length(v(dn)) - 1] lt $threshold
    else
      let decided = v(up)[length(v(up)) - 1] gt $threshold
    end
    if decided
      set high = $middle
    else
      set low = $middle
    end
  end
  let found = ($low + $high) / 2
  set found = "$&found"
  alter voff dc = $found
  tran 0.1n 50n 0 0.5n
  meas tran va_at find v(va) at=$strobe_rise
  echo "threshold_$run = $&va_at"
  echo "bound_$run = $found"
end
.endc
.end
