# ------------------------------------------------------------------
# model_garbled_design.toml  broken table header and split number
# ------------------------------------------------------------------

[line]
l_line_ph  = 125.0
l_nr_ph    = 107.
5
l_mid_ph   = 90.0

[input
c_in_pf    = 10.0
