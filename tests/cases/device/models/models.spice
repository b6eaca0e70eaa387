* a two-level model file in the kit's layout
.lib tt
.include parts.spice
.endl tt

.lib ff
.include other.spice
.endl ff
