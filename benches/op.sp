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

* node voltages for the first-cut calculation
let v_in  = v(in)
let v_out = v(out)
let v_x   = v(xdut.x)
let v_vb1 = v(xdut.vb1)
let v_xr  = v(xdut.xr)
let v_pb  = v(xdut.pb)
let v_s5  = v(xdut.s5)
let v_s6  = v(xdut.s6)
print v_in v_out v_x v_vb1 v_xr v_pb v_s5 v_s6
.endc

.end
