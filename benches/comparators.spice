* both comparators with their inputs, references, strobe and pd, as the comparator and kick
* benches drive them
* supplies, one source per comparator so that each draw is measured alone
vddu vddu 0 {vdd}
vddn vddn 0 {vdd}
vddd vddd 0 {vddd}
vddc vddc 0 {vdd}

* strobe: 2 MHz, high 234 ns, through a kit buffer on its own supply
vstb stb 0 pulse(0 {vdd} 15n 1n 1n 234n 500n)
xstb stb 0 0 vddc vddc clk sky130_fd_sc_hd__buf_2

* power-down for the first 650 ns, then active
* pdsel is altered to 0 for the offset search
vpdm pdm 0 pwl(0 {vdd} 650n {vdd} 651n 0)
vpdsel pdsel 0 1
bpd pd 0 v = v(pdm) * v(pdsel)

* input pattern s (volts): +-1 mV decisions, a 200 mV overload each way
* it changes 300 ns into each cycle, after the strobe has fallen
* the first decision after wake-up is 20 mV and not judged: with mismatch at ss and -40 C
* the preamp is still a few mV off 365 ns after pd falls, so a 1 mV decision there can
* go either way and would leave no edge for the next cycle's delay measure
vpat pat 0 pwl(0 20m 1300n 20m 1301n -1m 1800n -1m 1801n 1m 2300n 1m 2301n -1m
+ 2800n -1m 2801n 1m 3300n 1m 3301n -200m 3800n -200m 3801n 1m 4300n 1m 4301n 200m
+ 4800n 200m 4801n -1m)
vpatsel patsel 0 1

* kickback window, from just before each strobe until 40 ns after it falls
* it leaves out the pattern steps, where the input capacitance alone shows
vwin win 0 pulse(0 1 10n 0.1n 0.1n 280n 500n)

* input offsets: the search's trial value, then the threshold that it found
vosu osu 0 0
vosd osd 0 0

* up comparator: va through the OTA output impedance, vrefp from a decoupled reference
* inpuc and inndc copy the input networks unloaded, as the kickback reference
bvau vau 0 v = 1.2 + v(pat) * v(patsel) + v(osu)
rvau vau inpu 5k
cvau inpu 0 250f
rvauc vau inpuc 5k
cvauc inpuc 0 250f
vrefp refp 0 1.2
rrefp refp innu 1k
crefp innu 0 10p
xup vddu 0 clk pd inpu innu outu comparator
xbufu outu 0 0 vddd vddd loadu sky130_fd_sc_hd__buf_2

* dn comparator: the pattern is mirrored so that both outputs follow it alike
vrefn refn 0 0.6
rrefn refn inpd 1k
crefn inpd 0 10p
bvad vad 0 v = 0.6 - v(pat) * v(patsel) - v(osd)
rvad vad innd 5k
cvad innd 0 250f
rvadc vad inndc 5k
cvadc inndc 0 250f
xdn vddn 0 clk pd inpd innd outd comparator
xbufd outd 0 0 vddd vddd loadd sky130_fd_sc_hd__buf_2
