# fold6: made-up budgets whose supply row leaves 0.1 mA to the stage chain
kind = "analog"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
params = {dnl_mc_lsb = 0.75}

[[corner]]
name = "ss"
params = {dnl_mc_lsb = 0.75}

[[corner]]
name = "ff"
params = {dnl_mc_lsb = 0.75}

[[spec]]
name = "dnl"
max = 0.5
unit = "LSB"

[[spec]]
name = "inl"
max = 0.5
unit = "LSB"

[[spec]]
name = "settling"
max = 1000
unit = "ns"

[[spec]]
name = "supply"
max = 0.3
unit = "mA"
