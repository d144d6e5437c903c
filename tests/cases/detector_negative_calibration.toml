# ------------------------------------------------------------------
# detector_negative_calibration.toml  detector constant below zero
# ------------------------------------------------------------------

[detector]
k_v_per_w    = -497.3
shift_mv     = -19.9
s21_10ghz_db = 10.0
tau_ns       = 3.0
