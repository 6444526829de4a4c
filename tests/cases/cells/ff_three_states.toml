# Register with one state name too many

[supplies]
VPWR = "primary_power"
VGND = "primary_ground"

[[cell]]
name = "bad_dff"
ff = { state = ["IQ", "IQ_N", "IQ_X"], clocked_on = "CLK", next_state = "D" }
[cell.pins]
CLK = { direction = "input", clock = true }
D = { direction = "input" }
Q = { direction = "output", function = "IQ" }
