# ------------------------------------------------------------
# modes.toml  mode and power-up rows for the datasheet tests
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

[[spec]]
name    = "power"
figure  = "power.total_mw"
max     = 70
unit    = "mW"
corners = ["tt"]
reason  = "power at typical only"
about   = "total power"

[[spec]]
name   = "low_noise_s21"
figure = "sparam_low_noise.s21_min_db"
min    = 8
unit   = "dB"
about  = "S21 from 1 to 22 GHz with NR disabled"

[[spec]]
name    = "low_noise_power"
figure  = "power_low_noise.total_mw"
max     = 70
unit    = "mW"
corners = ["tt"]
reason  = "power at typical only"
about   = "total power with NR disabled"

[[spec]]
name   = "standby_current"
figure = "standby.supply_ua"
max    = 50
unit   = "uA"
about  = "supply current in standby"

[[spec]]
name   = "sequence_vce"
figure = "sequence.vce_max_v"
max    = 1.5
unit   = "V"
at     = {order = ["vcc_first", "tee_first"]}
about  = "largest HBT Vce over a supply ramp"

[[spec]]
name   = "sequence_nr_vcc_absent"
figure = "sequence.nr_vcc_absent_pct"
max    = 1
unit   = "%"
at     = {order = ["vcc_first", "tee_first"]}
about  = "NR current with VCC absent"

[[spec]]
name   = "iref_vce"
figure = "dc.vce_max_v"
max    = 1.5
unit   = "V"
at     = {iref = ["80u", "120u"]}
about  = "largest HBT Vce over the IREF range"
