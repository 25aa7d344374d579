include = "signoff/small.limits.toml"

[[cell]]
name = "bias"
schematic = ["netlist/bias.spice"]

[[cell]]
name = "core"
schematic = ["spice/core.spice", "netlist/core_leaf.spice"]
layout = "layout/core.gds"

[[spec]]
name = "startup_monotonic"
figure = "top.startup_fall_mv"
max = 10
unit = "mV"
about = "largest fall at power-up"
at = {cload = "50p"}
