"""Placed and routed proof blocks and their checks."""
