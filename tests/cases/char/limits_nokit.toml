[[corner]]
name    = "slow"
process = "nokit"
vdd     = 1.80
temp    = 27
