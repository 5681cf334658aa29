vtab_d tab_d 0 dc 0 pwl(0 0 1 0)
vtab_g tab_g 0 dc 0 pwl(0 0 1 0)
vtab_s tab_s 0 dc 0 pwl(0 0 1 0)
