"""Block cells: each function returns a Part (layout cell, Circuit, pins)."""
