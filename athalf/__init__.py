"""Athalf: the Python side of the 2.40 GHz clock IP (sweeps, benches, model, budget)."""
