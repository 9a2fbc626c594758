.subckt furca_int2 vdd vss vcm in sum out drive cmp ibias en rst t0 t1 t2 t3

* 61.4 kOhm, 1.8% short of T/(2 C2), so that T/(R2 C2) after trim errs by the same amount low at slow
* and high at fast, since the trim code corrects the capacitors and not the resistor
xr2 in sum vss sky130_fd_pr__res_high_po w=0.69 l=129.19
* drive is the OTA output, joined to out one level up, so that a stability bench can probe the loop
xota vdd vss vcm sum drive ibias en furca_ota
xtrim sum out vcm t0 t1 t2 t3 vdd vss furca_trim2
* 101.6 kOhm, so that c errs by the same amount high at slow and low at fast
xr3 out cmp vss sky130_fd_pr__res_high_po w=0.69 l=214.68

* reset switch
xmirp rstb rst vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmirn rstb rst vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmrn sum rst out vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmrp sum rstb out vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wire loads
cw_sum sum vss 15f
cw_out out vss 20f

.ends
