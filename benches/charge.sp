* ============================================================================
* charge.sp   amplitude against charge, linearity and rise time
* ============================================================================

.include dut.inc
.include detector.inc

* ----------------------------------------------------------------------------
* One transient per charge
* ----------------------------------------------------------------------------

* A(Q) is the peak of OUT less its level before the pulse; g is the
* least-squares slope through the origin over 3 to 25 fC (nine charges) and,
* for the 40 fC figure, over all twelve.
*
* strict_errorhandling ends ngspice with exit 1 on a failed analysis, which
* would otherwise leave a transient cut short. A test on a missing vector is
* false, so each check holds for a good figure and stops in its else branch.
.control
set strict_errorhandling
compose charges values 3 4 6 8 10 12 15 20 25 30 35 40
let amps = charges*0
let rise = vector(2)
let count = length(charges)
let index = 0
while index < count
  let charge = charges[index]
  let coulomb = charge*1e-15
  alterparam qin = $&coulomb
  reset
  tran 5p 14n
  meas tran base find v(out) at=1.9n
  meas tran top max v(out) from=2n to=14n
  let amp = top - base
  if amp > 0 and amp < 1e300
  else
    echo Error: amp_{$&charge}fc_mv cannot be computed
    quit 1
  end
  let amps[index] = amp
  let amp_mv = amp*1e3
  echo amp_{$&charge}fc_mv = $&amp_mv
  if charge = 8
    let level10 = base + 0.1*amp
    let level90 = base + 0.9*amp
    meas tran t10 when v(out)=level10 rise=1 from=2n
    meas tran t90 when v(out)=level90 rise=1 from=2n
    let rise_ns = (t90 - t10)*1e9
    if rise_ns > 0 and rise_ns < 1e300
    else
      echo Error: rise_8fc_ns cannot be computed
      quit 1
    end
    let rise[0] = rise_ns
  end
  let index = index + 1
end

let q25 = charges[0,8]
let a25 = amps[0,8]
let gain_mv_per_fc = mean(a25*q25)/mean(q25*q25)*1e3
let linearity_25fc_pct = 100*vecmax(abs(a25 - gain_mv_per_fc*1e-3*q25)/(gain_mv_per_fc*1e-3*q25))
let gain40 = mean(amps*charges)/mean(charges*charges)
let linearity_40fc_pct = 100*vecmax(abs(amps - gain40*charges)/(gain40*charges))
let rise_8fc_ns = rise[0]

foreach figure gain_mv_per_fc linearity_25fc_pct linearity_40fc_pct rise_8fc_ns
  if abs($figure) < 1e300
  else
    echo Error: $figure cannot be computed
    quit 1
  end
end
print gain_mv_per_fc linearity_25fc_pct linearity_40fc_pct rise_8fc_ns
.endc

.end
