"""Level-shifter and isolation cells for IHP SG13G2."""
