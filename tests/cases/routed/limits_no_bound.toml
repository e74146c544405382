[[corner]]
name = "tt"
lib = ["tests/cases/routed/routed_tt.lib"]
params = {skew_bound_ps = 100}

[[corner]]
name = "ss"
lib = ["tests/cases/routed/routed_ss.lib"]
params = {restore_window_ns = 1}
