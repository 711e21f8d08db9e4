# ------------------------------------------------------------------------------
# crossing_corners.toml : corners for the crossing runs outside CI
# ------------------------------------------------------------------------------
# Appended to a copy of the sign-off configuration by scripts/crossings.sh.
# Slow and cold is the locked ss_cold corner itself.

[[corner]]
name    = "ss_hot_low"
process = "ss"
vdd     = 1.62
temp    = 125
res     = "high"
cap     = "high"
params  = { vdig = 1.60 }

[[corner]]
name    = "ff_hot_low"
process = "ff"
vdd     = 1.62
temp    = 125
res     = "low"
cap     = "low"
params  = { vdig = 1.60 }

[[corner]]
name    = "ss_cold_lowrc"
process = "ss"
vdd     = 1.62
temp    = -40
res     = "low"
cap     = "low"
params  = { vdig = 1.60 }

[[corner]]
name    = "ff_hot_highrc"
process = "ff"
vdd     = 1.98
temp    = 125
res     = "high"
cap     = "high"
params  = { vdig = 1.95 }
