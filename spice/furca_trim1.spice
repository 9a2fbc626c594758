.subckt furca_trim1 x y vcm t0 t1 t2 t3 vdd vss

* fixed part, 2.08 pF
xcfix x y sky130_fd_pr__cap_mim_m3_1 w=32.1 l=32.1

* binary units of 60 fF
* an unused unit is shorted onto x instead of returned to vcm, so it adds no
* capacitance to the summing node and vcm is left unconnected

* bit 0
xmi0p tb0 t0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmi0n tb0 t0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xc0u0 x b0 sky130_fd_pr__cap_mim_m3_1 w=5.33 l=5.33
xmy0n b0 t0 y vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmy0p b0 tb0 y vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmx0n b0 tb0 x vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmx0p b0 t0 x vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bit 1
xmi1p tb1 t1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmi1n tb1 t1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xc1u0 x b1 sky130_fd_pr__cap_mim_m3_1 w=5.33 l=5.33
xc1u1 x b1 sky130_fd_pr__cap_mim_m3_1 w=5.33 l=5.33
xmy1n b1 t1 y vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmy1p b1 tb1 y vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmx1n b1 tb1 x vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmx1p b1 t1 x vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* bit 2
xmi2p tb2 t2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmi2n tb2 t2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xc2u0 x b2 sky130_fd_pr__cap_mim_m3_1 w=5.33 l=5.33
xc2u1 x b2 sky130_fd_pr__cap_mim_m3_1 w=5.33 l=5.33
xc2u2 x b2 sky130_fd_pr__cap_mim_m3_1 w=5.33 l=5.33
xc2u3 x b2 sky130_fd_pr__cap_mim_m3_1 w=5.33 l=5.33
xmy2n b2 t2 y vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmy2p b2 tb2 y vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmx2n b2 tb2 x vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmx2p b2 t2 x vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* bit 3
xmi3p tb3 t3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmi3n tb3 t3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xc3u0 x b3 sky130_fd_pr__cap_mim_m3_1 w=5.33 l=5.33
xc3u1 x b3 sky130_fd_pr__cap_mim_m3_1 w=5.33 l=5.33
xc3u2 x b3 sky130_fd_pr__cap_mim_m3_1 w=5.33 l=5.33
xc3u3 x b3 sky130_fd_pr__cap_mim_m3_1 w=5.33 l=5.33
xc3u4 x b3 sky130_fd_pr__cap_mim_m3_1 w=5.33 l=5.33
xc3u5 x b3 sky130_fd_pr__cap_mim_m3_1 w=5.33 l=5.33
xc3u6 x b3 sky130_fd_pr__cap_mim_m3_1 w=5.33 l=5.33
xc3u7 x b3 sky130_fd_pr__cap_mim_m3_1 w=5.33 l=5.33
xmy3n b3 t3 y vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmy3p b3 tb3 y vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmx3n b3 tb3 x vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmx3p b3 t3 x vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=8 ad=2.32 as=2.32 pd=16.58 ps=16.58

.ends
