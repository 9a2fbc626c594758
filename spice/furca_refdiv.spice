.subckt furca_refdiv vdd vss vref vcm vcal en

* 79 equal units, 33 above vcm, 26 between the taps, 20 below vcal
* about 3.1 kOhm each, 5 uA from 1.2 V
* upper leg
xtop1 vref top1 vss sky130_fd_pr__res_high_po w=1.41 l=12
xtop2 top1 top2 vss sky130_fd_pr__res_high_po w=1.41 l=12
xtop3 top2 top3 vss sky130_fd_pr__res_high_po w=1.41 l=12
xtop4 top3 top4 vss sky130_fd_pr__res_high_po w=1.41 l=12
xtop5 top4 top5 vss sky130_fd_pr__res_high_po w=1.41 l=12
xtop6 top5 top6 vss sky130_fd_pr__res_high_po w=1.41 l=12
xtop7 top6 top7 vss sky130_fd_pr__res_high_po w=1.41 l=12
xtop8 top7 top8 vss sky130_fd_pr__res_high_po w=1.41 l=12
xtop9 top8 top9 vss sky130_fd_pr__res_high_po w=1.41 l=12
xtop10 top9 top10 vss sky130_fd_pr__res_high_po w=1.41 l=12
xtop11 top10 top11 vss sky130_fd_pr__res_high_po w=1.41 l=12
xtop12 top11 top12 vss sky130_fd_pr__res_high_po w=1.41 l=12
xtop13 top12 top13 vss sky130_fd_pr__res_high_po w=1.41 l=12
xtop14 top13 top14 vss sky130_fd_pr__res_high_po w=1.41 l=12
xtop15 top14 top15 vss sky130_fd_pr__res_high_po w=1.41 l=12
xtop16 top15 top16 vss sky130_fd_pr__res_high_po w=1.41 l=12
xtop17 top16 top17 vss sky130_fd_pr__res_high_po w=1.41 l=12
xtop18 top17 top18 vss sky130_fd_pr__res_high_po w=1.41 l=12
xtop19 top18 top19 vss sky130_fd_pr__res_high_po w=1.41 l=12
xtop20 top19 top20 vss sky130_fd_pr__res_high_po w=1.41 l=12
xtop21 top20 top21 vss sky130_fd_pr__res_high_po w=1.41 l=12
xtop22 top21 top22 vss sky130_fd_pr__res_high_po w=1.41 l=12
xtop23 top22 top23 vss sky130_fd_pr__res_high_po w=1.41 l=12
xtop24 top23 top24 vss sky130_fd_pr__res_high_po w=1.41 l=12
xtop25 top24 top25 vss sky130_fd_pr__res_high_po w=1.41 l=12
xtop26 top25 top26 vss sky130_fd_pr__res_high_po w=1.41 l=12
xtop27 top26 top27 vss sky130_fd_pr__res_high_po w=1.41 l=12
xtop28 top27 top28 vss sky130_fd_pr__res_high_po w=1.41 l=12
xtop29 top28 top29 vss sky130_fd_pr__res_high_po w=1.41 l=12
xtop30 top29 top30 vss sky130_fd_pr__res_high_po w=1.41 l=12
xtop31 top30 top31 vss sky130_fd_pr__res_high_po w=1.41 l=12
xtop32 top31 top32 vss sky130_fd_pr__res_high_po w=1.41 l=12
xtop33 top32 vcm vss sky130_fd_pr__res_high_po w=1.41 l=12

* calibration step
xmiddle1 vcm middle1 vss sky130_fd_pr__res_high_po w=1.41 l=12
xmiddle2 middle1 middle2 vss sky130_fd_pr__res_high_po w=1.41 l=12
xmiddle3 middle2 middle3 vss sky130_fd_pr__res_high_po w=1.41 l=12
xmiddle4 middle3 middle4 vss sky130_fd_pr__res_high_po w=1.41 l=12
xmiddle5 middle4 middle5 vss sky130_fd_pr__res_high_po w=1.41 l=12
xmiddle6 middle5 middle6 vss sky130_fd_pr__res_high_po w=1.41 l=12
xmiddle7 middle6 middle7 vss sky130_fd_pr__res_high_po w=1.41 l=12
xmiddle8 middle7 middle8 vss sky130_fd_pr__res_high_po w=1.41 l=12
xmiddle9 middle8 middle9 vss sky130_fd_pr__res_high_po w=1.41 l=12
xmiddle10 middle9 middle10 vss sky130_fd_pr__res_high_po w=1.41 l=12
xmiddle11 middle10 middle11 vss sky130_fd_pr__res_high_po w=1.41 l=12
xmiddle12 middle11 middle12 vss sky130_fd_pr__res_high_po w=1.41 l=12
xmiddle13 middle12 middle13 vss sky130_fd_pr__res_high_po w=1.41 l=12
xmiddle14 middle13 middle14 vss sky130_fd_pr__res_high_po w=1.41 l=12
xmiddle15 middle14 middle15 vss sky130_fd_pr__res_high_po w=1.41 l=12
xmiddle16 middle15 middle16 vss sky130_fd_pr__res_high_po w=1.41 l=12
xmiddle17 middle16 middle17 vss sky130_fd_pr__res_high_po w=1.41 l=12
xmiddle18 middle17 middle18 vss sky130_fd_pr__res_high_po w=1.41 l=12
xmiddle19 middle18 middle19 vss sky130_fd_pr__res_high_po w=1.41 l=12
xmiddle20 middle19 middle20 vss sky130_fd_pr__res_high_po w=1.41 l=12
xmiddle21 middle20 middle21 vss sky130_fd_pr__res_high_po w=1.41 l=12
xmiddle22 middle21 middle22 vss sky130_fd_pr__res_high_po w=1.41 l=12
xmiddle23 middle22 middle23 vss sky130_fd_pr__res_high_po w=1.41 l=12
xmiddle24 middle23 middle24 vss sky130_fd_pr__res_high_po w=1.41 l=12
xmiddle25 middle24 middle25 vss sky130_fd_pr__res_high_po w=1.41 l=12
xmiddle26 middle25 vcal vss sky130_fd_pr__res_high_po w=1.41 l=12

* lower leg
xbottom1 vcal bottom1 vss sky130_fd_pr__res_high_po w=1.41 l=12
xbottom2 bottom1 bottom2 vss sky130_fd_pr__res_high_po w=1.41 l=12
xbottom3 bottom2 bottom3 vss sky130_fd_pr__res_high_po w=1.41 l=12
xbottom4 bottom3 bottom4 vss sky130_fd_pr__res_high_po w=1.41 l=12
xbottom5 bottom4 bottom5 vss sky130_fd_pr__res_high_po w=1.41 l=12
xbottom6 bottom5 bottom6 vss sky130_fd_pr__res_high_po w=1.41 l=12
xbottom7 bottom6 bottom7 vss sky130_fd_pr__res_high_po w=1.41 l=12
xbottom8 bottom7 bottom8 vss sky130_fd_pr__res_high_po w=1.41 l=12
xbottom9 bottom8 bottom9 vss sky130_fd_pr__res_high_po w=1.41 l=12
xbottom10 bottom9 bottom10 vss sky130_fd_pr__res_high_po w=1.41 l=12
xbottom11 bottom10 bottom11 vss sky130_fd_pr__res_high_po w=1.41 l=12
xbottom12 bottom11 bottom12 vss sky130_fd_pr__res_high_po w=1.41 l=12
xbottom13 bottom12 bottom13 vss sky130_fd_pr__res_high_po w=1.41 l=12
xbottom14 bottom13 bottom14 vss sky130_fd_pr__res_high_po w=1.41 l=12
xbottom15 bottom14 bottom15 vss sky130_fd_pr__res_high_po w=1.41 l=12
xbottom16 bottom15 bottom16 vss sky130_fd_pr__res_high_po w=1.41 l=12
xbottom17 bottom16 bottom17 vss sky130_fd_pr__res_high_po w=1.41 l=12
xbottom18 bottom17 bottom18 vss sky130_fd_pr__res_high_po w=1.41 l=12
xbottom19 bottom18 bottom19 vss sky130_fd_pr__res_high_po w=1.41 l=12
xbottom20 bottom19 foot vss sky130_fd_pr__res_high_po w=1.41 l=12

* power-down switch
* Ron of about 80 Ohm is 0.03% of the string, so it barely moves the step.
xswitch foot en vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* decoupling, about 0.11 us against each tap's thevenin resistance
xcvcm vcm vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcvcal vcal vss sky130_fd_pr__cap_mim_m3_1 w=34 l=34

* routes to the otas and the comparator
cw_vcm vcm vss 50f
cw_vcal vcal vss 30f
.ends
