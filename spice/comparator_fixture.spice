* ------------------------------------------------------------------
* comparator_fixture.spice   PWM comparator with its bias and load
* ------------------------------------------------------------------

* The mirror biases the comparator as in the generator. Its other
* copies run into their own loads: the sink diode in ramp_reset, and
* bench sources standing for the ramp and the hysteretic tail.
.subckt comparator_fixture VDD RAMP VC CMP VSS
x_iref     IREF VSS                                  iref_bench
x_mirror   VDD IREF RAMP_COPY ITH IPWM IB2 ISNK VSS PBIAS VCASP  ramp_mirror
x_reset    RAMP_COPY VSS ISNK VSS                    ramp_reset
v_ramp     RAMP_COPY VSS dc 0.75
v_tail     ITH VSS       dc 2.0
x_compare  VDD RAMP VC IPWM IB2 CMP VSS              pwm_comparator
x_ctrl     VDD VDD VDD VSS CMP RESET SELH SELL GATE EN_INT VSS  pwm_ctrl
.ends comparator_fixture
