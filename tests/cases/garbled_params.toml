# ------------------------------------------------------------------
# garbled_params.toml  broken table header and split number
# ------------------------------------------------------------------

[line]
l_ph        = 150.0
c_ff        = 60.0
q           = 10.0
q_freq_ghz  = 20.0
c_in_pf     = 10.0
c_td_pf     = 20.0
r_tg_ohm    = 50.0
r_td_ohm    = 50.0

[gain_cell
lf_freq_ghz  = 1.0
gm_ms = 58.
8
