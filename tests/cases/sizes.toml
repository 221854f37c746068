include = "signoff/amux4.limits.toml"

[library]
cells = ["tgate_api", "tgate_min", "tgate_l025", "tgate_split", "tgate_wide", "tgate_bare", "tgate_pad_side",
         "tgate_a_side", "inv_min", "inv_one", "inv_long", "inv_wide", "inv_long_n", "inv_long_p",
         "nand2", "nand3", "nor2", "nor3", "nand2_l05", "nor3_l05", "nonoverlap_div0", "nonoverlap_div2",
         "cap_api", "cap_min", "cap_near_square", "cap_near_whole", "cap_one", "cap_largest", "cap_many",
         "apad_peer", "apad_small"]
layout = "build/sizes/gds/{cell}.gds"
schematic = "build/sizes/spice/{cell}.spice"
