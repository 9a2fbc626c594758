.subckt furca_bias vdd vss en ib1 ib2 ib3 ib4

* enable inverter
xinvp disable en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinvn disable en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* pmos mirror
* lvt at vsg near 0.9 V leaves 0.75 V for the nmos side at ss, 1.62 V
* l=4 halves the current's supply sensitivity against l=2
xmp1 ngate pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=4 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
xmp2 pgate pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=4 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58

* nmos pair, 4 to 1
* unit 4/2 at vov near 0.15 V, same unit as the outputs
xmn1 ngate ngate vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn2a pgate ngate degen vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn2b pgate ngate degen vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn2c pgate ngate degen vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn2d pgate ngate degen vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* gm of xmn1 is 1/rs, about 8.7 kOhm for 10 uA at tt
xrs degen vss vss sky130_fd_pr__res_high_po w=1.41 l=38

* start-up
* xpull sources 0.3 to 0.9 uA, which xsense sinks easily once ngate is up
xpull start disable vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsense start ngate vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xkick pgate start vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* power-down clamps
xstartoff start disable vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpgateoff pgate en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xngateoff ngate disable vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* outputs, 10 uA each, saturated down to 0.3 V
xout1 ib1 ngate vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xout2 ib2 ngate vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xout3 ib3 ngate vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xout4 ib4 ngate vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* routes to the otas
cw_ib1 ib1 vss 20f
cw_ib2 ib2 vss 20f
cw_ib3 ib3 vss 20f
cw_ib4 ib4 vss 20f
.ends
