* section tt has no .endl before section ss starts
.lib tt
.include models.spice

.lib ss
.include models.spice
.endl ss
