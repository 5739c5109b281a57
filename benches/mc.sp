* ============================================================================
* mc.sp   output baseline of one mismatch sample
* ============================================================================

.include dut.inc
.include detector.inc

* ----------------------------------------------------------------------------
* Operating point
* ----------------------------------------------------------------------------

.control
op
let baseline_mv = v(out)*1e3
print baseline_mv
.endc

.end
