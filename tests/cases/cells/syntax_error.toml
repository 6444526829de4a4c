# Broken TOML

[supplies]
VPWR = "primary_power"
VGND = "primary_ground"

[[cell]]
name = "bad_inv"
[cell.pins]
A = { direction = "input" }
Y = { direction = "output", function = "!A"
