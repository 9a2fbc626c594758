Furca resonator inverter and vcmb follower loop gain
.include $ROOT/spice/furca_resonator.spice

vsup vdd 0 {vdd}
vcmsrc vcmdiv 0 0.7
rcm vcmdiv vcm 30k
ccm vcm 0 2p
ibinv ibinv 0 10u
rbinv ibinv 0 10meg
ibfol ibfol 0 10u
rbfol ibfol 0 10meg
ibres ibres 0 10u
rbres ibres 0 10meg
ven en 0 {vdd}

* resonator with the probe between its inverter's OTA and the inverter output, y2 held and the
* tee into a held summing node
vy2 y2 0 0.7
xinv vdd 0 vcm vcmbh y2 sum1h oinv neg ibinv en furca_resonator
vprinv oinv neg 0 ac 0
iprinv 0 oinv 0 ac 0
vcmbh vcmbh 0 0.7
vsum1h sum1h 0 0.7
cmux y2 0 20f

* vcmb follower with the resonator shunt, reference and switch capacitance and dac dumps
xfol vdd 0 vcm vcmb ofol ibfol en furca_ota
vprfol ofol vcmb 0 ac 0
iprfol 0 ofol 0 ac 0
xres vdd 0 vcm vcmb y2 sum1h inverted inverted ibres en furca_resonator
cref vcmb 0 0.3p
cw_vcmb vcmb 0 30f
idump 0 vcmb 3u
rdump vcmb 0 100meg

.control
* one thread a run
set num_threads=1
save oinv neg ofol vcmb xinv.xota.tail xfol.tail vdd vprinv#branch vprfol#branch
op
let vsd_inv = v(vdd) - v(xinv.xota.tail)
let vsd_fol = v(vdd) - v(xfol.tail)
let vsd = min(vsd_inv, vsd_fol)
echo "tail_vsd_v = $&vsd"
let vcmb_dc = v(vcmb)
echo "vcmb_v = $&vcmb_dc"

* inverter
alter vprinv acmag=1
alter iprinv acmag=0
ac dec 40 1e3 1e10
alter vprinv acmag=0
alter iprinv acmag=1
ac dec 40 1e3 1e10
let t = -1/(1 - 1/(2*(ac1.i(vprinv)*ac2.v(oinv) - ac1.v(oinv)*ac2.i(vprinv)) + ac1.v(oinv) + ac2.i(vprinv)))
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac ugf_inverter_hz when tdb=0 fall=last
meas ac phase_inverter_deg find tph when tdb=0 fall=last
let pm_inverter = 180 + phase_inverter_deg
let ugf_inverter_mhz = ugf_inverter_hz/1e6
let gain_inverter_db = tdb[0]
echo "pm_inverter_deg = $&pm_inverter"
echo "ugf_inverter_mhz = $&ugf_inverter_mhz"
set pm1 = $&pm_inverter
set ugf1 = $&ugf_inverter_mhz

* follower
alter vprinv acmag=0
alter iprinv acmag=0
alter vprfol acmag=1
alter iprfol acmag=0
ac dec 40 1e3 1e10
alter vprfol acmag=0
alter iprfol acmag=1
ac dec 40 1e3 1e10
let t = -1/(1 - 1/(2*(ac3.i(vprfol)*ac4.v(ofol) - ac3.v(ofol)*ac4.i(vprfol)) + ac3.v(ofol) + ac4.i(vprfol)))
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac ugf_follower_hz when tdb=0 fall=last
meas ac phase_follower_deg find tph when tdb=0 fall=last
let pm_follower = 180 + phase_follower_deg
let ugf_follower_mhz = ugf_follower_hz/1e6
let gain_follower_db = tdb[0]
echo "pm_follower_deg = $&pm_follower"
echo "ugf_follower_mhz = $&ugf_follower_mhz"
echo "gain_follower_db = $&gain_follower_db"
set pm2 = $&pm_follower
set ugf2 = $&ugf_follower_mhz

* worst case
compose pms values $pm1 $pm2
compose ugfs values $ugf1 $ugf2
let pm_deg = vecmin(pms)
let ugf_mhz = vecmin(ugfs)
echo "pm_deg = $&pm_deg"
echo "ugf_mhz = $&ugf_mhz"
.endc
.end
