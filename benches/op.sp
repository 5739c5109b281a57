* ============================================================================
* op.sp   supply current of the preamplifier at the nominal code
* ============================================================================

.include dut.inc
.include detector.inc

* ----------------------------------------------------------------------------
* Operating point
* ----------------------------------------------------------------------------

* strict_errorhandling ends ngspice with exit 1 when the operating point
* fails, which would otherwise leave an empty plot. A test on a missing
* vector is false, so each check holds for a good figure and stops in its else.
.control
set strict_errorhandling
op
let idd_ma = -i(vsup)*1e3

if abs(idd_ma) < 1e300
else
  echo Error: idd_ma cannot be computed
  quit 1
end
print idd_ma

* node voltages for the first-cut calculation
let v_in  = v(in)
let v_out = v(out)
let v_x   = v(xdut.x)
let v_vb1 = v(xdut.vb1)
let v_xr  = v(xdut.xr)
let v_pb  = v(xdut.pb)
let v_s5  = v(xdut.s5)
let v_s6  = v(xdut.s6)

foreach figure v_in v_out v_x v_vb1 v_xr v_pb v_s5 v_s6
  if abs($figure) < 1e300
  else
    echo Error: $figure cannot be computed
    quit 1
  end
end
print v_in v_out v_x v_vb1 v_xr v_pb v_s5 v_s6
.endc

.end
