* ============================================================================
* mc.sp   output baseline of one mismatch sample
* ============================================================================

.include dut.inc
.include detector.inc

* ----------------------------------------------------------------------------
* Operating point
* ----------------------------------------------------------------------------

* strict_errorhandling ends ngspice with exit 1 when the operating point
* fails, which would otherwise leave an empty plot. A test on a missing
* vector is false, so the check holds for a good figure and stops in its else.
.control
set strict_errorhandling
op
let baseline_mv = v(out)*1e3

if abs(baseline_mv) < 1e300
else
  echo Error: baseline_mv cannot be computed
  quit 1
end
print baseline_mv
.endc

.end
