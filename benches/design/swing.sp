* ============================================================================
* swing.sp   pulse amplitude and linearity over 3 to 40 fC
* ============================================================================

.include corner.inc
.param vdd=1.2 qin=3f
.include ../../benches/design/first_cut.spice

* ----------------------------------------------------------------------------
* Preamplifier at code 111
* ----------------------------------------------------------------------------

VSUP  VDD 0 {vdd}
VG0   G0  0 {vdd}
VG1   G1  0 {vdd}
VG2   G2  0 {vdd}
XDUT  IN OUT OUT G0 G1 G2 VDD 0 preamp
CLOAD OUT 0 100f
CDET  IN  0 3.4p
IDET  IN  0 dc 0 pwl(0 0 2n 0 2.6n {2*qin/1.2n} 3.2n 0)

.control
compose charges values 3 4 6 8 10 12 15 20 25 30 35 40
let amps = vector(12)
let index = 0
foreach charge 3f 4f 6f 8f 10f 12f 15f 20f 25f 30f 35f 40f
  alterparam qin=$charge
  reset
  tran 2p 15n
  meas tran base find v(out) at=1.9n
  meas tran peak max v(out) from=2n to=15n
  let amps[index] = (peak - base)*1e3
  let index = index + 1
end

* least-squares slope through the origin over 3-25 fC and 3-40 fC
let q25 = charges[0,8]
let a25 = amps[0,8]
let g25 = mean(q25*a25)/mean(q25*q25)
let linearity_25fc_pct = 100*maximum(abs(a25 - g25*q25)/(g25*q25))
let g40 = mean(charges*amps)/mean(charges*charges)
let linearity_40fc_pct = 100*maximum(abs(amps - g40*charges)/(g40*charges))
let amp_40fc_mv = amps[11]
print amps
print g25 linearity_25fc_pct g40 linearity_40fc_pct amp_40fc_mv
.endc

.end
