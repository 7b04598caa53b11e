# fold4: made-up 4-bit chain for the sizer tests
kind = "analog"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"

[[spec]]
name = "dnl"
max = 0.5
unit = "LSB"

[[spec]]
name = "inl"
max = 0.5
unit = "LSB"
