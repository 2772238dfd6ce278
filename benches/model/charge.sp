mimtally model parameters: charge gain, loop lag, core leakage, both packet ratios, the packet's carry and the dump window's opening, one column
.include ../column.spice
* the packet ratios must be known to 0.01 %, far below the default reltol of 1e-3
.options klu reltol=1e-5

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* no controller: rst and the dump requests come from sources 0.3 ns after the falling edges, as
* the controller and its bridges set them. Residue samples fall 5 ns before each falling edge,
* s0 at 1.2455 us and then every 500 ns; va stays within 0.7 to 1.25 V:
*   s0-s1   quiet, the core's leakage into s
*   s2-s3   +100 nA, charge gain on the way up (the loop's lag is the same at both samples)
*   s3-s4   up packet with the current flowing, the charge that the plate carries off
*   s4-s5   current stopped at 3.3 us, the lag recovered
*   s5-s6   down packet with no current
*   s6-s7   quiet
*   s7-s8   up packet with no current
*   s9-s10  -100 nA, charge gain on the way down
*   s10-s11 down packet with the current flowing
*   s11-s12 current stopped at 6.8 us
vclk clk_src 0 pulse(0 {vddd} 0 1n 1n 249n 500n)
vpd pd_src 0 pwl(0 0 5n 0 6n {vddd} 100n {vddd} 101n 0)
vrst rst_logic 0 pwl(0 {vddd} 750.8n {vddd} 751n 0)
vdump_up dump_up_logic 0 pwl(0 0 2750.8n 0 2751n {vddd} 3250.8n {vddd} 3251n 0
+ 4750.8n 0 4751n {vddd} 5250.8n {vddd} 5251n 0)
vdump_dn dump_dn_logic 0 pwl(0 0 3750.8n 0 3751n {vddd} 4250.8n {vddd} 4251n 0
+ 6250.8n 0 6251n {vddd} 6750.8n {vddd} 6751n 0)

* photodiode: ideal current beside its 0.5 pF junction; vsense sees both
vsense pdin photodiode 0
iphoto photodiode 0 pwl(0 0 1.8u 0 1.81u 100n 3.29u 100n 3.3u 0 5.3u 0 5.31u -100n 6.79u -100n 6.8u 0)
xphoto 0 photodiode sky130_fd_pr__diode_pw2nd_05v5 area=527 perim=92

xcolumn vdda vddd 0 clk_src pd_src pdin va clk pd up dn over rst_logic dump_up_logic dump_dn_logic column

* the photodiode's dark current alone, at the summing node's voltage
vjunction junction 0 0.9
xjunction 0 junction sky130_fd_pr__diode_pw2nd_05v5 area=527 perim=92

.control
set num_threads=1
op
let i_dark_a = -i(vjunction)
echo "i_dark_a = $&i_dark_a"
save clk_src va pdin xcolumn.vmid xcolumn.vrefp vsense#branch xcolumn.xafe.p_as xcolumn.xafe.p_am
tran 0.5n 7.3u 0 5n
let charge = integ(vsense#branch)
let vs = v(xcolumn.vrefp) - v(xcolumn.vmid)
linearize clk_src va pdin xcolumn.vmid vs charge xcolumn.xafe.p_as xcolumn.xafe.p_am
wrdata charge.dat clk_src va pdin xcolumn.vmid vs charge xcolumn.xafe.p_as xcolumn.xafe.p_am
.endc
.end
