# stand-in limits file with one retention row missing

[[corner]]
name    = "tt"
process = "tt"
vdd     = 1.80
temp    = 27

[[spec]]
name   = "retain_one_sleep"
figure = "retention_sleep.q_error_one_v"
max    = 0.16
unit   = "V"
about  = "stored 1, distance of Q from VDD # after wake"
