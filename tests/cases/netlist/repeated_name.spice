* ============================================================================
* repeated_name.spice   two devices of one name
* ============================================================================

.subckt cell A B VSS
XM0 A B VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XM0 B A VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
.ends
