mimtally loop: phase margin of the integrator loop with its real loads, opened at the ota output
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../cells/bias.spice
.include ../cells/core.spice
.include ../cells/comparator.spice
.include ../cells/overload.spice

.param inject_v=1 inject_i=0 plate_a_on=0 plate_b_on=0 reset_on=0
* the macro's reference current, 2 uA, 10% either way
.param iref=2u

vdda vdda 0 {vdd}

* references through 1 kohm with 10 pF
vmid_source vmid_s 0 0.9
rmid vmid_s vmid 1k
cmid vmid 0 10p
vrefp_source vrefp_s 0 1.2
rrefp vrefp_s vrefp 1k
crefp vrefp 0 10p
vrefn_source vrefn_s 0 0.6
rrefn vrefn_s vrefn 1k
crefn vrefn 0 10p

* iref from a kit pmos mirror into the bias cell
vmirror vmirror 0 1.8
ireference mirror_gate 0 {iref}
xmirror_in mirror_gate mirror_gate vmirror vmirror sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmirror_out iref mirror_gate vmirror vmirror sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbias vdda 0 iref 0 nbias bias

* the core, opened between its ota_out (x) and va ports: Tian's double injection
xcore vdda 0 vmid vrefp vrefn s va x nbias 0 rst p_pre p_as p_am p_bm p_bs core
vinject va x dc 0 ac {inject_v}
iinject 0 x dc 0 ac {inject_i}

* phases held: plate a on s with plate b on vmid as in an up dump, plate b on s with plate a
* on vmid as in a down dump, or every switch open; reset switch closed or open
vrst rst 0 {reset_on*vdd}
vpre p_pre 0 0
vas p_as 0 {plate_a_on*vdd}
vam p_am 0 {plate_b_on*vdd}
vbm p_bm 0 {plate_a_on*vdd}
vbs p_bs 0 {plate_b_on*vdd}

* a dc path for s while cf alone closes the loop; 10 Mohm is 0.4% of cf's admittance at 10 MHz
rdc va s 10meg

* photodiode junction, adc input, both comparators and the overload detector on va
xphoto 0 s sky130_fd_pr__diode_pw2nd_05v5 area=527 perim=92
xadc va 0 sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
vstrobe strobe 0 0
xup vdda 0 strobe 0 va vrefp up comparator
xdn vdda 0 strobe 0 vrefn va dn comparator
xup_load up 0 0 vdda vdda up_logic sky130_fd_sc_hd__buf_2
xdn_load dn 0 0 vdda vdda dn_logic sky130_fd_sc_hd__buf_2
xover vdda 0 strobe 0 va vmid vrefp vrefn over overload
xover_load over 0 0 vdda vdda over_logic sky130_fd_sc_hd__buf_2

* a second core with only its reset switch closed and 1 mV across it at 0.9 V; its ota
* output is left on its own port, so only the switch carries the current
xswitch vdda 0 vmid vrefp vrefn s_test va_test switch_ota_out nbias 0 vdda 0 0 0 0 0 core
vs_test s_test 0 0.9
vva_test va_test 0 0.901

.control
set num_threads=1

op
let reset_switch_ohm = 1e-3/abs(i(vva_test))
echo "reset_switch_ohm = $&reset_switch_ohm"

* four loops: every switch open, plate a on s, plate b on s, reset switch closed
* loop gain T = (tv ti - 1)/(tv + ti + 2): tv = -v(x)/v(va) under voltage injection,
* ti = -(1 + i(vinject))/i(vinject) under 1 A of current injection at x

alterparam plate_a_on=0
alterparam plate_b_on=0
alterparam reset_on=0
reset
ac dec 20 100k 1g
alterparam inject_v=0
alterparam inject_i=1
reset
ac dec 20 100k 1g
let tv = -ac1.v(x)/ac1.v(va)
let ti = -(1 + i(vinject))/i(vinject)
let loop_open = (tv*ti - 1)/(tv + ti + 2)
let phase_open = 180/pi*cph(loop_open)
meas ac ugf_open when vdb(loop_open)=0
meas ac phase_at_ugf_open find phase_open when vdb(loop_open)=0

alterparam inject_v=1
alterparam inject_i=0
alterparam plate_a_on=1
reset
ac dec 20 100k 1g
alterparam inject_v=0
alterparam inject_i=1
reset
ac dec 20 100k 1g
let tv = -ac3.v(x)/ac3.v(va)
let ti = -(1 + i(vinject))/i(vinject)
let loop_plate_a = (tv*ti - 1)/(tv + ti + 2)
let phase_plate_a = 180/pi*cph(loop_plate_a)
meas ac ugf_plate_a when vdb(loop_plate_a)=0
meas ac phase_at_ugf_plate_a find phase_plate_a when vdb(loop_plate_a)=0

alterparam inject_v=1
alterparam inject_i=0
alterparam plate_a_on=0
alterparam plate_b_on=1
reset
ac dec 20 100k 1g
alterparam inject_v=0
alterparam inject_i=1
reset
ac dec 20 100k 1g
let tv = -ac5.v(x)/ac5.v(va)
let ti = -(1 + i(vinject))/i(vinject)
let loop_plate_b = (tv*ti - 1)/(tv + ti + 2)
let phase_plate_b = 180/pi*cph(loop_plate_b)
meas ac ugf_plate_b when vdb(loop_plate_b)=0
meas ac phase_at_ugf_plate_b find phase_plate_b when vdb(loop_plate_b)=0

alterparam inject_v=1
alterparam inject_i=0
alterparam plate_b_on=0
alterparam reset_on=1
reset
ac dec 20 100k 1g
alterparam inject_v=0
alterparam inject_i=1
reset
ac dec 20 100k 1g
let tv = -ac7.v(x)/ac7.v(va)
let ti = -(1 + i(vinject))/i(vinject)
let loop_reset = (tv*ti - 1)/(tv + ti + 2)
let phase_reset = 180/pi*cph(loop_reset)
meas ac ugf_reset when vdb(loop_reset)=0
meas ac phase_at_ugf_reset find phase_reset when vdb(loop_reset)=0

* pm and loop_bw: the least of the three integrating configurations
let pm_open_deg = 180 + ac2.phase_at_ugf_open
let pm_plate_a_deg = 180 + ac4.phase_at_ugf_plate_a
let pm_plate_b_deg = 180 + ac6.phase_at_ugf_plate_b
let bw_open_mhz = ac2.ugf_open/1e6
let bw_plate_a_mhz = ac4.ugf_plate_a/1e6
let bw_plate_b_mhz = ac6.ugf_plate_b/1e6
let pm_deg = pm_open_deg
if pm_plate_a_deg < pm_deg
  let pm_deg = pm_plate_a_deg
end
if pm_plate_b_deg < pm_deg
  let pm_deg = pm_plate_b_deg
end
let loop_bw_mhz = bw_open_mhz
if bw_plate_a_mhz < loop_bw_mhz
  let loop_bw_mhz = bw_plate_a_mhz
end
if bw_plate_b_mhz < loop_bw_mhz
  let loop_bw_mhz = bw_plate_b_mhz
end
let pm_reset_deg = 180 + ac8.phase_at_ugf_reset
echo "pm_open_deg = $&pm_open_deg"
echo "pm_plate_a_deg = $&pm_plate_a_deg"
echo "pm_plate_b_deg = $&pm_plate_b_deg"
echo "loop_bw_open_mhz = $&bw_open_mhz"
echo "loop_bw_plate_a_mhz = $&bw_plate_a_mhz"
echo "loop_bw_plate_b_mhz = $&bw_plate_b_mhz"
echo "pm_deg = $&pm_deg"
echo "pm_reset_deg = $&pm_reset_deg"
echo "loop_bw_mhz = $&loop_bw_mhz"
.endc
.end
