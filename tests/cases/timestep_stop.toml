# ------------------------------------------------------------------
# timestep_stop.toml   simulator stop kept as a fixed reproduction
# ------------------------------------------------------------------

# make timestep_stop only, outside signoff/ so that make check does not run it
include = "signoff/todramp_pwm.toml"

[[bench]]
name = "timestep_stop"
deck = "tests/cases/timestep_stop.sp"
