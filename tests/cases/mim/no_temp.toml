# tt corner without its temperature
[[corner]]
name = "tt"

[[corner]]
name = "ss"
temp = 125
cap  = "wcs"

[[corner]]
name = "ff"
temp = -40
cap  = "bcs"
