# ------------------------------------------------------------------
# non_numeric.toml  line capacitance given as text
# ------------------------------------------------------------------

[line]
l_ph        = 150.0
c_ff        = "60 fF"
q           = 10.0
q_freq_ghz  = 20.0
c_in_pf     = 10.0
c_td_pf     = 20.0
r_tg_ohm    = 50.0
r_td_ohm    = 50.0

[gain_cell]
lf_freq_ghz  = 1.0
hf_freq_ghz  = 46.0
gm_ms        = 58.8
gm_hf_ms     = 57.4
cin_ff       = 38.9
cin_hf_ff    = 37.3
delay_ps     = 1.56
gin_freq_ghz = [1.0,   21.0,  36.0, 46.0, 56.0]
gin_ms       = [0.114, 0.564, 1.42, 2.22, 3.18]
cout_ff      = 20.0
gout_ms      = 0.05
# The cell simulation gave no reverse transfer. This feedback capacitance
# is an estimate that keeps S12 finite, so Rollett k can be computed.
cfb_ff       = 0.5

[nr_cell]
c_ek_ff       = 20.0
gnr_freq_ghz  = [26.0, 36.0, 46.0, 56.0]
gnr_ms        = [-0.2, -0.6, -1.3, -2.5]
# Lg resonance placed above the NR-off edge. Its Q is an estimate.
resonance_ghz = 100.0
resonance_q   = 3.0
