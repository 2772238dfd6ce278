comparator testbench: delay, kickback, offset, power and power-down current

.include ../cells/comparator.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* 1 mV decisions on nodes near 1.2 V need reltol well below the default 1e-3
.options reltol=1e-4

.include comparators.spice

.control
set num_threads=1
define worst(a, b) (a + b + abs(a - b)) / 2

* offset first, by a binary search over twelve single decisions from -25 to +25 mV
* (about 5 sigma of the mismatch offset), to 12 uV. Every step starts from an operating
* point with the strobe low. The bounds are kept in shell variables because each tran
* opens a new plot. A threshold outside the span ends at a bound and fails the row.
* the supply, for the output threshold
op
let half = v(vddu) / 2
set threshold = "$&half"
set lou = -25m
set hiu = 25m
set lod = -25m
set hid = 25m
alter vpdsel dc = 0
alter vpatsel dc = 0
repeat 12
  let midu = ($lou + $hiu) / 2
  let midd = ($lod + $hid) / 2
  set midu = "$&midu"
  set midd = "$&midd"
  alter vosu dc = $midu
  alter vosd dc = $midd
  tran 0.1n 245n 0 1n
  let endu = v(outu)[length(v(outu)) - 1]
  let endd = v(outd)[length(v(outd)) - 1]
  if endu gt $threshold
    set hiu = $midu
  else
    set lou = $midu
  end
  if endd gt $threshold
    set hid = $midd
  else
    set lod = $midd
  end
end

* osu and osd both add to inp - inn, so each midpoint is that comparator's offset
let offset_hi = ($lou + $hiu) / 2
let offset_lo = ($lod + $hid) / 2
let cmp_offset_mv = worst(abs(offset_hi), abs(offset_lo)) * 1e3
let cmp_offset_hi_mv = offset_hi * 1e3
let cmp_offset_lo_mv = offset_lo * 1e3
echo "cmp_offset_mv = $&cmp_offset_mv"
echo "cmp_offset_hi_mv = $&cmp_offset_hi_mv"
echo "cmp_offset_lo_mv = $&cmp_offset_lo_mv"

* the main run decides at each comparator's own threshold plus or minus 1 mV
alter vosu dc = $&offset_hi
alter vosd dc = $&offset_lo
alter vpdsel dc = 1
alter vpatsel dc = 1

* main run: power-down, wake, then one decision a cycle
tran 0.1n 5270n 0 1n
let half = v(vddu)[0] / 2
let vsupply = v(vddu)[0]

* delay, strobe at 50 % to output at 50 %
* cycles 3 to 6 are plain 1 mV decisions, 8 and 10 follow a 200 mV overload
* a measure that fails keeps this 1 s, so a missed decision cannot pass
let du3 = 1
let du4 = 1
let du5 = 1
let du6 = 1
let du8 = 1
let du10 = 1
let dd3 = 1
let dd4 = 1
let dd5 = 1
let dd6 = 1
let dd8 = 1
let dd10 = 1
meas tran du3 trig v(clk) val=half td=1500n rise=1 targ v(outu) val=half td=1500n fall=1
meas tran du4 trig v(clk) val=half td=2000n rise=1 targ v(outu) val=half td=2000n rise=1
meas tran du5 trig v(clk) val=half td=2500n rise=1 targ v(outu) val=half td=2500n fall=1
meas tran du6 trig v(clk) val=half td=3000n rise=1 targ v(outu) val=half td=3000n rise=1
meas tran du8 trig v(clk) val=half td=4000n rise=1 targ v(outu) val=half td=4000n rise=1
meas tran du10 trig v(clk) val=half td=5000n rise=1 targ v(outu) val=half td=5000n fall=1
meas tran dd3 trig v(clk) val=half td=1500n rise=1 targ v(outd) val=half td=1500n fall=1
meas tran dd4 trig v(clk) val=half td=2000n rise=1 targ v(outd) val=half td=2000n rise=1
meas tran dd5 trig v(clk) val=half td=2500n rise=1 targ v(outd) val=half td=2500n fall=1
meas tran dd6 trig v(clk) val=half td=3000n rise=1 targ v(outd) val=half td=3000n rise=1
meas tran dd8 trig v(clk) val=half td=4000n rise=1 targ v(outd) val=half td=4000n rise=1
meas tran dd10 trig v(clk) val=half td=5000n rise=1 targ v(outd) val=half td=5000n fall=1
let delay_hi = worst(worst(worst(du3, du4), worst(du5, du6)), worst(du8, du10))
let delay_lo = worst(worst(worst(dd3, dd4), worst(dd5, dd6)), worst(dd8, dd10))

* kickback after wake-up, va-like inputs and references
let awake = v(win) * (time gt 1000n)
let kick_up = v(inpu) - v(inpuc)
let kick_dn = v(innd) - v(inndc)
let cmp_kick_up_mv = vecmax(awake * abs(kick_up)) * 1e3
let cmp_kick_dn_mv = vecmax(awake * abs(kick_dn)) * 1e3
let kick_ref = vecmax(awake * worst(abs(v(innu) - v(refp)), abs(v(inpd) - v(refn))))

* supply current, four active cycles and one power-down cycle
meas tran iau avg i(vddu) from=1500n to=3500n
meas tran iad avg i(vddn) from=1500n to=3500n
meas tran ipu avg i(vddu) from=100n to=600n
meas tran ipd avg i(vddn) from=100n to=600n
let asleep = time lt 600n
let pd_out = vecmax(asleep * worst(v(outu), v(outd)))

let cmp_delay_ns = worst(delay_hi, delay_lo) * 1e9
let cmp_delay_hi_ns = delay_hi * 1e9
let cmp_delay_lo_ns = delay_lo * 1e9
let cmp_kick_ref_mv = kick_ref * 1e3
let cmp_power_uw = worst(-iau, -iad) * vsupply * 1e6
let cmp_pd_na = worst(-ipu, -ipd) * 1e9
let cmp_pd_out_mv = pd_out * 1e3
echo "cmp_delay_ns = $&cmp_delay_ns"
echo "cmp_delay_hi_ns = $&cmp_delay_hi_ns"
echo "cmp_delay_lo_ns = $&cmp_delay_lo_ns"
echo "cmp_kick_ref_mv = $&cmp_kick_ref_mv"
echo "cmp_power_uw = $&cmp_power_uw"
echo "cmp_pd_na = $&cmp_pd_na"
echo "cmp_pd_out_mv = $&cmp_pd_out_mv"
echo "cmp_kick_up_mv = $&cmp_kick_up_mv"
echo "cmp_kick_dn_mv = $&cmp_kick_dn_mv"

.endc

.end
