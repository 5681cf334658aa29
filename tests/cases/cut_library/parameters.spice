* parameters of every section
.param bin_vth = {0.4 + corner_shift} ; inline comment naming other
.param
+ other = 3
+ more = {other * 2}
