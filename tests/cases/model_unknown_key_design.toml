# ------------------------------------------------------------------
# model_unknown_key_design.toml  termination resistor typed in
# ------------------------------------------------------------------

[line]
l_line_ph  = 125.0
l_nr_ph    = 107.5
l_mid_ph   = 90.0
l_g_ph     = 175.0
q          = 10.0
q_freq_ghz = 20.0
c_e_ff     = 36.0

[input]
c_in_pf    = 10.0
c_wire_ff  = 3.0

[terminations]
r_tg_ohm   = 50.0
c_vbb_pf   = 20.0
c_td_pf    = 20.0
c_wire_ff  = 3.0

[output]
c_rfout_ff = 11.0
l_tee_uh   = 5.6
r_tee_ohm  = 0.5
c_block_uf = 1.0
