[[corner]]
name    = "cold"
process = "ss"
vdd     = 1.62
temp    = -40
res     = "low"
cap     = "low"
params  = {ibias_dc = 9e-6}

[[corner]]
name    = "hot"
process = "ff"
vdd     = 1.98
temp    = 85
res     = "high"
cap     = "high"
