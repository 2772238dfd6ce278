.subckt comparator vdda vss clk pd inp inn out

* strobe gating, en = clk and not pd
* logic pmos use L 0.25, because at L 0.15 they leak 0.2 uA/um at ff and 125 C
* logic sizes: pfet 0.84 against nfet 0.42 for about equal edges, stacked nfets doubled
xpdp pdb pd vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpdn pdb pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgp1 enb clk vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgp2 enb pdb vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgn1 enb clk gs vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgn2 gs pdb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* en drives the strongarm tail and its four reset pfets, so twice the logic size
xenp en enb vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.25 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xenn en enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* preamp bias
* saturated stack, 0.28 uA at tt (0.15 to 0.40 uA over the corners), no bias pin needed
* the stack stays on and charged in power-down and only its foot opens,
* so the reference is back within a few tens of ns of wake-up
xb1 vdda vss b1 vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb2 b1 vss b2 vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb3 b2 vss b3 vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb4 b3 vss b4 vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* lvt switch, still fully on at the 0.66 V bias of ss and -40 C
xbsw b4 pdb bias vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* gm/ID 19 at L 2, same L as the tail
xbd bias bias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbpd bias pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* preamp
* the input pair is always on, so its channel charge never switches and the
* latch kicks the inputs only through the pair's gate-drain capacitance
* gm/ID 19 at L 2, four times the reference, vdsat 80 mV so it stays saturated
* with the tail node at 0.1 V (0.6 V common mode, ss, -40 C). The preamp gain of 4 to 5 that
* this current gives keeps the latch's own offset from dominating under mismatch.
xtail tail bias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* gm/ID 24 at L 2, 8 um2 for 2.7 mV sigma, lvt to keep the tail headroom at 0.6 V
xin1 on inp tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xin2 op inn tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* triode loads of 0.4 Mohm at tt, gain 4 to 5 with a 0.2 V drop
* the linear load bounds the swing after an overload, so the next cycle recovers
* (a diode or cross-coupled load let the idle side reach vdda, and a longer one settles too slowly)
xld1 on vss vdda vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xld2 op vss vdda vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* strongarm
* its inputs sit 0.1 V below vdda at any input common mode, so it is fast at ss and -40 C
* tail switch as wide as the input pair, so the pair, not the switch, sets the current
xsat sat en vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* gm/ID 1.4 at L 0.5 as evaluation starts, 1 um2 so its offset over the preamp gain is about 2 mV
xsa1 p op sat vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsa2 q on sat vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* regeneration pairs at half the input width: 1.9 ns decision at ss_cold on 1 mV
xsn1 x y p vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsn2 y x q vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsp1 x y vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsp2 y x vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* reset pfets at minimum width, so they load the regeneration nodes little
xrx x en vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xry y en vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrp p en vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrq q en vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* the tail node is reset too: left floating, it charged through the pair to a level set by the
* last decision, which gave up to 2 mV of hysteresis at the input under mismatch at ss and -40 C
xrs sat en vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* buffers
* x and y must see equal loads, because the SR latch gates load them unequally
* by state and that alone made the latch repeat its last decision
xbx1p xb x vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbx1n xb x vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbx2p xd xb vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbx2n xd xb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xby1p yb y vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xby1n yb y vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xby2p yd yb vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xby2n yd yb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* sr latch, pdb low forces both outputs high and out low
* logic sizes; the three-high nfet stacks are 1 um so the pull-down keeps up with the pfet
xsp3 s xd vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsp4 s sb vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsp5 s pdb vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsn3 s xd s1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsn4 s1 sb s2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsn5 s2 pdb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsp6 sb yd vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsp7 sb s vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsp8 sb pdb vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsn6 sb yd r1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsn7 r1 s r2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsn8 r2 pdb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* output
* logic size: it drives only the macro's up or dn pin
xop out sb vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xon out sb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* wire loads (estimated, dropped once drawn)
cwon on vss 2f
cwop op vss 2f
cwx x vss 1f
cwy y vss 1f
cwen en vss 2f
cwout out vss 2f

.ends comparator
