# ------------------------------------------------------------------
# detector_garbled_calibration.toml  broken table header and split number
# ------------------------------------------------------------------

[detector
k_v_per_w    = 49
7.3
shift_mv     = 19.9
s21_10ghz_db = 10.0
tau_ns       = 3.0
