* timestep_stop.sp   power-up case that stops at the default truncation tolerance

* The power-up bench with its default case (VC = 0.75 V, 10 us ramp, VREF settled)
* and ngspice's default trtol of 7 in place of the trtol=3 of the configuration.
.option trtol=7
.include $ROOT/benches/powerup.sp
