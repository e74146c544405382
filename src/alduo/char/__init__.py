"""Characterisation: decks on the extracted cells, Liberty, timed Verilog and the Liberty checks."""
