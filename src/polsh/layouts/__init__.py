"""One layout module per cell family."""
