# Function with a stray operator

[supplies]
VPWR = "primary_power"
VGND = "primary_ground"

[[cell]]
name = "bad_and"
[cell.pins]
A = { direction = "input" }
B = { direction = "input" }
X = { direction = "output", function = "A&|B" }
