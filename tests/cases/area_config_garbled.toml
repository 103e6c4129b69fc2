[library
cells = ["leaf_a"]
