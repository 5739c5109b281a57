* small extracted netlist in Magic's naming, for tests/test_parasitics.py
.subckt preamp IN OUT FB G0 G1 G2 VDD VSS
X0 x__a_1_2t0 IN__label2xt1 VSS__label0xt1 VSS__label0xt1 sg13_lv_nmos w=4u l=0.13u
Cw0 IN__label2xn0 OUT__label3xn2 2.5e-15
Cw1 IN__label2xn119 VSS__label0xn4 1.2e-14
Cw2 x__a_18986_134t18 OUT__label3xn0 4.0e-15
Cw3 x__a_18986_134t20 VSS__label0xn1 3.5f
C5 IN__label2xn7 x__a_18986_134t3 0.75e-15
Cw6 OUT__label3xn0 OUT__label3xn2 9e-15
.ends preamp
