Spread post case: a buffer with one dual-rail input pair, one dual-rail output and one restored node
* Only the manifest is read; tests/test_spread_post.py writes the waveforms of each case
*% {"cell": "case_pair", "groups": [["A", "A_N"]], "inner_node": "x{instance}.{name}", "instances": 100, "logic": {"Q": "A", "X": "A", "X_N": "!A"}, "outputs": ["X", "X_N"], "pairs": [["X", "X_N"]], "pin_node": "k{instance}_{name}", "raw": "spread.raw", "restored": ["Q"], "stop_ns": 5.0}
*% {"after": {"A": 1}, "before": {"A": 0}, "direction": "rise", "end_ns": 5.0, "lead": "A", "listed": 0, "load": "min", "pin": "A", "slot": 0, "start_ns": 0.5}
.end
