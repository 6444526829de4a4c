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

# A pull-down with unequal drain and source areas
[[cell]]
name = "kopath_test__asymmetric"
[cell.pins]
A = { direction = "input" }
Y = { direction = "output", function = "!A" }

# Equal drain and source geometry written out on both ends
[[cell]]
name = "kopath_test__symmetric"
[cell.pins]
A = { direction = "input" }
Y = { direction = "output", function = "!A" }
