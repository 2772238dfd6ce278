mimtally model parameters: the integrator's feedback factor with the packet's plate a on s
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../../cells/bias.spice
.include ../../cells/core.spice
.include ../../cells/comparator.spice
.include ../../cells/overload.spice

vdda vdda 0 {vdd}
.param iref=2u

* references, reference current and loads on va as in the noise bench
vmid_source vmid_s 0 0.9
rmid vmid_s vmid 1k
cmid vmid 0 10p
vrefp_source vrefp_s 0 1.2
rrefp vrefp_s vrefp 1k
crefp vrefp 0 10p
vrefn_source vrefn_s 0 0.6
rrefn vrefn_s vrefn 1k
crefn vrefn 0 10p

vmirror vmirror 0 1.8
ireference mirror_gate 0 {iref}
xmirror_in mirror_gate mirror_gate vmirror vmirror sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmirror_out iref mirror_gate vmirror vmirror sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbias vdda 0 iref 0 nbias bias

* dump up held: plate a on s, plate b on vmid. The ota's output reaches va through a
* source that injects the test voltage, so s sees va only through what feeds back from it
xcore vdda 0 vmid vrefp vrefn s va ota_out nbias 0 0 0 vdda 0 vdda 0 core
vinject va ota_out dc 0 ac 1
rdc va s 10meg noisy=0

xphoto 0 s sky130_fd_pr__diode_pw2nd_05v5 area=527 perim=92
xadc va 0 sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
vstrobe strobe 0 0
xup vdda 0 strobe 0 va vrefp up comparator
xdn vdda 0 strobe 0 vrefn va dn comparator
xup_load up 0 0 vdda vdda up_logic sky130_fd_sc_hd__buf_2
xdn_load dn 0 0 vdda vdda dn_logic sky130_fd_sc_hd__buf_2
xover vdda 0 strobe 0 va vmid vrefp vrefn over overload
xover_load over 0 0 vdda vdda over_logic sky130_fd_sc_hd__buf_2

.control
set num_threads=1
* 1 MHz: far above the 10 Mohm's corner with cf (40 kHz), far below the poles of s
ac lin 1 1meg 1meg
let ratio = v(s) / v(va)
let beta = real(ratio)
let beta_imag = imag(ratio)
echo "beta = $&beta"
echo "beta_imag = $&beta_imag"
.endc
.end
