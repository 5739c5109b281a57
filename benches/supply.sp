* ============================================================================
* supply.sp   OUT after a 10 mV step on VDD
* ============================================================================

.include dut.inc
.include detector.inc

* ----------------------------------------------------------------------------
* Step at 5 ns, no charge
* ----------------------------------------------------------------------------

* supply_step_mv is the greatest excursion of OUT from its level before the
* step; supply_dc_mv is where OUT has settled 25 ns after it.
.control
alterparam vdd_step = 10m
alterparam qin = 0
reset
tran 5p 30n
meas tran before find v(out) at=4.9n
let excursion = abs(v(out) - before)
meas tran peak max excursion from=5n to=30n
meas tran settled find v(out) at=30n
let supply_step_mv = peak*1e3
let supply_dc_mv = (settled - before)*1e3
print supply_step_mv supply_dc_mv
.endc

.end
