ota: gain, offset, loop gain, supply and power-down current
.include ../cells/ota.spice

* the offset is tens of uV at 0.9 V, below the default reltol of 1e-3
.options reltol=1e-5

* the macro's reference current, 2 uA, 10% either way
.param iref=2u

* every instance has its own nbias, made as the bias block will make it
.subckt nbias_gen vdda vss nbias pd pdb
ireference pref vss {iref}
xmp1 pref pref vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp2 nbias pref vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmd nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsp pref pdb vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsn nbias pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends nbias_gen

vdd vdda 0 {vdd}
vmid vmid 0 0.9
von pdon 0 0
voff pdoff 0 {vdd}

* dc gain at out = 0.9, 0.45 and 1.35 V, the middle and the ends of va's swing
* the inductor closes the loop at dc only, so inn sits near vmid and out at vmid minus the shift
xb1 vdda 0 nb1 pdon pdoff nbias_gen
xg1 vdda 0 vmid g1n g1o nb1 pdon ota
lg1 g1o g1f 1e9
cg1 g1f 0 1
vg1 g1n g1f dc 0 ac 1
cg1l g1o 0 290f
xb2 vdda 0 nb2 pdon pdoff nbias_gen
xg2 vdda 0 vmid g2n g2o nb2 pdon ota
lg2 g2o g2f 1e9
cg2 g2f 0 1
vg2 g2n g2f dc 0.45 ac 1
cg2l g2o 0 290f
xb3 vdda 0 nb3 pdon pdoff nbias_gen
xg3 vdda 0 vmid g3n g3o nb3 pdon ota
lg3 g3o g3f 1e9
cg3 g3f 0 1
vg3 g3n g3f dc -0.45 ac 1
cg3l g3o 0 290f

* systematic offset, unity feedback
xb4 vdda 0 nb4 pdon pdoff nbias_gen
xf vdda 0 vmid fo fo nb4 pdon ota
cfl fo 0 290f

* integrating loop, Cp on (xa) and off (xc)
* Middlebrook double injection at the ota output pin, with vpa in series and ipa into the load side,
* keeps the real loading on both sides of the break. The inductor only sets the dc point.
xb5 vdda 0 nb5 pdon pdoff nbias_gen
xa vdda 0 vmid an ap nb5 pdon ota
vpa ap ao dc 0 ac 0
ipa 0 ao dc 0 ac 0
cao ao 0 290f
cfa ao an 400f
csa an 0 1p
lda ao an 1e9
xb6 vdda 0 nb6 pdon pdoff nbias_gen
xc vdda 0 vmid cn cp nb6 pdon ota
vpc cp co dc 0 ac 0
ipc 0 co dc 0 ac 0
cco co 0 290f
cfc co cn 400f
csc cn 0 600f
ldc co cn 1e9

* reset loop, ideal short from out to inn, all loads on one node
xb7 vdda 0 nb7 pdon pdoff nbias_gen
xr vdda 0 vmid ro rp nb7 pdon ota
vpr rp ro dc 0 ac 0
ipr 0 ro dc 0 ac 0
cro ro 0 1.29p

* power-down and wake, in reset feedback, own supply
vddp vddp 0 {vdd}
vpd pd 0 pulse({vdd} 0 5u 1n 1n 1 2)
vpdb pdb 0 pulse(0 {vdd} 5u 1n 1n 1 2)
xb8 vdda 0 nb8 pd pdb nbias_gen
xp vddp 0 vmid po po nb8 pd ota
cpo po 0 1.29p

.control
set num_threads=1

op
let offset = abs(v(fo) - v(vmid))*1e3
echo "ota_offset_mv = $&offset"

ac dec 10 0.1 10
let g1 = db(v(g1o)/v(g1n))
let g2 = db(v(g2o)/v(g2n))
let g3 = db(v(g3o)/v(g3n))
meas ac ota_gain_mid_db find g1 at=1
meas ac ota_gain_lo_db find g2 at=1
meas ac ota_gain_hi_db find g3 at=1
let ota_gain_db = min(min(ota_gain_mid_db, ota_gain_lo_db), ota_gain_hi_db)
echo "ota_gain_db = $&ota_gain_db"

* input capacitance at inn, open loop
ac lin 1 1meg 1meg
let cin = imag(-i(vg1))/(2*pi*1e6)*1e15
echo "ota_cin_ff = $&cin"

alter @vpa[acmag]=1
alter @vpc[acmag]=1
alter @vpr[acmag]=1
ac dec 50 10k 1g
setplot ac3
let va_in = v(ap)
let va_out = v(ao)
let vc_in = v(cp)
let vc_out = v(co)
let vr_in = v(rp)
let vr_out = v(ro)
alter @vpa[acmag]=0
alter @vpc[acmag]=0
alter @vpr[acmag]=0
alter @ipa[acmag]=1
alter @ipc[acmag]=1
alter @ipr[acmag]=1
ac dec 50 10k 1g

* loop gain T = (Tv Ti - 1)/(Tv + Ti + 2)
let tva = -ac3.va_in/ac3.va_out
let tia = -i(vpa)/(i(vpa)+1)
let ta = (tva*tia-1)/(tva+tia+2)
let tvc = -ac3.vc_in/ac3.vc_out
let tic = -i(vpc)/(i(vpc)+1)
let tc = (tvc*tic-1)/(tvc+tic+2)
let tvr = -ac3.vr_in/ac3.vr_out
let tir = -i(vpr)/(i(vpr)+1)
let tr = (tvr*tir-1)/(tvr+tir+2)
let ta_db = db(ta)
let tc_db = db(tc)
let tr_db = db(tr)
let pm_a = 180+180/pi*cph(ta)
let pm_c = 180+180/pi*cph(tc)
let pm_r = 180+180/pi*cph(tr)
let f_mhz = frequency/1e6
meas ac loop_ugf_cpon_mhz find f_mhz when ta_db=0
meas ac loop_ugf_cpoff_mhz find f_mhz when tc_db=0
meas ac reset_ugf_mhz find f_mhz when tr_db=0
meas ac pm_int_cpon_deg find pm_a when ta_db=0
meas ac pm_int_cpoff_deg find pm_c when tc_db=0
meas ac pm_reset_ideal_deg find pm_r when tr_db=0
let loop_ugf = min(loop_ugf_cpon_mhz, loop_ugf_cpoff_mhz)
let pm_int = min(pm_int_cpon_deg, pm_int_cpoff_deg)
echo "loop_ugf_mhz = $&loop_ugf"
echo "pm_int_deg = $&pm_int"

tran 2n 9u 0 10n
let ip_na = -i(vddp)*1e9
let ip_ua = -i(vddp)*1e6
let err = abs(v(po)-v(vmid))
let t_wake_us = (time-5u)*1e6
meas tran ota_pd_na avg ip_na from=4u to=5u
meas tran ota_idd_ua avg ip_ua from=8.5u to=9u
* wake ends when out stays within 2 mV of vmid
meas tran ota_wake_us find t_wake_us when err=2m cross=last
.endc
.end
