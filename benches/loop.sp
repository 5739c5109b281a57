* ============================================================================
* loop.sp   loop gain between OUT and FB, Tian's probe
* ============================================================================

.include dut.inc
.include detector.inc

* ----------------------------------------------------------------------------
* Voltage and current injection
* ----------------------------------------------------------------------------

* Tv = -v(OUT)/v(FB) with the series source driven, Ti = i_a/(1 - i_a) with
* 1 A injected into FB, where i_a = i(VLOOP) flows from FB to OUT, and
* T = (Tv Ti - 1)/(2 + Tv + Ti).
*
* strict_errorhandling ends ngspice with exit 1 on a failed analysis, which
* would otherwise leave an empty plot. A test on a missing vector is false,
* so each check holds for a good figure and stops in its else branch.
.control
set strict_errorhandling
alter @idet[acmag] = 0
alter @vloop[acmag] = 1
ac dec 100 1e3 1e10
alter @vloop[acmag] = 0
alter @iloop[acmag] = 1
ac dec 100 1e3 1e10
let tv = -ac1.v(out)/ac1.v(fb)
let ia = i(vloop)
let ti = ia/(1 - ia)
let loop = (tv*ti - 1)/(2 + tv + ti)
let loop_mag = abs(loop)
let loop_deg = cph(loop)*180/pi
meas ac f_unity when loop_mag=1 fall=1
meas ac phase_unity find loop_deg at=f_unity
let pm_deg = 180 + phase_unity
let ugf_mhz = f_unity/1e6
let loop_gain_1k = loop_mag[0]

foreach figure pm_deg ugf_mhz loop_gain_1k
  if abs($figure) < 1e300
  else
    echo Error: $figure cannot be computed
    quit 1
  end
end
print pm_deg ugf_mhz loop_gain_1k
.endc

.end
