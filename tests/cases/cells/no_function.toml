# Output without a function

[supplies]
VPWR = "primary_power"
VGND = "primary_ground"

[[cell]]
name = "bad_buf"
[cell.pins]
A = { direction = "input" }
X = { direction = "output" }
