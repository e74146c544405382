"""Sizing: edited copies of the extracted cells, their restore and skew bench, and the design-choice runs."""
