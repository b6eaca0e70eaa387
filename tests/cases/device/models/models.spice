* a model file in the kit's layout, with the FET files and one that the FET load leaves out
.lib tt
.param mc_mm_switch=0
.include parameters_fet_tt.spice
.include models_global.spice
.include models_fet.spice
.include other.spice
.endl tt
