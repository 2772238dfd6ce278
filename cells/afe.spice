.include bias.spice
.include phases.spice
.include core.spice
.include comparator.spice
.include overload.spice

.subckt afe vdda vss clk pd iref vmid vrefp vrefn pdin va rst dump_up dump_dn up dn over
xbias vdda vss iref pd nbias bias
xphases vdda vss clk pd rst dump_up dump_dn p_pre p_as p_am p_bm p_bs strobe phases
xcore vdda vss vmid vrefp vrefn pdin va va nbias pd rst p_pre p_as p_am p_bm p_bs core
* up: va above vrefp; dn: va below vrefn
xup vdda vss strobe pd va vrefp up comparator
xdn vdda vss strobe pd vrefn va dn comparator
* over: va beyond vmid +- k vs at the read instant, decided after the strobe falls
xover vdda vss strobe pd va vmid vrefp vrefn over overload
.ends afe
