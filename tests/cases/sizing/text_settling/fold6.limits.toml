# fold6: made-up budgets whose settling limit is written as text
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
max = "1000 ns"
unit = "ns"

[[spec]]
name = "supply"
max = 2.0
unit = "mA"
