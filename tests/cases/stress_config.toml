[library]
cells = ["stress_half"]
schematic = "tests/cases/stress_leaf.spice"

[[cell]]
name = "stress_leaf"
layout = "build/layout/stress_leaf.gds"
schematic = "tests/cases/stress_leaf.spice"
