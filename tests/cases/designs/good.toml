# ============================================================================
# good.toml   small valid design file of the sizing tests
# ============================================================================

[design]
name              = "preamp"
spec              = "signoff/preamp.limits.toml"
c_det_pf          = 3.4
charge_min_fc     = 3.0
charge_max_fc     = 40.0
jitter_charge_fc  = 8.0
load_ff           = 100.0
code              = "111"
current_budget_ma = 2.0

[margins]
bandwidth     = 0.20
current       = 0.20
saturation_mv = 50.0
swing_mv      = 50.0

[saturation_allowance]
M0_mv = 19.0
M1_mv = 11.0

[[crossing]]
name = "ff_cold_highv"
mos  = "mos_ff"
res  = "bcs"
temp = -40
vdd  = 1.26
