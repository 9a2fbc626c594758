.subckt furca_ota vdd vss inp inn out ibias en

* enable complement
xmie enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmne enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* bias diode and tail
xmb ibias ibias vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 nf=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
* 20 uA, vdsat 0.13 V against 0.19 V of vsd at 1.62 V and -20 C
xmt tail ibias vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=1 nf=8 ad=9.28 as=9.28 pd=64.58 ps=64.58

* input pair
* lvt for headroom, l=1 for gain, gm 140 uS at 10 uA
xmp1 d1 inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 nf=8 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmp2 d2 inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 nf=8 ad=11.6 as=11.6 pd=80.58 ps=80.58

* mirror load
xmn1 d1 d1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn2 d2 d1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* output stage
* 80 uA, both at the densities of the mirror and the bias diode, so d2 rests at the mirror's vgs
xmo out d2 vss vss sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=8 ad=9.28 as=9.28 pd=64.58 ps=64.58
xms out ibias vdd vdd sky130_fd_pr__pfet_01v8 w=128 l=1 nf=32 ad=37.12 as=37.12 pd=256.58 ps=256.58

* compensation
* 3.5 kOhm against 1/gm 0.8 kOhm puts the zero near 170 MHz in the left half-plane
xrz d2 zc vss sky130_fd_pr__res_high_po w=0.69 l=6.3
* 0.3 pF for 75 MHz unity gain
xcc zc out sky130_fd_pr__cap_mim_m3_1 w=12.06 l=12.06

* power-down
xmdb ibias en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmd1 d1 enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmd2 d2 enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmdo out enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

.ends
