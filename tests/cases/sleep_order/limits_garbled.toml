# stand-in limits file whose retention row has a line without a value

[[corner]]
name    = "tt"
process = "tt"
vdd     = 1.80
temp    = 27

[[spec]]
name   = "retain_zero_sleep"
figure = "retention_sleep.q_error_zero_v"
max
unit   = "V"
