* ============================================================================
* jitter.sp   output noise over the 8 fC slope at 40%
* ============================================================================

.include dut.inc
.include detector.inc

* ----------------------------------------------------------------------------
* Noise from 1 kHz to 10 GHz, then the 8 fC pulse
* ----------------------------------------------------------------------------

.control
noise v(out) idet dec 50 1e3 1e10
setplot noise2
let noise_v = onoise_total
let noise_mv = noise_v*1e3
print noise_mv

tran 2p 12n
meas tran base find v(out) at=1.9n
meas tran top max v(out) from=2n to=12n
let level40 = base + 0.4*(top - base)
meas tran t40 when v(out)=level40 rise=1 from=2n
let edge = deriv(v(out))
meas tran slope find edge at=t40
let slope_mv_per_ns = slope*1e-6
let jitter_8fc_ps = noise2.noise_v/slope*1e12
print slope_mv_per_ns jitter_8fc_ps
.endc

.end
