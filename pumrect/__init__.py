"""Layout primitives and blocks for IHP SG13G2 3.3 V devices."""
