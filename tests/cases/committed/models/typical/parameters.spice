* Typical parameters
.param vth_shift = 0
.include ../devices.spice
