* Test model library, a section a corner
.lib typical
.param corner_shift = 0
.include "typical/parameters.spice"
.lib "shared.lib" common
.endl typical

.lib slow
.include "slow/parameters.spice"
.endl slow
