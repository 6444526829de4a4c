# Storage nodes on a cell without a flip-flop

[supplies]
VPWR = "primary_power"
VGND = "primary_ground"

[[cell]]
name = "bad_buf"
storage = { a_1 = "A" }
[cell.pins]
A = { direction = "input" }
X = { direction = "output", function = "A" }
