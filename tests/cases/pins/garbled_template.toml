name = "hv"
library = "lifta_hv"

[tracks]
met1_x = { pitch = 0.37, offset = 0.185 }
met1_y = { pitch = 0.37 offset = 0.185 }
