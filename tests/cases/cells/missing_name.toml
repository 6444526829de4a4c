# Cell without a name

[supplies]
VPWR = "primary_power"
VGND = "primary_ground"

[[cell]]
[cell.pins]
A = { direction = "input" }
Y = { direction = "output", function = "!A" }
