* ------------------------------------------------------------------
* step_inputs.spice   differential comparator steps through 50 ohm
* ------------------------------------------------------------------

* -100 to +10 mV at 200 ns, +100 to -10 mV at 600 ns, about {vcm}
v_ramp    ramp_source 0  pwl(0 {vcm-0.050}  200n {vcm-0.050}  201n {vcm+0.005}
+                            400n {vcm+0.005}  401n {vcm+0.050}  600n {vcm+0.050}  601n {vcm-0.005})
v_vc      vc_source 0    pwl(0 {vcm+0.050}  200n {vcm+0.050}  201n {vcm-0.005}
+                            400n {vcm-0.005}  401n {vcm-0.050}  600n {vcm-0.050}  601n {vcm+0.005})
r_ramp    ramp_source ramp_gate 50
r_vc      vc_source vc_gate 50
