* ============================================================================
* supply.sp   VDD step and transfer from VDD to OUT
* ============================================================================

.include dut.inc
.include detector.inc

* ----------------------------------------------------------------------------
* Step at 5 ns, no charge
* ----------------------------------------------------------------------------

* supply_step_mv is the greatest excursion of OUT from its level before the
* step; supply_dc_mv is where OUT has settled 25 ns after it.
*
* strict_errorhandling ends ngspice with exit 1 on a failed analysis, which
* would otherwise leave an empty or partial plot. A test on a missing vector
* is false, so each check holds for a good figure and stops in its else.
.control
set strict_errorhandling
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

foreach figure supply_step_mv supply_dc_mv
  if abs($figure) < 1e300
  else
    echo Error: $figure cannot be computed
    quit 1
  end
end
print supply_step_mv supply_dc_mv

* ----------------------------------------------------------------------------
* Transfer from VDD to OUT, 1 kHz to 10 GHz, detector current off
* ----------------------------------------------------------------------------

* supply_gain_1k and supply_gain_peak are |v(OUT)/v(VDD)| in V/V at 1 kHz
* and at its greatest; the log gives the frequency of the peak (at=).
alterparam vdd_step = 0
alterparam vdd_ac = 1
reset
alter @idet[acmag]=0
ac dec 50 1e3 1e10
let transfer = abs(v(out))
let supply_gain_1k = transfer[0]
meas ac supply_gain_peak max transfer

foreach figure supply_gain_1k supply_gain_peak
  if abs($figure) < 1e300
  else
    echo Error: $figure cannot be computed
    quit 1
  end
end
print supply_gain_1k supply_gain_peak

* ----------------------------------------------------------------------------
* Code lines on VDD
* ----------------------------------------------------------------------------

* The same step and transfer with every high code line following VDD, as a
* register on the chip's supply drives it: supply_lines_step_mv and
* supply_lines_gain_peak.
alterparam lines_on_vdd = 1
alterparam vdd_ac = 0
alterparam vdd_step = 10m
reset
tran 5p 30n
meas tran lines_before find v(out) at=4.9n
let lines_excursion = abs(v(out) - lines_before)
meas tran lines_peak max lines_excursion from=5n to=30n
let supply_lines_step_mv = lines_peak*1e3

if abs(supply_lines_step_mv) < 1e300
else
  echo Error: supply_lines_step_mv cannot be computed
  quit 1
end
print supply_lines_step_mv

alterparam vdd_step = 0
alterparam vdd_ac = 1
reset
alter @idet[acmag]=0
ac dec 50 1e3 1e10
let lines_transfer = abs(v(out))
meas ac supply_lines_gain_peak max lines_transfer

if abs(supply_lines_gain_peak) < 1e300
else
  echo Error: supply_lines_gain_peak cannot be computed
  quit 1
end
print supply_lines_gain_peak
.endc

.end
