# corner with a cap word that cornerCAP.lib has no section for
[[corner]]
name = "tt"
temp = 27

[[corner]]
name = "ss"
temp = 125
cap  = "worst"

[[corner]]
name = "ff"
temp = -40
cap  = "bcs"
