"""Readers of bench results: sizing, stage check, Monte Carlo summary."""
