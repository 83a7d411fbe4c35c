"""Measurements of the rf16x16 register file."""
