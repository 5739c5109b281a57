* ============================================================================
* garbled_value.spice   width that is not a number
* ============================================================================

.subckt cell A B VSS
XM0 A B VSS VSS sg13_lv_nmos w=1x5u l=0.13u ng=1
.ends
