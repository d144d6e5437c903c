# ------------------------------------------------------------------
# model_ideal_design.toml  lossless lines, open bias tee, no blocks
# ------------------------------------------------------------------

[line]
l_line_ph  = 125.0
l_nr_ph    = 107.5
l_mid_ph   = 90.0
l_g_ph     = 175.0
q          = 1e12
q_freq_ghz = 20.0
c_e_ff     = 36.0

[input]
c_in_pf    = 1e6
c_wire_ff  = 0.0

[terminations]
c_vbb_pf   = 1e6
c_td_pf    = 1e6
c_wire_ff  = 0.0

[output]
c_rfout_ff = 0.0
l_tee_uh   = 1e6
r_tee_ohm  = 0.0
c_block_uf = 1e6
