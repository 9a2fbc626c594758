.subckt furca_dac vdd vss iref en s1 s1b s2 s2b s3 s3b out1 out2 out3 dump
* a low sN gate steers cell N into outN and a low sNb gate into dump

* reference diode
* every mirror is built from one unit, because the models scale corner shifts with each finger's width:
* 0.2 uA nmos units on iref, 0.1 uA nmos units in the direct path and 0.2 uA pmos units
* The units that set the main DAC's ratio are separate instances, each with its own mismatch draw. The
* cascodes, the second DAC and the direct DAC are one device with a finger per unit, which simulates
* faster, and whose mismatch the models scale with the total width as they would the average of the units.
* lower units long for matching, upper units sixteen times their w/l, so that every lower unit sees the same vds
* The units on iref are l = 4, not 8. Switching the turnaround on kicks iref through their gates,
* and with half the length iref recovers within the bias phase, for twice the threshold mismatch.
* the precise mirrors carry source resistors of about 0.15 V (nmos) and 0.25 V (pmos), which
* divide the threshold mismatch of the units by about four and leave the poly ratio to set the current
xref_lower1 ref_mid iref ref_source vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xref_lower2 ref_mid iref ref_source vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xref_lower3 ref_mid iref ref_source vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xref_lower4 ref_mid iref ref_source vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xref_lower5 ref_mid iref ref_source vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* one device of five fingers, since a cascode sets no current ratio
xref_upper iref iref ref_mid vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=5 ad=2.9 as=2.9 pd=22.9 ps=22.9
* 150 kohm at 1 uA, four series segments of the 37.5 kohm unit
xref_res1 ref_source ref_res1 vss sky130_fd_pr__res_high_po w=1 l=118
xref_res2 ref_res1 ref_res2 vss sky130_fd_pr__res_high_po w=1 l=118
xref_res3 ref_res2 ref_res3 vss sky130_fd_pr__res_high_po w=1 l=118
xref_res4 ref_res3 vss vss sky130_fd_pr__res_high_po w=1 l=118
cw_iref iref vss 20f

* turnaround
* 4 uA, so the pmos gate line recovers from vdd within the bias phase
* a larger ratio puts more gate area on iref, whose kick at turn-on then outlasts the gate line slew
xturn_lower1 turn_mid_n iref turn_source_n vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xturn_lower2 turn_mid_n iref turn_source_n vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xturn_lower3 turn_mid_n iref turn_source_n vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xturn_lower4 turn_mid_n iref turn_source_n vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xturn_lower5 turn_mid_n iref turn_source_n vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xturn_lower6 turn_mid_n iref turn_source_n vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xturn_lower7 turn_mid_n iref turn_source_n vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xturn_lower8 turn_mid_n iref turn_source_n vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xturn_lower9 turn_mid_n iref turn_source_n vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xturn_lower10 turn_mid_n iref turn_source_n vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xturn_lower11 turn_mid_n iref turn_source_n vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xturn_lower12 turn_mid_n iref turn_source_n vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xturn_lower13 turn_mid_n iref turn_source_n vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xturn_lower14 turn_mid_n iref turn_source_n vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xturn_lower15 turn_mid_n iref turn_source_n vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xturn_lower16 turn_mid_n iref turn_source_n vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xturn_lower17 turn_mid_n iref turn_source_n vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xturn_lower18 turn_mid_n iref turn_source_n vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xturn_lower19 turn_mid_n iref turn_source_n vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xturn_lower20 turn_mid_n iref turn_source_n vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* one device of twenty fingers, since a cascode sets no current ratio
xturn_upper turn_sink iref turn_mid_n vss sky130_fd_pr__nfet_01v8 w=40 l=1 nf=20 ad=11.6 as=11.6 pd=91.6 ps=91.6
* 37.5 kohm, four parallel strings of the reference resistor
xturn_res_n1_1 turn_source_n turn_res_n1_1 vss sky130_fd_pr__res_high_po w=1 l=118
xturn_res_n1_2 turn_res_n1_1 turn_res_n1_2 vss sky130_fd_pr__res_high_po w=1 l=118
xturn_res_n1_3 turn_res_n1_2 turn_res_n1_3 vss sky130_fd_pr__res_high_po w=1 l=118
xturn_res_n1_4 turn_res_n1_3 vss vss sky130_fd_pr__res_high_po w=1 l=118
xturn_res_n2_1 turn_source_n turn_res_n2_1 vss sky130_fd_pr__res_high_po w=1 l=118
xturn_res_n2_2 turn_res_n2_1 turn_res_n2_2 vss sky130_fd_pr__res_high_po w=1 l=118
xturn_res_n2_3 turn_res_n2_2 turn_res_n2_3 vss sky130_fd_pr__res_high_po w=1 l=118
xturn_res_n2_4 turn_res_n2_3 vss vss sky130_fd_pr__res_high_po w=1 l=118
xturn_res_n3_1 turn_source_n turn_res_n3_1 vss sky130_fd_pr__res_high_po w=1 l=118
xturn_res_n3_2 turn_res_n3_1 turn_res_n3_2 vss sky130_fd_pr__res_high_po w=1 l=118
xturn_res_n3_3 turn_res_n3_2 turn_res_n3_3 vss sky130_fd_pr__res_high_po w=1 l=118
xturn_res_n3_4 turn_res_n3_3 vss vss sky130_fd_pr__res_high_po w=1 l=118
xturn_res_n4_1 turn_source_n turn_res_n4_1 vss sky130_fd_pr__res_high_po w=1 l=118
xturn_res_n4_2 turn_res_n4_1 turn_res_n4_2 vss sky130_fd_pr__res_high_po w=1 l=118
xturn_res_n4_3 turn_res_n4_2 turn_res_n4_3 vss sky130_fd_pr__res_high_po w=1 l=118
xturn_res_n4_4 turn_res_n4_3 vss vss sky130_fd_pr__res_high_po w=1 l=118
xturn_enable pcas en turn_sink vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 41 kohm, 0.17 V at 4 uA, keeps the turnaround cascode saturated at the fast corner and the nmos turnaround at the slow one
xturn_res pgate pcas vss sky130_fd_pr__res_high_po w=0.5 l=65
* one device of twenty fingers, since a cascode sets no current ratio
xturn_cascode pgate pcas turn_mid vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 nf=20 ad=11.6 as=11.6 pd=91.6 ps=91.6
xturn_diode1 turn_mid pgate turn_source vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xturn_diode2 turn_mid pgate turn_source vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xturn_diode3 turn_mid pgate turn_source vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xturn_diode4 turn_mid pgate turn_source vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xturn_diode5 turn_mid pgate turn_source vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xturn_diode6 turn_mid pgate turn_source vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xturn_diode7 turn_mid pgate turn_source vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xturn_diode8 turn_mid pgate turn_source vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xturn_diode9 turn_mid pgate turn_source vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xturn_diode10 turn_mid pgate turn_source vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xturn_diode11 turn_mid pgate turn_source vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xturn_diode12 turn_mid pgate turn_source vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xturn_diode13 turn_mid pgate turn_source vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xturn_diode14 turn_mid pgate turn_source vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xturn_diode15 turn_mid pgate turn_source vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xturn_diode16 turn_mid pgate turn_source vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xturn_diode17 turn_mid pgate turn_source vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xturn_diode18 turn_mid pgate turn_source vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xturn_diode19 turn_mid pgate turn_source vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xturn_diode20 turn_mid pgate turn_source vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 62.5 kohm, four parallel strings of the main cell resistor
xturn_res_p1_1 vdd turn_res_p1_1 vdd sky130_fd_pr__res_high_po w=1 l=197
xturn_res_p1_2 turn_res_p1_1 turn_res_p1_2 vdd sky130_fd_pr__res_high_po w=1 l=197
xturn_res_p1_3 turn_res_p1_2 turn_res_p1_3 vdd sky130_fd_pr__res_high_po w=1 l=197
xturn_res_p1_4 turn_res_p1_3 turn_source vdd sky130_fd_pr__res_high_po w=1 l=197
xturn_res_p2_1 vdd turn_res_p2_1 vdd sky130_fd_pr__res_high_po w=1 l=197
xturn_res_p2_2 turn_res_p2_1 turn_res_p2_2 vdd sky130_fd_pr__res_high_po w=1 l=197
xturn_res_p2_3 turn_res_p2_2 turn_res_p2_3 vdd sky130_fd_pr__res_high_po w=1 l=197
xturn_res_p2_4 turn_res_p2_3 turn_source vdd sky130_fd_pr__res_high_po w=1 l=197
xturn_res_p3_1 vdd turn_res_p3_1 vdd sky130_fd_pr__res_high_po w=1 l=197
xturn_res_p3_2 turn_res_p3_1 turn_res_p3_2 vdd sky130_fd_pr__res_high_po w=1 l=197
xturn_res_p3_3 turn_res_p3_2 turn_res_p3_3 vdd sky130_fd_pr__res_high_po w=1 l=197
xturn_res_p3_4 turn_res_p3_3 turn_source vdd sky130_fd_pr__res_high_po w=1 l=197
xturn_res_p4_1 vdd turn_res_p4_1 vdd sky130_fd_pr__res_high_po w=1 l=197
xturn_res_p4_2 turn_res_p4_1 turn_res_p4_2 vdd sky130_fd_pr__res_high_po w=1 l=197
xturn_res_p4_3 turn_res_p4_2 turn_res_p4_3 vdd sky130_fd_pr__res_high_po w=1 l=197
xturn_res_p4_4 turn_res_p4_3 turn_source vdd sky130_fd_pr__res_high_po w=1 l=197
* long, so its leakage at 85 C stays far below the turnaround current
xpgate_off pgate en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
cw_pgate pgate vss 100f
cw_pcas pcas vss 50f

* main cell, 1 uA
* 250 kohm, four series segments of w 1 for 0.13% matching
xmain_res1 vdd main_res1 vdd sky130_fd_pr__res_high_po w=1 l=197
xmain_res2 main_res1 main_res2 vdd sky130_fd_pr__res_high_po w=1 l=197
xmain_res3 main_res2 main_res3 vdd sky130_fd_pr__res_high_po w=1 l=197
xmain_res4 main_res3 main_source vdd sky130_fd_pr__res_high_po w=1 l=197
xmain_source1 main_mid pgate main_source vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmain_source2 main_mid pgate main_source vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmain_source3 main_mid pgate main_source vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmain_source4 main_mid pgate main_source vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmain_source5 main_mid pgate main_source vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* one device of five fingers, since a cascode sets no current ratio
xmain_cascode main_common pcas main_mid vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 nf=5 ad=2.9 as=2.9 pd=22.9 ps=22.9
* Minimum switches, because the charge that their gates kick into main_common is shared unevenly
* between out1 and dump at the two edges of a pulse, and that charge goes with the gate area.
xmain_switch out1 s1 main_common vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmain_dump dump s1b main_common vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* dac2 cell, 1.6 uA
* 156 kohm, narrow, because 10% is enough here
xdac2_res vdd dac2_source vdd sky130_fd_pr__res_high_po w=0.5 l=245.6
* one device of eight fingers, because 10% is enough here
xdac2_source dac2_mid pgate dac2_source vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 nf=8 ad=4.64 as=4.64 pd=36.64 ps=36.64
* one device of eight fingers, since a cascode sets no current ratio
xdac2_cascode dac2_common pcas dac2_mid vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=8 ad=4.64 as=4.64 pd=36.64 ps=36.64
xdac2_switch out2 s2 dac2_common vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdac2_dump dump s2b dac2_common vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* dac2 offset sink, 0.8 uA
* one device of four fingers, because 10% is enough here
xdac2_sink_lower dac2_sink_mid iref dac2_sink_source vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=4 ad=0.58 as=0.58 pd=6.32 ps=6.32
* one device of four fingers, since a cascode sets no current ratio
xdac2_sink_upper dac2_sink_d iref dac2_sink_mid vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=4 ad=2.32 as=2.32 pd=18.32 ps=18.32
* 187 kohm, narrow, because 10% is enough here
xdac2_sink_res dac2_sink_source vss vss sky130_fd_pr__res_high_po w=0.5 l=295.2
xdac2_sink_enable out2 en dac2_sink_d vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* direct cell, 1 uA
* no cascode, so the cell still sources its current with out3 at 1.17 V and vdd at 1.62 V
* 250 kohm, narrow, because 10% is enough here
xdirect_res vdd direct_source vdd sky130_fd_pr__res_high_po w=0.5 l=393.8
* one device of five fingers, because 10% is enough here
xdirect_source direct_common pgate direct_source vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=4 nf=5 ad=2.9 as=2.9 pd=22.9 ps=22.9
xdirect_switch out3 s3 direct_common vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdirect_dump dump s3b direct_common vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* direct offset sink, 0.5 uA
* mirrored from its own undegenerated diode, so that the sink stays saturated with out3 at 0.23 V
xdirect_feed_res vdd direct_feed_source vdd sky130_fd_pr__res_high_po w=0.5 l=393.8
* one device of five fingers, because 10% is enough here
xdirect_feed direct_ref pgate direct_feed_source vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=4 nf=5 ad=2.9 as=2.9 pd=22.9 ps=22.9
* one device of ten fingers, because 10% is enough here
xdirect_ref_lower direct_ref_mid direct_ref vss vss sky130_fd_pr__nfet_01v8 w=5 l=8 nf=10 ad=1.45 as=1.45 pd=15.8 ps=15.8
* one device of ten fingers, since a cascode sets no current ratio
xdirect_ref_upper direct_ref direct_ref direct_ref_mid vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=10 ad=2.9 as=2.9 pd=25.8 ps=25.8
* one device of five fingers, because 10% is enough here
xdirect_sink_lower direct_sink_mid direct_ref vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=8 nf=5 ad=0.725 as=0.725 pd=7.9 ps=7.9
* one device of five fingers, since a cascode sets no current ratio
xdirect_sink_upper direct_sink_d direct_ref direct_sink_mid vss sky130_fd_pr__nfet_01v8 w=5 l=1 nf=5 ad=1.45 as=1.45 pd=12.9 ps=12.9
xdirect_sink_enable out3 en direct_sink_d vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends
