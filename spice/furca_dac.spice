.subckt furca_dac vdd vss iref en s1 s1b s2 s2b s3 s3b out1 out2 out3 dump
* a low sN gate steers cell N into outN and a low sNb gate into dump

* reference diode
* 0.2 uA a finger, long for matching
xref_diode ref_mid iref vss vss sky130_fd_pr__nfet_01v8 w=5 l=8 nf=5 ad=1.45 as=1.45 pd=12.9 ps=12.9
* sixteen times the lower w/l, so both lower devices of each mirror see the same vds
xref_upper iref iref ref_mid vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=5 ad=2.9 as=2.9 pd=22.9 ps=22.9
cw_iref iref vss 20f

* turnaround
* four times the reference, so the pmos gate line recovers from vdd within the bias phase
* a larger ratio puts more gate area on iref, whose kick at turn-on then outlasts the gate line slew
* copies of the reference pair, repeated so each draws its own mismatch
xturn_mirror1 turn_mid_n iref vss vss sky130_fd_pr__nfet_01v8 w=5 l=8 nf=5 ad=1.45 as=1.45 pd=12.9 ps=12.9
xturn_mirror2 turn_mid_n iref vss vss sky130_fd_pr__nfet_01v8 w=5 l=8 nf=5 ad=1.45 as=1.45 pd=12.9 ps=12.9
xturn_mirror3 turn_mid_n iref vss vss sky130_fd_pr__nfet_01v8 w=5 l=8 nf=5 ad=1.45 as=1.45 pd=12.9 ps=12.9
xturn_mirror4 turn_mid_n iref vss vss sky130_fd_pr__nfet_01v8 w=5 l=8 nf=5 ad=1.45 as=1.45 pd=12.9 ps=12.9
xturn_upper1 turn_sink iref turn_mid_n vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=5 ad=2.9 as=2.9 pd=22.9 ps=22.9
xturn_upper2 turn_sink iref turn_mid_n vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=5 ad=2.9 as=2.9 pd=22.9 ps=22.9
xturn_upper3 turn_sink iref turn_mid_n vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=5 ad=2.9 as=2.9 pd=22.9 ps=22.9
xturn_upper4 turn_sink iref turn_mid_n vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=5 ad=2.9 as=2.9 pd=22.9 ps=22.9
xturn_enable pcas en turn_sink vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 62 kohm, 0.25 V at 4 uA, keeps the turnaround cascode saturated at the fast corner
xturn_res pgate pcas vss sky130_fd_pr__res_high_po w=0.5 l=95
* copies of the 1 uA unit cell
xturn_cascode1 pgate pcas turn_mid vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 nf=5 ad=2.9 as=2.9 pd=22.9 ps=22.9
xturn_cascode2 pgate pcas turn_mid vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 nf=5 ad=2.9 as=2.9 pd=22.9 ps=22.9
xturn_cascode3 pgate pcas turn_mid vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 nf=5 ad=2.9 as=2.9 pd=22.9 ps=22.9
xturn_cascode4 pgate pcas turn_mid vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 nf=5 ad=2.9 as=2.9 pd=22.9 ps=22.9
xturn_diode1 turn_mid pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=4 nf=5 ad=2.9 as=2.9 pd=22.9 ps=22.9
xturn_diode2 turn_mid pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=4 nf=5 ad=2.9 as=2.9 pd=22.9 ps=22.9
xturn_diode3 turn_mid pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=4 nf=5 ad=2.9 as=2.9 pd=22.9 ps=22.9
xturn_diode4 turn_mid pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=4 nf=5 ad=2.9 as=2.9 pd=22.9 ps=22.9
* long, so its leakage at 85 C stays far below the 4 uA branch
xpgate_off pgate en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
cw_pgate pgate vss 100f
cw_pcas pcas vss 50f

* main cell, 1 uA
xmain_source main_mid pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=4 nf=5 ad=2.9 as=2.9 pd=22.9 ps=22.9
xmain_cascode main_common pcas main_mid vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 nf=5 ad=2.9 as=2.9 pd=22.9 ps=22.9
xmain_switch out1 s1 main_common vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmain_dump dump s1b main_common vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* dac2 cell, 1.6 uA
xdac2_source dac2_mid pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 nf=8 ad=4.64 as=4.64 pd=36.64 ps=36.64
xdac2_cascode dac2_common pcas dac2_mid vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=8 ad=4.64 as=4.64 pd=36.64 ps=36.64
xdac2_switch out2 s2 dac2_common vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdac2_dump dump s2b dac2_common vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* dac2 offset sink, 0.8 uA
xdac2_sink dac2_sink_mid iref vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 nf=4 ad=1.16 as=1.16 pd=10.32 ps=10.32
xdac2_sink_upper dac2_sink_d iref dac2_sink_mid vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=4 ad=2.32 as=2.32 pd=18.32 ps=18.32
xdac2_sink_enable out2 en dac2_sink_d vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* direct cell, 1 uA
* no cascode, so the cell still sources its current with out3 at 1.17 V and vdd at 1.62 V
xdirect_source direct_common pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=4 nf=5 ad=2.9 as=2.9 pd=22.9 ps=22.9
xdirect_switch out3 s3 direct_common vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdirect_dump dump s3b direct_common vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* direct offset sink, 0.5 uA
xdirect_sink direct_sink_mid iref vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=8 nf=2 ad=0.725 as=0.725 pd=6.16 ps=6.16
xdirect_sink_upper direct_sink_d iref direct_sink_mid vss sky130_fd_pr__nfet_01v8 w=5 l=1 nf=2 ad=1.45 as=1.45 pd=11.16 ps=11.16
xdirect_sink_enable out3 en direct_sink_d vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends
