* Shared sections
.lib common
.inc shared/common.spice
.endl common

.lib unused
.include shared/unused.spice
.endl unused
