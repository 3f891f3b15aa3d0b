name = "hv"
library = "lifta_hv"

[site]
name = "lifta_hv"

[tracks]
li1_x = { pitch = 0.48, offset = 0.24 }
met1_y = { pitch = 0.37, offset = 0.185 }
