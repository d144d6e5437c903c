# ------------------------------------------------------------------
# ideal_matched_line.toml  lossless matched lines with ideal cells
# ------------------------------------------------------------------

[line]
l_ph        = 150.0
c_ff        = 60.0
q           = 1e9
q_freq_ghz  = 20.0
c_in_pf     = 1e5
c_td_pf     = 1e5
r_tg_ohm    = 50.0
r_td_ohm    = 50.0

[gain_cell]
lf_freq_ghz  = 1.0
hf_freq_ghz  = 46.0
gm_ms        = 58.8
gm_hf_ms     = 58.8
cin_ff       = 38.9
cin_hf_ff    = 38.9
delay_ps     = 0.0
gin_freq_ghz = [1.0,   21.0,  36.0, 46.0, 56.0]
gin_ms       = [0.0,   0.0,   0.0,  0.0,  0.0]
cout_ff      = 20.0
gout_ms      = 0.0
cfb_ff       = 0.0

[nr_cell]
c_ek_ff       = 20.0
gnr_freq_ghz  = [26.0, 36.0, 46.0, 56.0]
gnr_ms        = [-0.2, -0.6, -1.3, -2.5]
# Lg resonance placed above the NR-off edge. Its Q is an estimate.
resonance_ghz = 100.0
resonance_q   = 3.0
