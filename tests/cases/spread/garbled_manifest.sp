Spread post case: a manifest line cut short
*% {"cell": "case_pair", "groups": [["A", "A_N"]], "inner_node": "x{instance}.{name}", "instances": 100,
*% {"after": {"A": 1}, "before": {"A": 0}, "direction": "rise", "end_ns": 5.0, "lead": "A", "listed": 0, "load": "min", "pin": "A", "slot": 0, "start_ns": 0.5}
.end
