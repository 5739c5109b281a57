* ============================================================================
* dut.inc   preamplifier at the nominal code, FB joined to OUT
* ============================================================================

* Gain code as G2 G1 G0 = binary of code; the nominal code is 111
.param code=7
.param code_g2={floor(code/4)} code_g1={floor(code/2)-2*floor(code/4)} code_g0={code-2*floor(code/2)}

* Stimuli that only the supply, code, loop and start-up benches set: a VDD
* step and an AC signal on VDD, a step and an AC signal on G0, the two
* injections of the loop probe, and a VDD ramp from 0 V over t_ramp
.param vdd_step=0 vdd_ac=0 t_step=5n g0_final={code_g0} g0_ac=0 loop_v=0 loop_i=0 ramp=0 t_ramp=1u

* With lines_on_vdd = 1 each code line high follows VDD, as a register on the
* chip's supply drives it; the sources then hold only the G0 step and AC signal
.param lines_on_vdd=0 line_dc={1-lines_on_vdd}

* VRAMP is 0 V at the operating point; with ramp = 1 a transient starts from
* VDD at 0 V and reaches vdd at t_ramp
VSUP  VDDS 0 dc {vdd} ac {vdd_ac} pwl(0 {vdd} {t_step} {vdd} {t_step+100p} {vdd+vdd_step})
VRAMP VDD VDDS dc 0 pwl(0 {-ramp*vdd} {t_ramp} 0)
EG2   G2  G2S VDD 0 {code_g2*lines_on_vdd}
EG1   G1  G1S VDD 0 {code_g1*lines_on_vdd}
EG0   G0  G0S VDD 0 {code_g0*lines_on_vdd}
VG2   G2S 0 {code_g2*vdd*line_dc}
VG1   G1S 0 {code_g1*vdd*line_dc}
VG0   G0S 0 dc {code_g0*vdd*line_dc} ac {g0_ac} pwl(0 {code_g0*vdd*line_dc} {t_step} {code_g0*vdd*line_dc}
+ {t_step+100p} {(g0_final-code_g0+code_g0*line_dc)*vdd})

* FB joins OUT through the loop probe, a 0 V source unless the loop bench drives it
XDUT  IN OUT FB G0 G1 G2 VDD 0 preamp
VLOOP FB OUT dc 0 ac {loop_v}
ILOOP 0 FB dc 0 ac {loop_i}
CLOAD OUT 0 100f
