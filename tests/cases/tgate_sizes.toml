include = "signoff/amux4.limits.toml"

[library]
cells = ["tgate_api", "tgate_min", "tgate_l025", "tgate_split", "tgate_wide", "tgate_bare"]
layout = "build/sizes/gds/{cell}.gds"
schematic = "build/sizes/spice/{cell}.spice"
