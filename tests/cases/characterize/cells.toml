# Cells for the characterisation tests

[supplies]
VPWR = "primary_power"
VGND = "primary_ground"
VPB = "nwell"
VNB = "pwell"

# Two pull-down fingers of unequal width
[[cell]]
name = "kopath_test__inv_uneven"
[cell.pins]
A = { direction = "input" }
Y = { direction = "output", function = "!A" }
