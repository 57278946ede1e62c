"""Measurements of the loris-delta benches."""
