"""Figures computed from the data that the benches write."""
