* ============================================================================
* fit.sp   output noise, source transfers and pulse slope
* ============================================================================

* The head written by sylph.noise_sources sets the corner, the charge (qin)
* and the netlist in which a 0 V source VNG sits in series with M0's gate.

.include dut.inc
.include detector.inc

* ----------------------------------------------------------------------------
* Output noise, 1 kHz to 10 GHz, referred to the detector current
* ----------------------------------------------------------------------------

.control
set num_threads=1
noise v(out) idet dec 50 1e3 1e10
setplot noise2
let noise_v = onoise_total
print noise_v
setplot noise1
wrdata noise.txt onoise_spectrum

* ----------------------------------------------------------------------------
* Transfers to OUT from the detector current and from the gate source
* ----------------------------------------------------------------------------

ac dec 50 1e3 1e10
wrdata transfer_in.txt v(out)
alterparam vng_ac=1
reset
alter @idet[acmag]=0
ac dec 50 1e3 1e10
wrdata transfer_gate.txt v(out)

* ----------------------------------------------------------------------------
* Noiseless pulse: level, time and slope at 40%
* ----------------------------------------------------------------------------

alterparam vng_ac=0
reset
tran 2p 12n
meas tran base find v(out) at=1.9n
meas tran top max v(out) from=2n to=12n
let level40 = base + 0.4*(top - base)
meas tran t40 when v(out)=level40 rise=1 from=2n
let edge = deriv(v(out))
meas tran slope find edge at=t40
let jitter_ps = noise2.noise_v/slope*1e12
print level40 t40 jitter_ps
.endc

.end
