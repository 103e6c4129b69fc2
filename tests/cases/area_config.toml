[library]
cells = ["leaf_a", "leaf_b", "leaf_drawn"]

[[cell]]
name = "leaf_drawn"
layout = "build/gds/leaf_drawn.gds"

[[cell]]
name = "leaf_b"
parasitics = "c"
