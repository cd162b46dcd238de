* Common parameters, with the devices once more
.param common_scale = 1
.include "../devices.spice"
