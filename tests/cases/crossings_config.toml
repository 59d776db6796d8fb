# Crossings test configuration
include = ["tests/cases/crossings_parts.toml"]

[library]
schematic = "build/sch/{cell}.spice"

[[corner]]
name    = "slow"
process = "ss"
vdd     = 1.71
temp    = 125

[[spec]]
name   = "gain"
figure = "startup.loop_gain"
min    = 3
