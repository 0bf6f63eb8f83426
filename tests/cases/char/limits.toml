# two corners and a goal, read by tests/char.test
kind = "cells"
kit  = "sky130"

[[corner]]
name    = "tt"
process = "tt"
vdd     = 1.80
temp    = 27

[[corner]]
name    = "ss_cold"
process = "ss"
vdd     = 1.62
temp    = -40
res     = "high"

[[goal]]
figure = "cell.area_um2"
max    = 50.05
