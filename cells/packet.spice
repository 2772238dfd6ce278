* transmission gate with its own driver; on is active high, onb is the driver's output
.subckt packet_switch vdda vss on onb x y
* lvt, since a regular-vt gate is off at 0.9 V and 1.62 V, slow and cold (435 kohm); at 0.9 V its
* channel holds 0.29 fC, 0.24% of a packet
xn x on y vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* same width as xn; its longer channel holds 0.82 fC at 0.9 V (0.68% of a packet), so the two
* charges are of opposite sign but do not cancel, and an opening switch leaves the difference
* shared between its ends
xp x onb y vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* minimum inverter, it only drives xp
xdn onb on vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdp onb on vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends packet_switch

* plate_a, plate_b, dummy and the dump switches' pfet gates (as_b, bs_b) are ports so that
* benches can probe them by the same name on the schematic and on the extracted core
.subckt packet vdda vss vmid vrefp vrefn s p_pre p_as p_am p_bm p_bs plate_a plate_b dummy as_b bs_b

* cp, plate a on the top plate (small parasitic), eight 50 fF units
* 4.85 um square gives 2 fF/um2 on (w+0.15)(l+0.15) = 50 fF
xcp1 plate_a plate_b sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcp2 plate_a plate_b sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcp3 plate_a plate_b sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcp4 plate_a plate_b sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcp5 plate_a plate_b sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcp6 plate_a plate_b sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcp7 plate_a plate_b sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcp8 plate_a plate_b sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85

* switches. An up dump opens two of them on s (xas and xdummy_as) and a down dump one (xbs), so
* up packets carry about twice the switch charge of down packets.
xpre vdda vss p_pre pre_b plate_a vrefp packet_switch
xas vdda vss p_as as_b plate_a s packet_switch
xam vdda vss p_am am_b plate_a vmid packet_switch
xbm vdda vss p_bm bm_b plate_b vmid packet_switch
xbs vdda vss p_bs bs_b plate_b s packet_switch

* dummy of plate a: a copy of its switch and wire load, precharged to vrefn and joined to s
* with plate a in an up dump. Plate a's parasitic brings cpar vs into s in up packets only;
* the dummy takes the same charge out, so up and down packets stay equal. Its drawn wire runs
* on to a met4 plate over vss, which matches the load of plate a's wiring in the array and of
* the reset switch's wire copy; wire follows wire at every capacitor skew, where a mim would not.
xdummy_pre vdda vss p_pre dummy_pre_b dummy vrefn packet_switch
xdummy_as vdda vss p_as dummy_as_b dummy s packet_switch
* never on; it stands for the load of xam
xdummy_am vdda vss vss dummy_am_b dummy vmid packet_switch
.ends packet
