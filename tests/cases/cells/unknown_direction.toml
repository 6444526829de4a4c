# Pin with an unknown direction

[supplies]
VPWR = "primary_power"
VGND = "primary_ground"

[[cell]]
name = "bad_inv"
[cell.pins]
A = { direction = "inptu" }
Y = { direction = "output", function = "!A" }
