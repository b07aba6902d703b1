liptrak_pass block testbench
* ------------------------------------------------------------------
* pass.sp  operating points of the pass device and replica
* ------------------------------------------------------------------

* ------------------------------------------------------------------
* corner
* ------------------------------------------------------------------
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
* gm*ro near dropout and the drop at full drive are worst when hot
.temp 125
.param vdd = 3.3

.csparam vdd = {vdd}

* ------------------------------------------------------------------
* block
* ------------------------------------------------------------------
.subckt liptrak_pass VIN GATE VOUT SENSE
.include ../../build/netlist/liptrak_pass.spice
.ends liptrak_pass

* ------------------------------------------------------------------
* three separate copies
* ------------------------------------------------------------------
* 20 mA with 0.35 V from VIN to the drain, gate found by a sweep
VINW  vinw  0  {vdd}
VGW   gw    0  dc {vdd-1} ac 1
VDW   dw    0  {vdd-0.35}
VSW   sw    0  {vdd-0.35}
XPW   vinw  gw  dw  sw  liptrak_pass

* gate at VSS, VIN at 2.7 V, 20 mA drawn from the drain
VIND  vind  0  2.7
VGD   gd    0  dc 0 ac 1
IDD   dd    0  20m
VSD   sd    0  1.5
XPD   vind  gd  dd  sd  liptrak_pass

* pass drain and SENSE held at the same Vsd of 1 V
VINR  vinr  0  {vdd}
VGR   gr    0  {vdd-1.5}
VDR   dr    0  {vdd-1}
VSR   sr    0  {vdd-1}
XPR   vinr  gr  dr  sr  liptrak_pass

.control
set num_threads=1
set numdgt=5

* ------------------------------------------------------------------
* worst bias: gate voltage, gm, ro
* ------------------------------------------------------------------
dc VGW $&vdd 0 -1m
let gm_v = abs(deriv(i(vdw)))
meas dc vg20 find v(gw) when i(vdw)=20m
meas dc gm_s find gm_v when i(vdw)=20m
let vsg_v = vdd - vg20
let gm_ms = gm_s*1e3
print vsg_v gm_ms
alter VGW dc = $&vg20

op
let id_ma = i(vdw)*1e3
let vsd_v = v(vinw) - v(dw)
let vdsat_v = abs(@m.xpw.xmp1.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
print id_ma vsd_v vdsat_v

let vdlow = vdd - 0.45
let vdhigh = vdd - 0.25
dc VDW $&vdlow $&vdhigh 1m
let vdnom = vdd - 0.35
let gds_v = abs(deriv(i(vdw)))
meas dc gds_s find gds_v at=$&vdnom
let ro_ohm = 1/gds_s
let gm_ro = dc1.gm_s*ro_ohm
print ro_ohm gm_ro

ac lin 1 1k 1k
let cg_worst_pf = abs(imag(i(vgw)))/(2*pi*1k)*1e12
let cg_gate0_pf = abs(imag(i(vgd)))/(2*pi*1k)*1e12
print cg_worst_pf cg_gate0_pf

* ------------------------------------------------------------------
* drop with the gate at VSS
* ------------------------------------------------------------------
op
let drop_mv = (v(vind) - v(dd))*1e3
print drop_mv

* ------------------------------------------------------------------
* replica ratio at the same Vsd
* ------------------------------------------------------------------
let vglow = vdd - 2.6
let vghigh = vdd - 0.5
dc VGR $&vglow $&vghigh 1m
let ratio = i(vdr)/i(vsr)
let vsg_r = vdd - v(gr)
meas dc ratio_1ma find ratio when i(vdr)=1m
meas dc ratio_50ma find ratio when i(vdr)=50m
meas dc vsg_1ma find vsg_r when i(vdr)=1m
meas dc vsg_50ma find vsg_r when i(vdr)=50m
print ratio_1ma ratio_50ma vsg_1ma vsg_50ma
.endc
.end
