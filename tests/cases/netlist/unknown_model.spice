* ============================================================================
* unknown_model.spice   device with a model the kit does not have
* ============================================================================

.subckt cell A B VSS
XM0 A B VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XM1 A B VSS VSS nokit_nmos w=1u l=0.13u ng=1
.ends
