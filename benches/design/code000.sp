* ============================================================================
* code000.sp   code 000 hit against the reset switch width
* ============================================================================

.include corner.inc
.param vdd=1.2 wrst=0.15u qin=8f

* Variant of the first cut written by make design-cases: M5's gate on VDD and
* a reset switch S_rst from IN to FB, gate on G3.
.include preamp_code000.spice

* ----------------------------------------------------------------------------
* Preamplifier at code 000
* ----------------------------------------------------------------------------

VSUP  VDD 0 {vdd}
VG0   G0  0 0
VG1   G1  0 0
VG2   G2  0 0
VG3   G3  0 {vdd}
XDUT  IN OUT OUT G0 G1 G2 VDD 0 G3 preamp
CLOAD OUT 0 100f
CDET  IN  0 3.4p
IDET  IN  0 dc 0 pwl(0 0 2n 0 2.6n {2*qin/1.2n} 3.2n 0)

.control
foreach width 0.15u 1u 4u 10u
  foreach charge 8f 25f
    alterparam wrst=$width
    alterparam qin=$charge
    reset
    op
    let ron = 1/@n.xdut.xsrst.nsg13_lv_nmos[gds]
    let gm0_ms = @n.xdut.xm0.nsg13_lv_nmos[gm]*1e3
    echo "wrst = $width qin = $charge"
    print ron gm0_ms
    tran 5p 30n
    meas tran base find v(out) at=1.9n
    meas tran peak max v(out) from=2n to=30n
    let hit_mv = (peak - base)*1e3
    print hit_mv
  end
end
.endc

.end
