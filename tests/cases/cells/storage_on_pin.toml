# Storage node that is a pin of the cell

[supplies]
VPWR = "primary_power"
VGND = "primary_ground"

[[cell]]
name = "bad_dff"
ff = { state = ["IQ", "IQ_N"], clocked_on = "CLK", next_state = "D" }
storage = { Q = "IQ" }
[cell.pins]
CLK = { direction = "input", clock = true }
D = { direction = "input" }
Q = { direction = "output", function = "IQ" }
