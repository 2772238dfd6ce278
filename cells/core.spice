.include ota.spice
.include packet.spice

* the core without its ota, kept apart so that the loop bench can open the loop at the ota output
.subckt core_network vdda vss vmid vrefp vrefn s va pd rst p_pre p_as p_am p_bm p_bs

xpacket vdda vss vmid vrefp vrefn s p_pre p_as p_am p_bm p_bs packet

* cf, eight 50 fF units like cp; top plate on s, so the bottom-plate parasitic loads the driven node
xcf1 s va sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcf2 s va sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcf3 s va sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcf4 s va sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcf5 s va sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcf6 s va sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcf7 s va sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcf8 s va sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85

* reset switch, va to s
* under 300 ohm at 0.9 V in every corner: 240 ohm slow and cold at 1.62 V, where the pmos carries most of it
xresetn va rst s vss sky130_fd_pr__nfet_01v8_lvt w=48 l=0.15 nf=8 ad=8.7 as=8.7 pd=62 ps=62
xresetp va rstb s vdda sky130_fd_pr__pfet_01v8_lvt w=96 l=0.35 nf=8 ad=17.4 as=17.4 pd=120 ps=120
* drives the 300 fF gate of xresetp in a few ns; pfets at l 0.25, since at l 0.15 an off pfet leaks about 0.2 uA a um at ff and 125 C
xrstbn rstb rst vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrstbp rstb rst vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.25 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* park switch, s to vmid in power-down while the ota is off
* small, since s and vmid differ only by the ota offset when it opens
xparkn s pd vmid vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xparkp s pdb vmid vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpdbn pdb pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpdbp pdb pd vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 nf=1 ad=0.24 as=0.24 pd=1.84 ps=1.84

* wire loads (estimated, dropped once drawn)
* s: 150 um from the column pin through the array to the ota input
cws s vss 20f
* va: ota output to the comparators and the adc pin
cwva va vss 30f
* cf bottom plate to substrate, about 2 fF a unit
cwcf va vss 16f
.ends core_network

.subckt core vdda vss vmid vrefp vrefn pdin va nbias pd rst p_pre p_as p_am p_bm p_bs
xota vdda vss vmid pdin va nbias pd ota
xnetwork vdda vss vmid vrefp vrefn pdin va pd rst p_pre p_as p_am p_bm p_bs core_network
.ends core
