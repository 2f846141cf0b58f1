kind = "analog"
kit  = "nokit"

[[corner]]
name    = "tt"
process = "tt"
vdd     = 1.8
temp    = 27

[[spec]]
name   = "idd"
figure = "dc.idd_ua"
max    = 25
