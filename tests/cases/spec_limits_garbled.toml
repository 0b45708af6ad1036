# ===========================================================================
# spec_limits_garbled.toml
# Limits with an unterminated string
# ===========================================================================

kind = "analog"
kit  = "sky130"

[[corner]]
name    = "tt
process = "tt"
