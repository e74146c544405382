"""Spread benches: instances of a cell under mismatch, and the events that they walk through."""
