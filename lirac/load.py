"""The kit cell that loads a path's extra sinks, and its pins."""

LOAD_CELL = "sg13g2_inv_4"
LOAD_PIN = "A"
LOAD_OUTPUT = "Y"
