* ============================================================================
* dut.inc   preamplifier at the nominal code, FB joined to OUT
* ============================================================================

* Gain code as G2 G1 G0 = binary of code; the nominal code is 111
.param code=7
.param code_g2={floor(code/4)} code_g1={floor(code/2)-2*floor(code/4)} code_g0={code-2*floor(code/2)}

* Stimuli that only the supply, code and loop benches set: a VDD step and an
* AC signal on VDD, a step and an AC signal on G0, and the two injections of
* the loop probe
.param vdd_step=0 vdd_ac=0 t_step=5n g0_final={code_g0} g0_ac=0 loop_v=0 loop_i=0

VSUP  VDD 0 dc {vdd} ac {vdd_ac} pwl(0 {vdd} {t_step} {vdd} {t_step+100p} {vdd+vdd_step})
VG2   G2  0 {code_g2*vdd}
VG1   G1  0 {code_g1*vdd}
VG0   G0  0 dc {code_g0*vdd} ac {g0_ac} pwl(0 {code_g0*vdd} {t_step} {code_g0*vdd} {t_step+100p} {g0_final*vdd})

* FB joins OUT through the loop probe, a 0 V source unless the loop bench drives it
XDUT  IN OUT FB G0 G1 G2 VDD 0 preamp
VLOOP FB OUT dc 0 ac {loop_v}
ILOOP 0 FB dc 0 ac {loop_i}
CLOAD OUT 0 100f
