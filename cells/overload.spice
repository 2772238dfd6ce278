.include comparator.spice

.subckt overload vdda vss clk pd va vmid vrefp vrefn over

* logic pfets are l 0.25, because at l 0.15 they leak about 0.2 ua per um at ff and 125 c
* logic sizes: pfet 0.84 against nfet 0.42 for about equal edges, the nor's stacked pfets doubled

* enable delay
* clk is the strobe, so the detector decides on its falling edge delayed by this chain of
* four l 2 stages (7.1 ns at ff hot, 12.6 ns at ss hot), after the residue's read instant
* and before the dump window opens
* the first stage is a nor with pd, so a clock that runs in power-down leaves the chain and
* the enable still; its pd pfet is short and doubled, so the clk pfet alone sets the delay
xd1p1 d1_1 clk vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=2 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xd1p2 clk_d1 pd d1_1 vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.25 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xd1n1 clk_d1 clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xd1n2 clk_d1 pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xd2p clk_d2 clk_d1 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=2 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xd2n clk_d2 clk_d1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xd3p clk_d3 clk_d2 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=2 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xd3n clk_d3 clk_d2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xd4p clk_delayed clk_d3 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=2 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xd4n clk_delayed clk_d3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* enable
* high from the delayed fall of clk until clk rises, so the comparators below reset with the
* comparators of the loop and never while a plate is on s; low in power-down
xenp1 en_1 clk vdda vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.25 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xenp2 en clk_delayed en_1 vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.25 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xenn1 en clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xenn2 en clk_delayed vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* divider
* eight equal units of 200 kohm at tt, three from va to the tap and five from the tap to vmid,
* so the tap sits at vmid + (va - vmid)/1.6 and k = 1.6 follows vs.
* 1.6 mohm in all: 0.3 ua into vmid at the trip and 0.2% of a unit's width-length mismatch.
* with the comparators' inputs (about 70 ff) the tap alone lags va by 22 to 37 ns, so the
* decision would judge va 10 to 20 ns before the read instant, 0.07 vs at 1 v/us. the mim
* across the upper units is 5/3 of the tap's capacitance, which compensates the divider:
* the tap settles within 5% in 5 ns at every corner, so va at the decision is judged.
xcc tap va sky130_fd_pr__cap_mim_m3_1 w=7.4 l=7.4
xr1 va r_1 vss sky130_fd_pr__res_high_po_0p35 l=200
xr2 r_1 r_2 vss sky130_fd_pr__res_high_po_0p35 l=200
xr3 r_2 tap vss sky130_fd_pr__res_high_po_0p35 l=200
xr4 tap r_4 vss sky130_fd_pr__res_high_po_0p35 l=200
xr5 r_4 r_5 vss sky130_fd_pr__res_high_po_0p35 l=200
xr6 r_5 r_6 vss sky130_fd_pr__res_high_po_0p35 l=200
xr7 r_6 r_7 vss sky130_fd_pr__res_high_po_0p35 l=200
xr8 r_7 vmid vss sky130_fd_pr__res_high_po_0p35 l=200

* comparators
* above: the tap over vrefp; below: the tap under vrefn
xabove vdda vss en pd tap vrefp above comparator
xbelow vdda vss en pd vrefn tap below comparator

* or
* each comparator's sr latch holds its decision until the next one, and is low in power-down
xorp1 or_1 above vdda vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.25 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xorp2 over_b below or_1 vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.25 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xorn1 over_b above vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xorn2 over_b below vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoutp over over_b vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xoutn over over_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* wire loads (estimated, dropped once drawn)
cwtap tap vss 5f
* the mim's bottom plate to substrate, which the kit model leaves out
cwcc va vss 5f
cwen en vss 3f
cwdelayed clk_delayed vss 1f
cwabove above vss 2f
cwbelow below vss 2f
cwover over vss 2f

.ends overload
