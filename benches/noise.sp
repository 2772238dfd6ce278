mimtally noise: charge noise referred to pdin, estimated from .noise with no packet events
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../cells/bias.spice
.include ../cells/core.spice
.include ../cells/comparator.spice
.include ../cells/overload.spice

vdda vdda 0 {vdd}

* references through 1 kohm with 10 pF; their resistors' noise is part of the estimate
vmid_source vmid_s 0 0.9
rmid vmid_s vmid 1k
cmid vmid 0 10p
vrefp_source vrefp_s 0 1.2
rrefp vrefp_s vrefp 1k
crefp vrefp 0 10p
vrefn_source vrefn_s 0 0.6
rrefn vrefn_s vrefn 1k
crefn vrefn 0 10p

* the macro's reference current, 2 uA, 10% either way
.param iref=2u
vmirror vmirror 0 1.8
ireference mirror_gate 0 {iref}
xmirror_in mirror_gate mirror_gate vmirror vmirror sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmirror_out iref mirror_gate vmirror vmirror sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbias vdda 0 iref 0 nbias bias

* integrating, every packet switch open, reset switch open
xcore vdda 0 vmid vrefp vrefn s va va nbias 0 0 0 0 0 0 0 core
* a dc path for s that holds the dark current at every corner; noiseless, since it is not part of the circuit
rdc va s 10meg noisy=0

* photodiode: the signal source beside its junction; the adc input, both comparators and the overload detector on va
iphoto 0 s dc 0 ac 1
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
* the feedback capacitance from pdin to va that the residue reads charge with: the drawn units
* with their extracted wiring, at this corner. Beside the noiseless 10 Mohm it is the imaginary
* part of the feedback admittance -iphoto/v(va) at 100 kHz. At tt this gave 425.0 fF, and the
* ramp bench's replica units with the extracted wiring 424.6 fF.
ac lin 1 100k 100k
let yf = -1 / v(va)
let cf_ff = imag(yf) / (2 * pi * 100e3) * 1e15
echo "cf_ff = $&cf_ff"
set cf = "$&cf_ff"
* band: 100 kHz, a few clocks of correlation, to 1 GHz, past every pole of the loop
noise v(va) iphoto dec 20 100k 1g
* density at va for the spectrum plot (scripts/plot_noise.py)
setplot noise1
wrdata noise.dat onoise_spectrum
setplot noise2
let va_noise_v = onoise_total
* charge on cf that the residue reads: vn times cf
let qn_e = va_noise_v * $cf * 1e-15 / 1.602e-19
let va_noise_uv = va_noise_v * 1e6
echo "va_noise_uv = $&va_noise_uv"
echo "qn_e = $&qn_e"
.endc
.end
