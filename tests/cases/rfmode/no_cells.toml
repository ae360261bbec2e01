# no_cells.toml  sign-off configuration whose library lists no cells

include = "signoff/spdt.limits.toml"

[library]
cells      = []
layout     = "build/gds/{cell}.gds"
schematic  = "cells/{cell}.spice"
parasitics = "rc"
