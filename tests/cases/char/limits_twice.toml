[[corner]]
name    = "tt"
process = "tt"
vdd     = 1.80
temp    = 27

[[corner]]
name    = "tt"
process = "tt"
vdd     = 1.98
temp    = 27
