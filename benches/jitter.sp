* ============================================================================
* jitter.sp   output noise over the 8 fC slope at 40% and at the threshold
* ============================================================================

.include dut.inc
.include detector.inc

* ----------------------------------------------------------------------------
* Noise from 1 kHz to 10 GHz, then the 8 fC pulse
* ----------------------------------------------------------------------------

* strict_errorhandling ends ngspice with exit 1 on a failed analysis, which
* would otherwise leave an empty or partial plot. A test on a missing vector
* is false, so each check holds for a good figure and stops in its else. A
* noise of zero means that no source reaches OUT, so it stops the run too.
.control
set strict_errorhandling
noise v(out) idet dec 50 1e3 1e10
setplot noise2
let noise_v = onoise_total
let noise_mv = noise_v*1e3

if noise_mv > 0 and noise_mv < 1e300
else
  echo Error: noise_mv cannot be computed
  quit 1
end
print noise_mv

tran 2p 12n
meas tran base find v(out) at=1.9n
meas tran top max v(out) from=2n to=12n
let amp_8fc = top - base
if amp_8fc > 0 and amp_8fc < 1e300
else
  echo Error: amp_8fc cannot be computed
  quit 1
end
let level40 = base + 0.4*amp_8fc
meas tran t40 when v(out)=level40 rise=1 from=2n
let edge = deriv(v(out))
meas tran slope find edge at=t40
let slope_mv_per_ns = slope*1e-6
let jitter_8fc_ps = noise2.noise_v/slope*1e12

foreach figure slope_mv_per_ns jitter_8fc_ps
  if $figure > 0 and $figure < 1e300
  else
    echo Error: $figure cannot be computed
    quit 1
  end
end
print slope_mv_per_ns jitter_8fc_ps

* The discriminator fires 3.0 mV above the baseline, the THRESHOLD_V of
* sylph.model. A pulse that peaks at or below it stops here with its reason.
let threshold = 3.0e-3
if amp_8fc > threshold
else
  echo Error: jitter_thresh_ps cannot be computed because the 8 fC amplitude is not above the threshold
  quit 1
end
let level_thresh = base + threshold
meas tran t_thresh when v(out)=level_thresh rise=1 from=2n
meas tran slope_thresh find edge at=t_thresh
let slope_thresh_mv_per_ns = slope_thresh*1e-6
let jitter_thresh_ps = noise2.noise_v/slope_thresh*1e12

foreach figure slope_thresh_mv_per_ns jitter_thresh_ps
  if $figure > 0 and $figure < 1e300
  else
    echo Error: $figure cannot be computed
    quit 1
  end
end
print slope_thresh_mv_per_ns jitter_thresh_ps
.endc

.end
