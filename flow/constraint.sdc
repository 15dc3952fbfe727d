# ------------------------------------------------------------------
# constraint.sdc   timing constraints of pwm_ctrl
# ------------------------------------------------------------------

current_design pwm_ctrl

# ------------------------------------------------------------------
# Clock
# ------------------------------------------------------------------

set clk_period 500
set io_share   0.2

create_clock -name hyst -period $clk_period [get_ports hyst]

# HYST also drives RESET, SELH and SELL through gates. OpenSTA keeps the
# clock propagating through them, so these outputs are timed as clock-as-data
# paths from the HYST edge against the output budget below. No exception is
# set on them, because their delay is the one that matters at the ramp peak.

# ------------------------------------------------------------------
# Port budgets
# ------------------------------------------------------------------

# A fifth of the period on each side of the logic. The ramp comparator and
# the tap switches around pwm_ctrl take tens of nanoseconds (the PWM
# comparator alone is allowed 20 ns), well inside 100 ns.
set inputs  [get_ports {en sok cmp}]
set outputs [all_outputs]

set_input_delay  -clock hyst -max [expr {$clk_period * $io_share}] $inputs
set_input_delay  -clock hyst -min 0 $inputs
set_output_delay -clock hyst -max [expr {$clk_period * $io_share}] $outputs
set_output_delay -clock hyst -min 0 $outputs

# EN and SOK clear the arming flop asynchronously through EN_INT, timed
# here by the flop's recovery and removal checks against HYST. EN only
# changes while HYST is held low with the ramp at ground. SOK can rise near
# a HYST edge, and then the flop arms on that edge or on the next one, both
# of which start the first pulse on a falling ramp. EN_INT as an output is
# timed from EN and SOK within the port budgets below.

# ------------------------------------------------------------------
# Drive, load and derate
# ------------------------------------------------------------------

set_driving_cell -lib_cell sg13g2_buf_4 -pin X $inputs
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports hyst]
set_load 0.01 $outputs

set_timing_derate -early 0.95
set_timing_derate -late  1.05
