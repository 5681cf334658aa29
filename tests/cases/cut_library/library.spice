* cut_library: a small model library in the kit's layout, for the cut's tests
.lib tt
.param unused_a = 1
.param corner_shift = 0
.include parameters.spice
.include models.spice
.endl tt

.lib ss
.param corner_shift = 0.1
.include parameters.spice
.include models.spice
.endl ss

.lib no_file
.include absent.spice
.endl no_file

.lib element
R1 a b 1k
.endl element

.lib open_subckt
.include open_subckt.spice
.endl open_subckt

.lib extras ; a comment on the section line
.func scaled(x) {x * 2}
.param unused_b = 1
.include extras.spice
.endl extras
