liptrak_bias block testbench
* ------------------------------------------------------------------
* bias.sp  operating point and start-up of liptrak_bias
* ------------------------------------------------------------------

* ------------------------------------------------------------------
* corner
* ------------------------------------------------------------------
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 25
.param vdd = 3.3

.csparam vdd = {vdd}
.options method=gear

* ------------------------------------------------------------------
* block
* ------------------------------------------------------------------
.subckt liptrak_bias VIN VSS IBN1 IBN2 IBN3 IBP1 IBP2 IBP3 BRDY
.include ../../build/netlist/liptrak_bias.spice
.ends liptrak_bias

* the DC value serves the operating points, the ramp is set per transient
VIN  vin   0     dc {vdd} pwl(0 0 1u {vdd})
VAM  vin   vinb  0
XB   vinb  0  ibn1 ibn2 ibn3 ibp1 ibp2 ibp3 brdy  liptrak_bias

* ------------------------------------------------------------------
* loads
* ------------------------------------------------------------------
* NMOS diodes of the error amplifier on IBN
VN1  ibn1  dn1  0
VN2  ibn2  dn2  0
VN3  ibn3  dn3  0
XLN1 dn1 dn1 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=4 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 mult=1 m=1
XLN2 dn2 dn2 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=4 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 mult=1 m=1
XLN3 dn3 dn3 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=4 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 mult=1 m=1

* PMOS diodes of the error amplifier on IBP
VP1  dp1  ibp1  0
VP2  dp2  ibp2  0
VP3  dp3  ibp3  0
XLP1 dp1 dp1 vin vin sky130_fd_pr__pfet_g5v0d10v5 L=4 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 mult=1 m=1
XLP2 dp2 dp2 vin vin sky130_fd_pr__pfet_g5v0d10v5 L=4 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 mult=1 m=1
XLP3 dp3 dp3 vin vin sky130_fd_pr__pfet_g5v0d10v5 L=4 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 mult=1 m=1

* two MOS gates of about 25 fF each on BRDY
XLB1 0   brdy 0   0   sky130_fd_pr__nfet_g5v0d10v5 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
XLB2 vin brdy vin vin sky130_fd_pr__pfet_g5v0d10v5 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1

.control
set num_threads=1
set numdgt=5
let na = 1e9

* ------------------------------------------------------------------
* operating point at the corner supply
* ------------------------------------------------------------------
op
let ibn1_ua = i(vn1)*1e6
let ibn2_ua = i(vn2)*1e6
let ibn3_ua = i(vn3)*1e6
let ibp1_ua = i(vp1)*1e6
let ibp2_ua = i(vp2)*1e6
let ibp3_ua = i(vp3)*1e6
let own_ua = (i(vam) - i(vn1) - i(vn2) - i(vn3))*1e6
let start_na = (abs(@m.xb.xmp23.msky130_fd_pr__pfet_g5v0d10v5[id]) + abs(@m.xb.xmn22.msky130_fd_pr__nfet_g5v0d10v5[id]) + abs(@m.xb.xmn23.msky130_fd_pr__nfet_g5v0d10v5[id]))*na
let brdy_op = v(brdy)
print ibn1_ua ibn2_ua ibn3_ua ibp1_ua ibp2_ua ibp3_ua own_ua start_na brdy_op v(ibn1) v(ibp1)

* ------------------------------------------------------------------
* supply sensitivity, 2.7 V to 3.6 V
* ------------------------------------------------------------------
alter vin dc = 2.7
op
let ibn_lo = i(vn1)
let ibp_lo = i(vp1)
alter vin dc = 3.6
op
let ibn_vin_pct = (i(vn1)/op2.ibn_lo - 1)*100
let ibp_vin_pct = (i(vp1)/op2.ibp_lo - 1)*100
print ibn_vin_pct ibp_vin_pct
alter vin dc = $&vdd

* ------------------------------------------------------------------
* compliance
* ------------------------------------------------------------------
dc VN1 -0.8 $&vdd 0.01
let vhi = vdd - 0.5
meas dc ibn_nom find i(vn1) at=0
meas dc ibn_at_0v3 find i(vn1) when v(ibn1)=0.3
meas dc ibn_at_top find i(vn1) when v(ibn1)=$&vhi
let ibn_low_pct = (ibn_at_0v3/ibn_nom - 1)*100
let ibn_top_pct = (ibn_at_top/ibn_nom - 1)*100
print ibn_low_pct ibn_top_pct
dc VP1 -1.2 $&vdd 0.01
let vhi = vdd - 0.3
meas dc ibp_nom find i(vp1) at=0
meas dc ibp_at_0v4 find i(vp1) when v(ibp1)=0.4
meas dc ibp_at_top find i(vp1) when v(ibp1)=$&vhi
let ibp_low_pct = (ibp_at_0v4/ibp_nom - 1)*100
let ibp_top_pct = (ibp_at_top/ibp_nom - 1)*100
print ibp_low_pct ibp_top_pct

* ------------------------------------------------------------------
* VIN ramp of 1 us from 0 V
* ------------------------------------------------------------------
save v(vin) v(brdy) i(vn1) i(vp1) @m.xb.xmp23.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xb.xmn22.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xb.xmn23.msky130_fd_pr__nfet_g5v0d10v5[id]
alter @vin[pwl] = [ 0 0 1u $&vdd ]
tran 5n 60u 0 20n uic
let vhalf = vdd/2
meas tran t_brdy_us when v(brdy)=$&vhalf rise=1
let t_pre = t_brdy_us - 50n
meas tran brdy_pre_max max v(brdy) from=0 to=$&t_pre
meas tran ibn_at_brdy find i(vn1) when v(brdy)=$&vhalf rise=1
meas tran ibn_end find i(vn1) at=60u
meas tran ibp_end find i(vp1) at=60u
meas tran t_ibn90_us when i(vn1)=0.9u rise=1
meas tran start_mp23 find @m.xb.xmp23.msky130_fd_pr__pfet_g5v0d10v5[id] at=60u
meas tran start_mn22 find @m.xb.xmn22.msky130_fd_pr__nfet_g5v0d10v5[id] at=60u
meas tran start_mn23 find @m.xb.xmn23.msky130_fd_pr__nfet_g5v0d10v5[id] at=60u
let t_brdy_us = t_brdy_us*1e6
let t_ibn90_us = t_ibn90_us*1e6
let ibn_at_brdy_pct = ibn_at_brdy/ibn_end*100
let start_end_na = (abs(start_mp23) + abs(start_mn22) + abs(start_mn23))*na
print t_brdy_us t_ibn90_us brdy_pre_max ibn_at_brdy_pct ibn_end ibp_end start_end_na

* ------------------------------------------------------------------
* VIN ramp of 1 ms from 0 V, then down to 1.8 V
* ------------------------------------------------------------------
alter @vin[pwl] = [ 0 0 1m $&vdd 1.5m $&vdd 3m 1.8 ]
tran 0.5u 3m 0 2u uic
let vhalf = vdd/2
meas tran t_brdy_us when v(brdy)=$&vhalf rise=1
let t_pre = t_brdy_us - 1u
meas tran brdy_pre_max max v(brdy) from=0 to=$&t_pre
meas tran vin_ready_up find v(vin) when v(brdy)=$&vhalf rise=1
meas tran vin_ready_down find v(vin) when v(brdy)=$&vhalf fall=1
meas tran vin_ibn90 find v(vin) when i(vn1)=0.9u rise=1
meas tran ibn_at_brdy find i(vn1) when v(brdy)=$&vhalf rise=1
meas tran ibn_end find i(vn1) at=1.5m
meas tran start_mp23 find @m.xb.xmp23.msky130_fd_pr__pfet_g5v0d10v5[id] at=1.5m
meas tran start_mn22 find @m.xb.xmn22.msky130_fd_pr__nfet_g5v0d10v5[id] at=1.5m
meas tran start_mn23 find @m.xb.xmn23.msky130_fd_pr__nfet_g5v0d10v5[id] at=1.5m
let t_brdy_us = t_brdy_us*1e6
let ibn_at_brdy_pct = ibn_at_brdy/ibn_end*100
let start_end_na = (abs(start_mp23) + abs(start_mn22) + abs(start_mn23))*na
print t_brdy_us vin_ready_up vin_ready_down vin_ibn90 brdy_pre_max ibn_at_brdy_pct ibn_end start_end_na
.endc
.end
