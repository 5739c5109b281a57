* ============================================================================
* early_preamp.spice   preamp stand-in whose output rises before the pulse
* ============================================================================

* OUT steps by 50 mV at 1.92 ns and has settled by 2 ns, so it has an
* amplitude but no rising crossing after the pulse starts. RO gives OUT noise.
.subckt preamp IN OUT FB G0 G1 G2 VDD VSS
RIN IN VSS 1k
VSTEP A VSS pwl(0 0.5 1.92n 0.5 1.93n 0.55)
RO A OUT 10
RFB FB VSS 1g
RG0 G0 VSS 1g
RG1 G1 VSS 1g
RG2 G2 VSS 1g
RVDD VDD VSS 1g
.ends
