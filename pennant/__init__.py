"""Pennant-clock: the loop's measurement code, its sampled model and the loop bench."""
