* ============================================================================
* good.spice   two-device cell that reads cleanly
* ============================================================================

.subckt cell A B VSS
XM0 A B VSS VSS sg13_lv_nmos w=2u l=0.13u
+ ng=2
XR0 A VSS VSS rppd w=1u l=5u b=0 m=1
.ends
