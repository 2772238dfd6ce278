* the macro as the sensor drives it: references, reference current, clock and power-down
* buffers, the adc load, and kit gates between the macro and the controller, whose d_cosim
* instance and bridges are the deck's (one icarus run a deck), as is the photodiode
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../cells/afe.spice

* the macro's reference current, 2 uA, 10% either way; a row's at = {iref = [...]} overrides it
.param iref=2u

.subckt column vdda vddd vss clk_src pd_src pdin va clk pd up_logic dn_logic over_logic rst_logic dump_up_logic dump_dn_logic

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

* reference current from a kit pmos mirror on its own supply
vmirror vmirror vss 1.8
ireference mirror_gate vss {iref}
xmirror_in mirror_gate mirror_gate vmirror vmirror sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmirror_out mirror_out mirror_gate vmirror vmirror sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

viref_sense mirror_out iref 0

* clock and power-down through kit buffers
xclk_buffer clk_src vss vss vddd vddd clk sky130_fd_sc_hd__buf_2
xpd_buffer pd_src vss vss vddd vddd pd sky130_fd_sc_hd__buf_2

xafe vdda vss clk pd iref vmid vrefp vrefn pdin va rst dump_up dump_dn up dn over afe

* adc input, 200 fF of kit mim
xadc va vss sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85

* comparator outputs into kit gates, controller outputs through kit buffers
xup_load up vss vss vddd vddd up_logic sky130_fd_sc_hd__buf_2
xdn_load dn vss vss vddd vddd dn_logic sky130_fd_sc_hd__buf_2
xover_load over vss vss vddd vddd over_logic sky130_fd_sc_hd__buf_2
xrst_buffer rst_logic vss vss vddd vddd rst sky130_fd_sc_hd__buf_2
xdump_up_buffer dump_up_logic vss vss vddd vddd dump_up sky130_fd_sc_hd__buf_2
xdump_dn_buffer dump_dn_logic vss vss vddd vddd dump_dn sky130_fd_sc_hd__buf_2
.ends column
