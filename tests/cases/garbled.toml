kind = "analog"
kit = "sky130
[[corner]]
