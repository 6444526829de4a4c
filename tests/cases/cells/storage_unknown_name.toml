# Storage node level naming a pin the cell lacks

[supplies]
VPWR = "primary_power"
VGND = "primary_ground"

[[cell]]
name = "bad_dff"
ff = { state = ["IQ", "IQ_N"], clocked_on = "CLK", next_state = "D" }
storage = { a_1108 = "IQ", a_543 = "!DD" }
[cell.pins]
CLK = { direction = "input", clock = true }
D = { direction = "input" }
Q = { direction = "output", function = "IQ" }
