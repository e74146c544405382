"""Spread benches: many mismatched instances of a cell in one deck, and the judgement of each."""
