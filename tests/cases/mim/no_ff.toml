# limits without the ff corner
[[corner]]
name = "tt"
temp = 27

[[corner]]
name = "ss"
temp = 125
cap  = "wcs"
