# ------------------------------------------------------------
# amp.limits.toml  small locked rows for the datasheet tests
# ------------------------------------------------------------
kind = "models"
kit  = "ihp-sg13g2"

[[corner]]
name    = "tt"
process = "tt"
vdd     = 2.5
temp    = 27
params  = {vdd_d = 1.2}

[[corner]]
name    = "slow"
process = "ss"
vdd     = 2.375
temp    = 85
params  = {vdd_d = 1.08}

[[corner]]
name    = "fast"
process = "ff"
vdd     = 2.625
temp    = -20
params  = {vdd_d = 1.32}

[[spec]]
name   = "gain"
figure = "sparam.s21_min_db"
min    = 8
unit   = "dB"
about  = "S21 from 1 to 22 GHz"

[[spec]]
name   = "match"
figure = "sparam.s11_max_db"
max    = -7
unit   = "dB"
about  = "S11 from 1 to 15 GHz"

[[spec]]
name    = "spread"
figure  = "sparam.s21_min_db"
min     = 8
unit    = "dB"
samples = 3
about   = "S21 with mismatch"

[[spec]]
name   = "steps"
figure = "testmode.steps"
min    = 6
about  = "steps of the test sequence checked"

[[spec]]
name    = "noise"
figure  = "noise.nf_db"
max     = 6
unit    = "dB"
stretch = true
about   = "noise figure at 10 GHz"
