* ============================================================================
* op.sp   supply current of the preamplifier at the nominal code
* ============================================================================

.include dut.inc
.include detector.inc

* ----------------------------------------------------------------------------
* Operating point
* ----------------------------------------------------------------------------

.control
op
let idd_ma = -i(vsup)*1e3
print idd_ma
print v(in) v(out)
.endc

.end
