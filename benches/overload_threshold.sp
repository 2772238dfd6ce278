mimtally overload_threshold: the overload detector's trip points above and below vmid

.include ../cells/phases.spice
.include ../cells/overload.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* at the default reltol the sr latches flip at clock edges and decisions go wrong. bypass, and
* trtol 20, gave single wrong decisions after the large steps of va in some mismatch samples.
* At reltol 3e-4 with klu, 0.45 mV steps of va gave the same monotonic decisions as plain
* reltol 1e-4 with a 2 ns step at tt, tripping within 0.3 mV of vrefp and vrefn at the tap,
* and so did the four mismatch samples that had misdecided.
.options reltol=3e-4
.options klu

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vss vss 0 0

* references: ideal sources through 1 kohm with 10 pF, like a shared reference buffer
vmid_source vmid_s vss 0.9
rmid vmid_s vmid 1k
cmid vmid vss 10p
vrefp_source vrefp_s vss 1.2
rrefp vrefp_s vrefp 1k
crefp vrefp vss 10p
vrefn_source vrefn_s vss 0.6
rrefn vrefn_s vrefn 1k
crefn vrefn vss 10p

* clock, 2 mhz, rising at 50 ns, and power-down, both through kit buffers
* pd is low from the start: the preamps' wake-up kicks the tap by up to 0.36 V (ff_hot), so the
* first decision after a release is not an ordinary one. In the macro rst holds va at vmid and
* clears the flag over those clocks.
vclk clk_src vss pulse(0 {vddd} 50n 1n 1n 249n 500n)
xclk_buffer clk_src vss vss vddd vddd clk sky130_fd_sc_hd__buf_2
vpd pd_src vss 0
xpd_buffer pd_src vss vss vddd vddd pd sky130_fd_sc_hd__buf_2

* phases with no dump or reset requested, for the real strobe
xphases vdda vss clk pd vss vss vss p_pre p_as p_am p_bm p_bs strobe phases
cpre p_pre vss 30f
cas p_as vss 30f
cam p_am vss 30f
cbm p_bm vss 30f
cbs p_bs vss 30f
* the loop's two comparator clocks and wire
cstrobe strobe vss 30f
cstrobew strobe vss 20f

* va: a staircase, one level a clock, each changed at the clock's rising edge, 250 ns before
* the decision that it is for. k steps 1.40, 1.50, 1.55, then by 0.025 to 1.65, then 1.70 and
* 1.80, so the edges of the row's band are decision levels and the trip is found to 0.0125
* around 1.6. The levels carry the divider's 1.5 mV drop across the 5 kohm, so the decisions
* land near those values of k.
vva_up va_up_s vss pwl(0 1.3215 550n 1.3215 560n 1.3515 1050n 1.3515 1060n 1.3665 1550n 1.3665
+ 1560n 1.3740 2050n 1.3740 2060n 1.3815 2550n 1.3815 2560n 1.3890 3050n 1.3890 3060n 1.3965
+ 3550n 1.3965 3560n 1.4115 4050n 1.4115 4060n 1.4415)
rva_up va_up_s va_up 5k
cva_up va_up vss 250f
vva_dn va_dn_s vss pwl(0 0.4785 550n 0.4785 560n 0.4485 1050n 0.4485 1060n 0.4335 1550n 0.4335
+ 1560n 0.4260 2050n 0.4260 2060n 0.4185 2550n 0.4185 2560n 0.4110 3050n 0.4110 3060n 0.4035
+ 3550n 0.4035 3560n 0.3885 4050n 0.3885 4060n 0.3585)
rva_dn va_dn_s va_dn 5k
cva_dn va_dn vss 250f

xup vdda vss strobe pd va_up vmid vrefp vrefn over_up overload
xdn vdda vss strobe pd va_dn vmid vrefp vrefn over_dn overload

* outputs into kit gates, as into the controller's input
xload_up over_up vss vss vddd vddd over_up_load sky130_fd_sc_hd__inv_1
xload_dn over_dn vss vss vddd vddd over_dn_load sky130_fd_sc_hd__inv_1

.control
set num_threads=1
save clk vdda vmid vrefp vrefn va_up va_dn over_up over_dn xup.en xdn.en
tran 2n 4.81u 0 100n
rusage time traniter tranpoints
wrdata overload_threshold.dat clk vdda vmid vrefp vrefn va_up va_dn over_up over_dn xup.en xdn.en
.endc

.end
