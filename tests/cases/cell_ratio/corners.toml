kind = "models"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.08
temp = -40
res = "wcs"
cap = "wcs"
hbt = "wcs"

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.1
temp = 125 # hot
res = "wcs"
cap = "bcs"

[[spec]]
name = "offset_sigma"
corners = ["tt", "ss_hot", "ss_cold"]
temp = 0
