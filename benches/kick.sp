kick testbench: kickback on va of both comparators and the overload detector strobed together

.include ../cells/comparator.spice
.include ../cells/overload.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* 1 mV decisions on nodes near 1.2 V need reltol well below the default 1e-3
.options reltol=1e-4

.include comparators.spice
vddo vddo 0 {vdd}

* overload detector on the strobe, beside the two comparators
* in the macro all three sit on one va. Here the detector has a va network of its own from the
* up comparator's source, and the kick on va is the sum of the three networks' deviations from
* their copies, which superposes the three kicks as on one node. Its copy carries a copy of the
* divider, so that the divider's dc current drops the same 1 mV across both 5 kohm.
vmid mid 0 0.9
rmid mid vmido 1k
cmid vmido 0 10p
rvao vau vao 5k
cvao vao 0 250f
rvaoc vau vaoc 5k
cvaoc vaoc 0 250f
xovl vddo 0 clk pd vao vmido innu inpd overo overload
xbufo overo 0 0 vddd vddd loado sky130_fd_sc_hd__buf_2
xrc1 vaoc rc_1 0 sky130_fd_pr__res_high_po_0p35 l=200
xrc2 rc_1 rc_2 0 sky130_fd_pr__res_high_po_0p35 l=200
xrc3 rc_2 rc_3 0 sky130_fd_pr__res_high_po_0p35 l=200
xrc4 rc_3 rc_4 0 sky130_fd_pr__res_high_po_0p35 l=200
xrc5 rc_4 rc_5 0 sky130_fd_pr__res_high_po_0p35 l=200
xrc6 rc_5 rc_6 0 sky130_fd_pr__res_high_po_0p35 l=200
xrc7 rc_6 rc_7 0 sky130_fd_pr__res_high_po_0p35 l=200
xrc8 rc_7 vmido 0 sky130_fd_pr__res_high_po_0p35 l=200

.control
set num_threads=1

* power-down, wake, then one decision a cycle at the nominal thresholds plus and minus 1 mV;
* the bench runs no mismatch sample, so no offset search comes first
tran 0.1n 5270n 0 1n
let vsupply = v(vddu)[0]

* kickback after wake-up
let awake = v(win) * (time gt 1000n)
let kick_up = v(inpu) - v(inpuc)
let kick_dn = v(innd) - v(inndc)
let kick_overload = v(vao) - v(vaoc)
let kick_mv = vecmax(awake * abs(kick_up + kick_dn + kick_overload)) * 1e3
let kick_up_mv = vecmax(awake * abs(kick_up)) * 1e3
let kick_dn_mv = vecmax(awake * abs(kick_dn)) * 1e3
let kick_overload_mv = vecmax(awake * abs(kick_overload)) * 1e3

* the detector's supply current, four active cycles and one power-down cycle
meas tran iao avg i(vddo) from=1500n to=3500n
meas tran ipo avg i(vddo) from=100n to=600n
let overload_power_uw = -iao * vsupply * 1e6
let overload_pd_na = -ipo * 1e9

echo "kick_mv = $&kick_mv"
echo "kick_up_mv = $&kick_up_mv"
echo "kick_dn_mv = $&kick_dn_mv"
echo "kick_overload_mv = $&kick_overload_mv"
echo "overload_power_uw = $&overload_power_uw"
echo "overload_pd_na = $&overload_pd_na"
.endc

.end
