.subckt phases vdda vss clk pd rst dump_up dump_dn p_pre p_as p_am p_bm p_bs strobe

* logic pfets are l 0.25 throughout, because at l 0.15 an off pfet_01v8 leaks about 0.2 ua per um
* at ff and 125 c, which took this cell to 4 ua in power-down
* logic sizes: pfet 0.84 against nfet 0.42 for about equal edges, the stacked nfets of
* two-input nands 0.84 and of three-input nands 1.26; the clock-gate inverter is doubled, as
* it feeds three gates, and so are the window nor's three stacked pfets

* clock gate
xpdinvp pd_b pd vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpdinvn pd_b pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xclkgatep1 clk_gate_b clk vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xclkgatep2 clk_gate_b pd_b vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xclkgaten1 clk_gate_b clk clkgate_1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xclkgaten2 clkgate_1 pd_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xclkgateinvp clk_gate clk_gate_b vdda vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.25 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xclkgateinvn clk_gate clk_gate_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* delay chain input
* held high in pd, so that a release while clk is low still waits out the window delay
xchainnorp1 chainnor_1 clk vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xchainnorp2 chain_b pd chainnor_1 vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xchainnorn1 chain_b clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xchainnorn2 chain_b pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xchaininvp chain chain_b vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xchaininvn chain chain_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* precharge delay
* l 2 and l 1.5 pairs, t_no 5 ns at ff hot to 9.5 ns at ss hot
xpre1p pre1 chain vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=2 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpre1n pre1 chain vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpre2p pre2 pre1 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=2 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpre2n pre2 pre1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpre3p pre3 pre2 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=1.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpre3n pre3 pre2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpre4p pre_delayed pre3 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=1.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpre4n pre_delayed pre3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* strobe delay
xstrobe1p strobe1 pre_delayed vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=2 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xstrobe1n strobe1 pre_delayed vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xstrobe2p strobe_delayed strobe1 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=2 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xstrobe2n strobe_delayed strobe1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* window delay
* two more l 2 pairs, so the window opens about 16 ns after clk falls at ff hot
xwindow1p window1 strobe_delayed vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=2 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xwindow1n window1 strobe_delayed vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xwindow2p window2 window1 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=2 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xwindow2n window2 window1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xwindow3p window3 window2 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=2 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xwindow3n window3 window2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xwindow4p window_delayed window3 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=2 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xwindow4n window_delayed window3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* dump request decode
xupinvp up_b dump_up vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xupinvn up_b dump_up vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdninvp dn_b dump_dn vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdninvn dn_b dump_dn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrstinvp rst_b rst vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xrstinvn rst_b rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xupnandp1 up_req_b dump_up vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xupnandp2 up_req_b dn_b vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xupnandp3 up_req_b rst_b vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xupnandn1 up_req_b dump_up upnand_1 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xupnandn2 upnand_1 dn_b upnand_2 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xupnandn3 upnand_2 rst_b vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xupreqp up_req up_req_b vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xupreqn up_req up_req_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdnnandp1 dn_req_b dump_dn vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdnnandp2 dn_req_b up_b vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdnnandp3 dn_req_b rst_b vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdnnandn1 dn_req_b dump_dn dnnand_1 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xdnnandn2 dnnand_1 up_b dnnand_2 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xdnnandn3 dnnand_2 rst_b vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xdnreqp dn_req dn_req_b vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdnreqn dn_req dn_req_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* dump window
* pd cuts a dump at once, without waiting for the chain
xwindowp1 window_1 clk_gate vdda vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.25 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xwindowp2 window_2 window_delayed window_1 vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.25 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xwindowp3 window pd window_2 vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.25 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xwindown1 window clk_gate vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xwindown2 window window_delayed vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xwindown3 window pd vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* precharge
xprenandp1 pre_b clk_gate vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xprenandp2 pre_b pre_delayed vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xprenandn1 pre_b clk_gate prenand_1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xprenandn2 prenand_1 pre_delayed vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* drivers, sub-ns edges into the 30 fF switch load
xpreoutp p_pre pre_b vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.25 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpreoutn p_pre pre_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* up dump
xasnandp1 as_b window vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xasnandp2 as_b up_req vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xasnandn1 as_b window asnand_1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xasnandn2 asnand_1 up_req vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xasoutp p_as as_b vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.25 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xasoutn p_as as_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* down dump
* one and a half times the logic size, as this nand drives two output drivers (p_am, p_bs)
xamnandp1 am_b window vdda vdda sky130_fd_pr__pfet_01v8 w=1.26 l=0.25 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xamnandp2 am_b dn_req vdda vdda sky130_fd_pr__pfet_01v8 w=1.26 l=0.25 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xamnandn1 am_b window amnand_1 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xamnandn2 amnand_1 dn_req vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xamoutp p_am am_b vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.25 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xamoutn p_am am_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbsoutp p_bs am_b vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.25 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbsoutn p_bs am_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* plate b to vmid
* this nand drives p_bm itself, so it is sized like the output drivers
xbmnandp1 p_bm pre_b vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.25 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbmnandp2 p_bm as_b vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.25 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbmnandn1 p_bm pre_b bmnand_1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbmnandn2 bmnand_1 as_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* strobe
xstrobenandp1 strobe_b clk_gate vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xstrobenandp2 strobe_b strobe_delayed vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xstrobenandn1 strobe_b clk_gate strobenand_1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xstrobenandn2 strobenand_1 strobe_delayed vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* twice the phase drivers, for two comparator clocks and wire
xstrobeoutp strobe strobe_b vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.25 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xstrobeoutn strobe strobe_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends phases
