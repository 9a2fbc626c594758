.subckt furca_int1 vdd vss vcm iin sum out drive park ibias en rst cal t0 t1 t2 t3

* drive is the OTA output, joined to out one level up, so that a stability bench can probe the loop
xota vdd vss vcm sum drive ibias en furca_ota

xtrim sum out vcm t0 t1 t2 t3 vdd vss furca_trim1

* control complements
xmirp rstb rst vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmirn rstb rst vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmicp calb cal vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmicn calb cal vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* reset switch
* a few kOhm, so the photodiode's 2 pF does not load the output directly while in reset
xmrn sum rst out vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmrp sum rstb out vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* calibration reset
* The ramp leaves y1 up to 0.45 V below vcm and the next step allows one period of reset, which the
* weak switch cannot finish at slow. With the photodiode parked the summing node is light, so a strong
* switch is stable here.
xmnandp1 rcalb rst vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnandp2 rcalb cal vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnandn1 rcalb rst rcal_mid vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnandn2 rcal_mid cal vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmrcip rcal rcalb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmrcin rcal rcalb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* about 300 ohm at slow, 8 time constants of C1 at code 15 in half a period
xmrcn sum rcal out vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmrcp sum rcalb out vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* photocurrent into the summing node
xmsn iin calb sum vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmsp iin cal sum vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* photocurrent parked on integrator 2
xmpn iin cal parked vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpp iin calb parked vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 30 kOhm keeps the 2 pF off integrator 2's summing node
xrpark parked park vss sky130_fd_pr__res_high_po w=0.69 l=62.6

* wire loads
cw_sum sum vss 20f
cw_out out vss 20f

.ends
