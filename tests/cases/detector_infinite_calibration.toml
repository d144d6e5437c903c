# ------------------------------------------------------------------
# detector_infinite_calibration.toml  constant of a run with no output
# ------------------------------------------------------------------

[detector]
k_v_per_w    = inf
shift_mv     = 19.9
s21_10ghz_db = -inf
tau_ns       = 3.0
