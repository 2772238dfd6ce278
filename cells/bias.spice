.subckt bias vdda vss iref pd nbias

* pd complement
* l 0.5 on both, to keep them out of the short-channel leakage at ff 125 c
xpdinvp pd_b pd vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpdinvn pd_b pd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* reference switch
* 20 mV drop at 2 uA at ss cold, and off in pd with the sensor rail on its drain
xswitch iref pd_b nbias vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* reference diode
* gm/ID 17 at L 2, vgs 0.64 V at 2 uA; every sink in the macro mirrors this w 4 l 2
xdiode nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* nbias clamp
* leaks well under 1 nA off, against 2 uA in the diode
xclamp nbias pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends bias
