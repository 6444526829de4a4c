# Function naming a pin the cell lacks

[supplies]
VPWR = "primary_power"
VGND = "primary_ground"

[[cell]]
name = "bad_nand"
[cell.pins]
A = { direction = "input" }
B = { direction = "input" }
Y = { direction = "output", function = "!(A&C)" }
