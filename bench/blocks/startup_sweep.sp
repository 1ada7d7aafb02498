qc_startup release sweep testbench
* ---------------------------------------------------------------------------
* startup_sweep.sp: injection against copy current over PG
* ---------------------------------------------------------------------------
.include ../../build/models/tt.spice
.include ../../cells/qc_startup.spice
.temp 27
.param vsupply = 3.3

* ===========================================================================
* Supply, block and loads
* ===========================================================================
vsup  vdd 0   {vsupply}
vpg   vdd pg  0
xsu   vdd 0   pg  a1 ibo ibb qc_startup
va1   a1  0   1.2
xlo   ibo ibo 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlb   ibb ibb 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Replica of the copy device held in saturation, because the copy inside the
* cell drops into triode once it outruns the reference.
xrep  rep pg  vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=18 ad=1.16 as=1.16 pd=8.58 ps=8.58
vrep  rep 0   0

* ===========================================================================
* Run and figures
* ===========================================================================
.control
save i(vpg) i(vrep) @m.xsu.xmpc.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xsu.xmr1.msky130_fd_pr__nfet_g5v0d10v5[id]
dc vpg 0 2 0.01
let inj = i(vpg)
let copy = @m.xsu.xmpc.msky130_fd_pr__pfet_g5v0d10v5[id]
let copy_sat = i(vrep)
let reference = @m.xsu.xmr1.msky130_fd_pr__nfet_g5v0d10v5[id]
meas dc vsg_release when inj=500n fall=last
meas dc copy_release find copy_sat when inj=500n fall=last
meas dc ref_release find reference when inj=500n fall=last
meas dc inj_max max inj
meas dc inj_off find inj at=1.4
meas dc copy_normal find copy_sat at=1.4
let copy_release_na = copy_release*1e9
let ref_release_na = ref_release*1e9
let inj_max_ua = inj_max*1e6
let inj_off_na = inj_off*1e9
let copy_normal_na = copy_normal*1e9
echo "vsg_release = $&vsg_release"
echo "copy_release_na = $&copy_release_na"
echo "ref_release_na = $&ref_release_na"
echo "inj_max_ua = $&inj_max_ua"
echo "inj_off_na = $&inj_off_na"
echo "copy_normal_na = $&copy_normal_na"
let inj_ua = inj*1e6
let copy_ua = copy_sat*1e6
wrdata startup_sweep.out copy_ua inj_ua
.endc
.end
