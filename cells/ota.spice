.subckt ota vdda vss inp inn out nbias pd

* input pair
* gm/ID 24 at L 1 (20 at 125 C), 100 um2 a device for offset
xm1 d1 inn tail vss sky130_fd_pr__nfet_01v8_lvt w=100 l=1 nf=8 ad=14.5 as=29 pd=102.32 ps=204.64
xm2 d2 inp tail vss sky130_fd_pr__nfet_01v8_lvt w=100 l=1 nf=8 ad=14.5 as=29 pd=102.32 ps=204.64

* pair cascodes
* gm/ID 19 at L 0.5, small so they add little to the mirror and output nodes
xm1c n1 vcas d1 vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xm2c n2 vcas d2 vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16

* load mirror
* gm/ID 9 at L 4, 280 um2 a device, strong inversion keeps its share of the offset low
xm3 n1 n1 vdda vdda sky130_fd_pr__pfet_01v8_lvt w=70 l=4 nf=4 ad=10.15 as=20.3 pd=71.16 ps=142.32
xm4 n2 n1 vdda vdda sky130_fd_pr__pfet_01v8_lvt w=70 l=4 nf=4 ad=10.15 as=20.3 pd=71.16 ps=142.32

* tail, k = 14 (15 uA a side after the vcas branch), set by the loop bandwidth at ss_hot
xm5 tail nbias vss vss sky130_fd_pr__nfet_01v8 w=56 l=2 nf=5 ad=9.744 as=9.744 pd=68.94 ps=68.94

* second stage
* gm/ID 8.5 at L 0.8, short for a high second pole, Vsg above the load's so xm4 stays saturated
xm6 out n2 vdda vdda sky130_fd_pr__pfet_01v8_lvt w=28 l=0.8 nf=2 ad=4.06 as=8.12 pd=28.58 ps=57.16
* gm/ID 19 at L 0.5, cascode lifts the sink's output resistance for dc gain
xm7c out vcn d7 vss sky130_fd_pr__nfet_01v8 w=44 l=0.5 nf=5 ad=7.656 as=7.656 pd=54.54 ps=54.54
* k = 22, set by the reset loop phase margin at ff_hot
xm7 d7 nbias vss vss sky130_fd_pr__nfet_01v8 w=88 l=2 nf=10 ad=12.76 as=15.312 pd=90.9 ps=109.08

* compensation
* 1.15 pF (23.8 um square): 1.2 pF left the loop bandwidth 0.1% under its 7 MHz at ff, 125 C,
* 1.62 V on the extracted core, and less costs reset-loop margin at ss, 125 C with low passives
xcc cz n2 sky130_fd_pr__cap_mim_m3_1 w=23.8 l=23.8
* 9.0 kohm, left half plane zero near the reset loop crossover
xrz cz out vss sky130_fd_pr__res_high_po_0p35 l=8

* cascode bias, about 1.2 uA a branch (gm/ID 10 at L 2) from a 2 uA copy of nbias
* regular-Vt pfets here, because lvt ones leak about 4 nA/um at ff_hot in power-down
xmb3 pb nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmb4 pb pb vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmb1 vcas pb vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmb5 vcn pb vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* the vcas diode sits on the tail node in strong inversion (gm/ID 6 at L 4), so the pair keeps about 0.2 V across it as the tail moves
xmb2 vcas vcas tail vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* gm/ID 6 at L 4, leaves about 0.2 V across xm7
xmb6 vcn vcn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* power-down
* n2 parks at vdda and the cascode gates at vss, so every path to vss has stacked off devices.
* out is left to the core, whose reset and park switches hold it at vmid; a pull-up here
* would draw current through them.
* small switches, L 0.5 for low off leakage at 125 C
xmi1 pdb pd vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmi2 pdb pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xms1 n2 pdb vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms2 pb pdb vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms4 vcas pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms5 vcn pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends ota
