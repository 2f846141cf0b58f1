* ------------------------------------------------------------------
* models.lib.spice   small model library for the section loader
* ------------------------------------------------------------------

.lib tt
.param corner_factor=1
.include continuous/parameters_fet_tt.spice
.include continuous/parameters_res_nom.spice
.include continuous/parameters_cap_nom.spice
.include continuous/models_fet.spice
.include rescap/res_typical__cap_typical.spice
.endl tt

.lib ss
.param corner_factor=1
.include "continuous/parameters_fet_ss.spice"
.include continuous/parameters_res_nom.spice
.include continuous/parameters_cap_nom.spice
.lib models.lib.spice shared
.include rescap/res_typical__cap_typical.spice
.include rescap/res_typical__cap_typical__lin.spice
.endl ss

.lib shared
.include continuous/models_fet.spice
.endl shared

.lib ff
.include continuous/parameters_fet_ff.spice
.include continuous/models_fet.spice
.endl ff
