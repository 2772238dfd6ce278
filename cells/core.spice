.include ota.spice
.include packet.spice

* s is the summing node, the pdin port. ota_out and va are joined one level up, so that the
* loop bench can open the loop between two ports of the drawn core.
.subckt core vdda vss vmid vrefp vrefn pdin va ota_out nbias pd rst p_pre p_as p_am p_bm p_bs

xota vdda vss vmid pdin ota_out nbias pd ota
xpacket vdda vss vmid vrefp vrefn pdin p_pre p_as p_am p_bm p_bs plate_a plate_b dummy as_b bs_b packet

* cf, eight units of cp's size in the same array, with wiring that cp repeats; top plate on s,
* so the bottom-plate parasitic loads the driven node
xcf1 pdin va sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcf2 pdin va sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcf3 pdin va sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcf4 pdin va sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcf5 pdin va sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcf6 pdin va sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcf7 pdin va sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcf8 pdin va sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85

* ring of dummy units round the array, both plates on vss, so that no active unit sits at
* an edge
xring1 vss vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xring2 vss vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xring3 vss vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xring4 vss vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xring5 vss vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xring6 vss vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xring7 vss vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xring8 vss vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xring9 vss vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xring10 vss vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xring11 vss vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xring12 vss vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xring13 vss vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xring14 vss vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xring15 vss vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xring16 vss vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xring17 vss vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xring18 vss vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xring19 vss vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xring20 vss vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85

* reset switch, va to s. The layout repeats its source and drain wiring, without devices,
* across cp (plate_a for s, plate_b for va), so cp carries the same wiring capacitance as cf.
* under 300 ohm at 0.9 V in every corner: 240 ohm slow and cold at 1.62 V, where the pmos carries most of it
xresetn va rst pdin vss sky130_fd_pr__nfet_01v8_lvt w=48 l=0.15 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9
xresetp va rstb pdin vdda sky130_fd_pr__pfet_01v8_lvt w=96 l=0.35 nf=8 ad=13.92 as=17.4 pd=98.32 ps=122.9
* drives the 300 fF gate of xresetp in a few ns; pfets at l 0.25, since at l 0.15 an off pfet leaks about 0.2 uA a um at ff and 125 C
xrstbn rstb rst vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrstbp rstb rst vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.25 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* park switch, s to vmid in power-down while the ota is off
* small, since s and vmid differ only by the ota offset when it opens
xparkn pdin pd vmid vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xparkp pdin pdb vmid vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpdbn pdb pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpdbp pdb pd vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends core
