* ============================================================================
* stepped_preamp.spice   preamp stand-in that passes the threshold early
* ============================================================================

* The linear stand-in with OUT stepped up by 5 mV at 1.92 ns, after the
* baseline is read and before the pulse starts. The 40% level is crossed on
* the pulse, but OUT is already above the threshold at 2 ns, so it has no
* rising crossing of the threshold after the pulse starts.
.subckt preamp IN OUT FB G0 G1 G2 VDD VSS
VSENSE IN VSS 0
HAMP A VSS VSENSE -5k
RO A P 1k
CO P VSS 1p
VSTEP OUT P pwl(0 0 1.92n 0 1.93n 5m)
RFB FB VSS 1g
RG0 G0 VSS 1g
RG1 G1 VSS 1g
RG2 G2 VSS 1g
RVDD VDD VSS 1g
.ends
