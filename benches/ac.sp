* ============================================================================
* ac.sp   closed-loop transimpedance of the preamplifier
* ============================================================================

.include dut.inc
.include detector.inc

* ----------------------------------------------------------------------------
* Sweep
* ----------------------------------------------------------------------------

* strict_errorhandling ends ngspice with exit 1 on a failed analysis, which
* would otherwise leave an empty plot. A test on a missing vector is false,
* so each check holds for a good figure and stops in its else branch.
.control
set strict_errorhandling
ac dec 200 1e3 1e10
let zdb = db(v(out))
meas ac zdb_1k find zdb at=1e3
let zdb_cut = zdb_1k - 3
meas ac f_cut when zdb=zdb_cut fall=1
let bw_mhz = f_cut/1e6
let zt_kohm = 10^(zdb_1k/20)/1e3

foreach figure bw_mhz zt_kohm
  if abs($figure) < 1e300
  else
    echo Error: $figure cannot be computed
    quit 1
  end
end
print bw_mhz zt_kohm
.endc

.end
