.subckt furca_resonator vdd vss vcm vcmb in out drive inverted ibias en

* unity-gain inverter around vcm
* 250 kOhm each
xrin in inv vss sky130_fd_pr__res_high_po w=0.35 l=250.3
xrfb inv inverted vss sky130_fd_pr__res_high_po w=0.35 l=250.3
* 50 fF across both resistors cancels the feedback pole that the input pair's
* gate capacitance would otherwise put near the crossover
xcin in inv sky130_fd_pr__cap_mim_m3_1 w=4.82 l=4.82
xcfb inv inverted sky130_fd_pr__cap_mim_m3_1 w=4.82 l=4.82
* drive is the OTA output, joined to inverted one level up, so that a stability bench can probe the loop
xota vdd vss vcm inv drive ibias en furca_ota

* tee network
* 250 kOhm into a 5.1 kOhm shunt, then 2.5 MOhm, gives 125 MOhm of transresistance.
* The 2.5 MOhm leg keeps integrator 1's offset current at 2 nA per 5 mV.
xrleg inverted tee vss sky130_fd_pr__res_high_po w=0.35 l=250.3
xrsh tee vcmb vss sky130_fd_pr__res_high_po w=0.69 l=9.73
* 2.5 MOhm in ten sections, which spreads its substrate capacitance
xrout0 tee out0 vss sky130_fd_pr__res_high_po w=0.35 l=250.3
xrout1 out0 out1 vss sky130_fd_pr__res_high_po w=0.35 l=250.3
xrout2 out1 out2 vss sky130_fd_pr__res_high_po w=0.35 l=250.3
xrout3 out2 out3 vss sky130_fd_pr__res_high_po w=0.35 l=250.3
xrout4 out3 out4 vss sky130_fd_pr__res_high_po w=0.35 l=250.3
xrout5 out4 out5 vss sky130_fd_pr__res_high_po w=0.35 l=250.3
xrout6 out5 out6 vss sky130_fd_pr__res_high_po w=0.35 l=250.3
xrout7 out6 out7 vss sky130_fd_pr__res_high_po w=0.35 l=250.3
xrout8 out7 out8 vss sky130_fd_pr__res_high_po w=0.35 l=250.3
xrout9 out8 out vss sky130_fd_pr__res_high_po w=0.35 l=250.3

* wire loads
cw_inverted inverted vss 10f
cw_out out vss 20f

.ends
