# ------------------------------------------------------------
# amp.toml  small configuration for the datasheet tests
# ------------------------------------------------------------
include = "tests/cases/datasheet/amp.limits.toml"

[[spec]]
name   = "overshoot"
figure = "vbb_step.overshoot"
max    = 0.2
about  = "VBB overshoot after a load step"
