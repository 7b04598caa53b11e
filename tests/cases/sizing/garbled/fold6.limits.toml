# fold6: made-up budgets cut short inside a table
kind = "analog"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
params = {dnl_mc_lsb = 0.75}

[[corner]]
name = "ss"
params = {dnl_mc_lsb = 0.75}

[[corner]
name = "ss"
