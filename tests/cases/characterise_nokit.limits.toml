# ---------------------------------------------------------------------------
# characterise_nokit.limits.toml  --  corners of a kit the characteriser lacks
# ---------------------------------------------------------------------------
kind = "cells"
kit  = "nokit"

[[corner]]
name    = "typ_3p30V_25C"
process = "tt"
vdd     = 3.3
temp    = 25
