* ============================================================================
* first_cut.sp   device figures and loop gain of the first cut
* ============================================================================

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 27
.param vdd=1.2

.include ../../benches/design/first_cut.spice

* ----------------------------------------------------------------------------
* Preamplifier at code 111 with a loop probe between OUT and FB
* ----------------------------------------------------------------------------

VSUP  VDD 0 {vdd}
VG2   G2  0 {vdd}
VG1   G1  0 {vdd}
VG0   G0  0 {vdd}
XDUT  IN OUT FB G0 G1 G2 VDD 0 preamp
CLOAD OUT 0 100f
CDET  IN  0 3.4p
IDET  IN  0 dc 0 ac 1
VPRB  OUT PX dc 0 ac 0
IPRB  0   PX dc 0 ac 0
VTIE  PX  FB dc 0

.control
op
let idd_ma = -i(vsup)*1e3
print idd_ma

* small-signal figures of M0, M1 and M5
let gm0_ms  = @n.xdut.xm0.nsg13_lv_nmos[gm]*1e3
let gds0_ms = @n.xdut.xm0.nsg13_lv_nmos[gds]*1e3
let id0_ma  = @n.xdut.xm0.nsg13_lv_nmos[ids]*1e3
let cgg0_ff = @n.xdut.xm0.nsg13_lv_nmos[cgg]*1e15
let gm1_ms  = @n.xdut.xm1.nsg13_lv_nmos[gm]*1e3
let gds1_ms = @n.xdut.xm1.nsg13_lv_nmos[gds]*1e3
let id1_ua  = @n.xdut.xm1.nsg13_lv_nmos[ids]*1e6
let id5_ma  = @n.xdut.xm5.nsg13_lv_pmos[ids]*1e3
let gds5_ms = @n.xdut.xm5.nsg13_lv_pmos[gds]*1e3
let id6_ua  = @n.xdut.xm6.nsg13_lv_pmos[ids]*1e6
let id7_ua  = @n.xdut.xm7.nsg13_lv_nmos[ids]*1e6
let ron0    = 1/@n.xdut.xs0.nsg13_lv_nmos[gds]
let ron1    = 1/@n.xdut.xs1.nsg13_lv_nmos[gds]
let ron2    = 1/@n.xdut.xs2.nsg13_lv_nmos[gds]
print gm0_ms gds0_ms id0_ma cgg0_ff gm1_ms gds1_ms id1_ua id5_ma gds5_ms id6_ua id7_ua
print ron0 ron1 ron2

* saturation margins of the stack
let margin0 = v(xdut.x) - @n.xdut.xm0.nsg13_lv_nmos[vdss]
let margin1 = v(out) - v(xdut.x) - @n.xdut.xm1.nsg13_lv_nmos[vdss]
print margin0 margin1

* closed-loop transimpedance
ac dec 100 1e3 1e10
let zt = mag(v(out))
meas ac zt_1k find zt at=1e3
meas ac zt_max max zt
meas ac bw when zt=zt_1k/sqrt(2) fall=1
let bw_mhz = bw/1e6
print bw_mhz

* loop gain by double injection: voltage, then current
alter IDET acmag=0
alter VPRB acmag=1
ac dec 100 1e3 1e10
let vx1 = v(px)
alter VPRB acmag=0
alter IPRB acmag=1
ac dec 100 1e3 1e10
let ip2 = i(vprb)

* Tv from the voltage run, Ti from the current run, joined after Middlebrook
let tv = -(ac2.vx1 + 1)/ac2.vx1
let ti = -ip2/(ip2 + 1)
let t = (tv*ti - 1)/(tv + ti + 2)
let tmag = mag(t)
let tphase = 180/pi*cph(t)
meas ac t_1k find tmag at=1e3
meas ac t_10meg find tmag at=1e7
meas ac fc when tmag=1 fall=1
meas ac phase_fc find tphase when tmag=1 fall=1
let fc_mhz = fc/1e6
let pm_deg = 180 + phase_fc
print fc_mhz pm_deg
.endc

.end
