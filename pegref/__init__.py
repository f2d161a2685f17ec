"""IHP SG13G2 layout primitives and the blocks built from them."""
