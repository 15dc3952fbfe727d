.. ------------------------------------------------------------------
.. design_review.rst   review findings and where each is covered
.. ------------------------------------------------------------------

=====================================
todramp-pwm design review findings
=====================================

1 Plan review
=============

The plan was reviewed before design work by readers who had the requirements and the
plan only. Nothing was simulated in that review. Each finding below changed the plan,
and no requirement was eased. The table gives the failing case, its severity, the fix,
and the bench, test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The ramp overshoots VH by I t1/CR and undershoots VL by 3 I t2/CR, so VC from
       0.39 to 1.11 V gives about 13 to 89 % duty at typical and never reaches 10 %.
     - serious
     - The transfer bench steps VC over 17 levels from 0.30 to 1.20 V, 15 mV apart near
       both ends, fits only the levels within 10 to 90 % duty, and fails unless they reach
       below 12 % and above 88 %.
     - transfer bench at every corner, test_transfer_levels_that_miss_the_ends_fail,
       test_fit_deviation_refuses_a_missed_end
   * - R2
     - With GATE = EN and not CMP the first pulse after enable is too long, a 10 ns EN
       glitch reaches PWM, and VC below the valley pulses at every enable.
     - serious
     - Arming latch ARMED in pwm_ctrl, set by HYST and cleared while EN is low, with
       GATE = EN and ARMED and not CMP.
     - startup bench (rows glitch_pulses, low_vc_pulses, first_ramp), the synthetic
       cases of test_startup_without_arming_latch_pulses, the logic bench around the
       model (row logic_bench) and the Icarus reset test (row logic_reset)
   * - R3
     - The frequency window was not checked at ss, 3.0 V, 125 C or at ff, 3.6 V, -40 C,
       and the period budget left out the 10 Mohm bench leak, the VREF source drop and
       the ratio error of an uncascoded sink.
     - serious
     - Five corners in the locked limits, the full period equation, a cascoded 4:1 sink,
       CR centred with the bench model in place, and t1, t2, k, peak and valley printed.
     - generator bench (frequency row at five corners)
   * - R4
     - Timed at the VC source, the 2 kohm and 2 pF network adds about 16 ns to the PWM
       comparator delay.
     - serious
     - The delay bench drives the comparator gates through 50 ohm with 1 ns edges and
       times from the differential zero crossing at the gates.
     - delay bench at vcm = 0.39 and 1.11 V, test_delay_takes_the_slower_edge
   * - R5
     - The duty budget named kickback into VC, which is under 1 uV. The gate charge of
       the PWM input pair released into RAMP is the larger term.
     - minor
     - Carried in the duty budget and rechecked when the input pair grows.
     - transfer bench
   * - R6
     - A reset switch on the sink drain knocks RAMP about 16 mV below VH at every peak.
     - minor
     - Switch on the sink source, charge step under 5 mV, SELH and SELL switching no
       later than RESET.
     - ramp bench (reset_step_mv, -9.5 to +2.3 mV over the corners in
       runs/corners_ramp.txt, positive for a charge step), generator bench (row
       select_before_reset)
   * - R7
     - VC between a threshold and the peak or valley gives runt pulses.
     - minor
     - Band stated at each corner in the datasheet (doc/datasheet.md, section 8).
     - make sweep, listed cases at VC = 0.28 V and 1.205 V, and at 0.2 V and 1.3 V
       beyond the ramp
   * - R8
     - The hysteretic input pair is close to triode at VL with its wells at its sources.
     - minor
     - Input-pair wells at VDD.
     - design notes, section 2.5, with pair_drain_gate_v from the ramp figures of
       make corners

2 Second review
===============

A second reading of the plan and the specification found the case below. It was
checked against the design as built.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - With RESET = HYST and the "not EN" term missing in the transistor pwm_ctrl, the
       ramp chatters around VH while EN is low. first_ramp then passes with a better
       figure, and no other row moves.
     - serious
     - The startup bench checks that RAMP, HYST, CMP and PWM are low at the end of every
       EN low interval, before the first enable and after disabling a running generator,
       and counts pulses in the low-VC and glitch cases. Each count is a row with a
       limit of zero.
     - rows enable_state, low_vc_pulses and glitch_pulses, and
       test_startup_reset_without_enable_is_caught

3 Review of the first whole-generator circuit
=============================================

The first whole-generator circuit was read as netlists and waveforms, and its shortest
benches were run at typical, at the range crossings and with a supply ramp. The table
gives each finding with its fix and the row or run that covers it. Every figure below
comes from the drawn core extracted with the other cells as schematics.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - The PWM comparator offset sigma of 1.68 mV lies within one standard error of a
       40-sample estimate (about 11 %) of the 2 mV limit.
     - serious
     - Eight 12/1 um pair units raise the stage-1 gain, which divides the stage-2 pair's
       share (design notes 3.6, 3.7 and 3.12). A 4:1 stage-2 tail and the keeper M16
       hold the delay. Offset sigma 1.23 mV (make mismatch), delay at most 13.7 ns in
       the generator bench (make corners) and 14.0 ns in the core bench (make core).
     - row pwm_offset (40 samples), rows pwm_delay and core_pwm_delay
   * - V2
     - The offset was run at VC = 0.75 V only, while the pair has the least headroom at
       0.39 V.
     - serious
     - The offset bench takes the common mode vcm. Offset sigma 1.24 mV at 0.39 V and
       1.23 mV at 1.11 V (make mismatch).
     - rows pwm_offset_low and pwm_offset_high (40 samples each)
   * - V3
     - The frequency window kept only 3.3 % at fast_cold, and the drawn core adds RAMP
       capacitance.
     - minor
     - CR re-centred with the core extracted, four 25.2 um cmim units (design notes
       4.5 and 1.12). 1.769 to 2.200 MHz (make corners), so 4.1 % and 4.3 % are kept
       at the two ends.
     - row frequency at five corners, make crossings
   * - V4
     - With EN tied to VDD during a 10 us supply ramp, ARMED sets near VDD = 1 V and PWM
       gives long pulses before the supply settles.
     - serious as a use case
     - EN must stay low until VDD is within 3.0 to 3.6 V (README section 3). No
       supply-OK gate is built, so the case is listed in signoff/pending.
     - make powerup (runs/powerup.md), pending item powerup_pulses
   * - V5
     - The reset step reached -9.5 mV at slow_hot against the 5 mV of R6, from the slow
       turn-on of the sink after its source nodes float up while it is off.
     - minor
     - Sink cascodes and units shortened to L = 0.5 um with smaller cancelling devices
       (design notes 1.7 to 1.10 and 1.12). The step is -3.2 to +2.6 mV over the five
       corners (make corners).
     - ramp figures of make corners (runs/corners_ramp.txt)

4 Review of the generator with its core drawn, and of the supervision plan
==========================================================================

The generator with its core drawn was run beyond the specification's rows (supply ramp
with EN tied to VDD, loss of VREF or IREF, a supply dip), and the plan for supervision
and the minimum pulse was read before the cells were designed. The table gives each
finding, its fix and the rows that cover it. The figures are the worst over the five
corners from make supervision (runs/supervision.md), with the drawn core extracted and
the other cells as schematics.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1
     - VREF stepped to 0 V while running takes both thresholds to ground, the ramp sits
       below VC and PWM stays high for the rest of the run.
     - serious
     - supply_ok holds SOK low while VREF is under its presence level (an NMOS threshold
       against an IREF copy), and EN_INT = EN and SOK clears pwm_ctrl and gates the
       output buffer. PWM high after the loss is at most 118 ns.
     - rows ref_loss_high and ref_loss_late_high at loss = 1
   * - W2
     - IREF opened during a rise stops the ramp below VC, and PWM stays high.
     - serious
     - supply_ok compares an IREF copy with a fixed sink and holds SOK low below about
       half the nominal current. PWM high after the loss is at most 300 ns.
     - rows ref_loss_high and ref_loss_late_high at loss = 2 and 3
   * - W3
     - A supply dip to 1.8 V leaves PWM switching at about 1 MHz with 1.8 V levels.
     - serious
     - Undervoltage lockout in supply_ok, ratiometric to VREF, with hysteresis. No PWM
       high in the dip, first pulse after recovery a normal one.
     - rows brownout_pulses, brownout_recovery_pulse and brownout_recovery_ratio
   * - W4
     - With EN tied to VDD, PWM pulses before VDD settles at every range crossing.
     - serious
     - With supply_ok alone, SOK stays low from VDD = 0 V up to the rising threshold, also
       with VREF rising with VDD. No pulse in the eight cases at any corner.
     - row powerup_pulses (eight cases a corner), row early_sok of the cell alone
   * - W5
     - The drawn PWM comparator is mostly empty, at 9.8 times its device area.
     - minor
     - Compaction when the whole IP is drawn. Not yet done, so the area stands.
     - the area figures of the drawn cells (README section 2), when the whole IP is drawn
   * - W6
     - VC in either runt band gives pulses and gaps of a few ns.
     - minor
     - pulse_limit stretches every pulse and every gap to at least 20 ns from its own
       edges and forces a gap at each HYST rise.
     - rows min_high, min_low and max_duty (runt bench), min_on, min_off and forced_gap
       (pulse_limit alone)
   * - N3
     - A symmetric minimum-pulse filter removes short gaps, so VC in the upper band gives
       100 % duty.
     - serious
     - No gap is ever removed. The off timer stretches each gap, and a gap is forced from
       each HYST rise while PWM is high.
     - rows min_low and max_duty
   * - N4
     - A pulse timer fed from an IREF copy starves when IREF is lost and can hold PWM high.
     - serious
     - EN_INT acts after pulse_limit at the output buffer NAND, and also clears the timer
       and its latch.
     - row ref_loss_high at loss = 2 (IREF removed while PWM is high), pulse_limit
       bench figure disable_ns

5 Review of the generator with its supervision, and of the reference input plan
===============================================================================

The generator with supply_ok and pulse_limit was run beyond its rows (supply ripple, a
slow fade of IREF, a slow sag of VREF, a power-down with EN high), and the plan for the
fixed-voltage reference input was read before the cells were changed. The table gives
each finding, its fix and the rows that cover it.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - X1
     - 100 mV peak of supply ripple at 2.3 MHz moves the duty of single periods from
       43.8 to 61.1 % at tt, because the IREF pin sat at VDD - 1.1 V with 5 pF to
       ground, so every slew drew current out of the reference diode.
     - serious
     - The pin is the source of an NMOS common-gate input whose gate VCG is two NMOS
       diodes above VSS, fed from a PBIAS copy and held by 2.4 pF. The start-up pull is
       switched off VCG once the bias runs, and PBIAS is decoupled to VDD by a PMOS gate.
     - rows supply_ripple_duty and supply_ripple_sok_falls at VC = 0.75 and 1.11 V,
       fault input_gate_on_cascode_bias
   * - X2
     - pulse_limit's switched timer copies hang on the reference gate line, and runt
       runs at fast_cold stop with a timestep too small on the IREF pin.
     - serious
     - The timers are steered: each cascoded copy conducts all the time into its timing
       capacitor or a dump diode near the trip level, and returns to the dump when its
       node trips. The stops were at the trip of the off timer; the hold devices are now
       0.5/8 um and the latch clears 0.3/8 um, so the trip and the latch's own clear are
       no longer one jump (design notes 8.6). The runt bench gives a figure at all 40
       runs; 2 of 20 further fast_cold levels (VC = 1.31 and 1.33 V) still stop at a
       timer trip, and the fade deck runs at a 0.5 ns step limit for the same reason
       (design notes 8.8).
     - rows min_high and min_low (runt bench) at every corner, min_on, min_off and
       forced_gap (pulse_limit alone)
   * - X3
     - CI took 32 min 52 s, the power-up bench alone 79 CPU-minutes.
     - serious
     - Not met. The power-up, loss and brown-out decks now hold a 1 ns step only where
       the generator may switch (design notes 8.7). The power-up bench took 97.8
       CPU-minutes in the clean-clone run of 7ccd687 (62 min 32 s in all), against 242
       in the run of c8ed870 on another machine, where the unchanged benches also took
       1.6 to 2 times as long. The generator, runt, ramp and transfer decks run the
       generator all the time, and their step is set by the circuit's truncation error.
     - the CI and bench times of the clean-clone run
   * - X4
     - The IREF check trips at 21 to 26 % of nominal on a slow fade, so the generator
       first runs on at about a quarter of its frequency.
     - serious
     - The IREF check compares a copy with a current that supply_ok sets itself from an
       rppd string and an NMOS near its zero temperature coefficient point. The fade
       bench gives the trip at 43.6 to 53.8 % of nominal over the corners (design notes
       8.8).
     - row iref_trip_pct (iref_fade bench) at every corner
   * - X5
     - The README gave no figure for the UVLO threshold sigma, and runs/sweep_tt.txt
       predated pulse_limit.
     - minor
     - The sigma figure is in the README results. make sweep was run again with
       pulse_limit in place, and again with the settings of design note 9.4.
     - README section 2, runs/sweep_tt.txt
   * - X6
     - 1.766 MHz at slow_hot left 3.9 % to the limit, under the 4 % of V3.
     - minor
     - CR units went from 25.2 to 24.95 um square after the new input removed the
       current that the bench's 10 Mohm drew at the old pin voltage.
     - row frequency at every corner, README margins
   * - Y1
     - A common-gate input biased from VREF leaves the pin near 0.2 V at slow_cold and
       at 0 V in a VREF sag that SOK still accepts.
     - serious
     - VCG comes from its own diode stack, not from VREF, and the IREF check no longer
       uses VREF (see X4).
     - row iref_pin at VREF = 1.2 and 0.95 V
   * - Y2
     - A steered copy whose node runs to the rail still leaves saturation.
     - serious
     - The current goes back to the dump as soon as its own node trips, the dump sits
       near the trip level and the copies are cascoded from VCASP.
     - rows min_high and min_low, supply_ripple_duty
   * - Y3
     - With a reference lost, the supply_ok detector nodes have no default level and SOK
       can stay high.
     - serious
     - Every detector node of supply_ok has a pull of about 30 nA toward not good from
       two long PMOS with their gates at VSS, which needs neither reference, and the IREF
       check sinks against a current that does not depend on IREF (design notes 8.8).
       With both lost together SOK falls 70 to 102 ns after the loss over the corners
       (clean-clone run of 7ccd687).
     - rows ref_loss_high and ref_loss_late_high at a fourth loss case (VREF and IREF
       together)
   * - Y4
     - The CI budget does not close with the new benches.
     - serious
     - Not met. The clean-clone run of 7ccd687 took 62 min 32 s against the 25 minutes
       of architecture section 10.7, and that of 13fc13a 45 min 43 s (Z2). The supply ripple fault reruns ten runs of about
       2.7 CPU-minutes, and the enable fault five startup runs of about 5.5 (design
       notes 8.7).
     - the CI and bench times of the clean-clone run
   * - Y5
     - Two of the stopped fast_cold runt cases fail at the operating point, which
       neither the input change nor steering touches.
     - serious
     - The operating point of the whole generator relied on gmin stepping from an
       all-zero start. Every whole-generator deck now gives PBIAS, VCASP, VCG, nbias,
       the pin and the logic held by EN low a first guess, and 1 Tohm from every node
       to ground, after which 40 of 40 operating points at fast_cold converged
       (design notes 8.3 and 8.6).
     - rows min_high and min_low at fast_cold

6 Review of the generator with its reference input, and of the plan for bench cost
==================================================================================

The generator with the fixed-voltage IREF input was run beyond CI with other step
limits and settings and at VC levels that no bench uses, and the plan for numerical
robustness and bench cost was read before the decks were changed. The table gives each
finding, its fix and the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Z1
     - The whole generator simulated only at a 0.5 ns step limit, or with a step
       pacer. At 5 ns the generator deck stopped at fast_cold with a timestep too
       small, and 2 of 15 further runt levels at fast_cold stopped too, so a
       converter's own deck could not hold the IP.
     - serious
     - trtol 3 in the configuration, a 5 ns step limit and no pacer in every deck,
       and 5 fF on every gate and stack net of pulse_limit, pwm_ctrl and
       output_buffer (design notes 9.1 to 9.4). README section 3.1 gives the
       settings for a user's deck.
     - the fixed set of runs of design note 9.2, and every deck at every corner in
       the clean-clone run
   * - Z2
     - CI took 63 minutes, 18 of them for five faults that rerun long runs.
     - serious
     - The ramp amplitude sigma runs on the ramp loop alone, enable_state has a short
       deck of its own for the enable fault, the loss deck finds its moment in a
       shorter first pass, and the missing CR unit is caught by the model's block
       runs. Not met: the clean-clone runs of 13fc13a and a53d894 took 45 min 43 s
       and 41 min 7 s (spec check 1902 and 1758 s, faults 774 and 646 s), over the 25
       and 30 minutes asked (design note 9.5).
     - the CI and bench times of the clean-clone run
   * - Z3
     - No circuit fault moved a figure of the model.
     - serious
     - The model's block decks and the model form a bench of their own,
       model_blocks, and the fault ramp_cap_unit_missing is aimed at model_frequency
       (design note 6.5).
     - the fault list, row model_frequency
   * - Z4
     - The supply ripple plot named a run folder outside the repository.
     - minor
     - The plot is drawn from the folders of make check, and its caption names that
       command.
     - doc/datasheet.md
   * - Z5
     - Review row X5 said that make sweep was not run again while the README said it
       was.
     - minor
     - Row X5 now says that make sweep was run again, and runs/sweep_tt.txt is
       written again on the present cells and settings.
     - runs/sweep_tt.txt
   * - Q1
     - A power-up run that ends a fixed time after VDD passes 2.95 V has no settled
       on-time to judge against at 3.6 V.
     - serious
     - The power-up runs keep their end at 2.5 us after the supply ramp, which holds
       1 us and three periods after VDD is within 1 % of its final value.
     - row powerup_pulses
   * - Q2
     - The CPU budget with synchronization does not close.
     - serious
     - Not met yet. The phase-error runs are to start from free running, and a sweep
       that does not fit becomes a make target with its record in runs/.
     - the CI and bench times of each clean-clone run
   * - Q3
     - A setting adopted because the CI decks pass would hide the stops that settings
       only move.
     - serious
     - The set of runs was fixed before the search (design note 9.2), and each
       setting tried is listed with its stops.
     - design note 9.2, README section 3.1
   * - Q4
     - Faults moved to block rows leave whole-generator rows untested, and a short
       startup deck could make enable_faults zero by construction.
     - serious
     - Every fault stays on the whole-generator row it failed before. The enable deck
       keeps two EN low intervals of 400 ns, before the first enable and after a
       disable of the running generator, and its measurement fails unless both are
       judged and the generator ran in between.
     - rows enable_state and supply_ripple_duty under their faults
   * - Q5
     - No fault in CI moved a figure of the model.
     - serious
     - As Z3.
     - row model_frequency under the fault ramp_cap_unit_missing
   * - Z6
     - With an NMOS-mirror IREF sink the first full ramp after a 1 us power-up came
       2.1 to 7.6 us after enable.
     - serious
     - An NMOS follower charges VCG from VDD while the bias is off.
     - row first_ramp_after_powerup
   * - Z7
     - Documents claimed 20 ns pulses through a disable, set no IREF pin capacitance,
       and omitted that EN waits for SOK.
     - minor
     - The claims are narrowed, 5 pF is allowed and the SOK delay is given.
     - datasheet sections 2, 7, 8 and 11
   * - Z8
     - Documents said SOK is high only above the undervoltage threshold; it can pulse
       high as a slow power-up starts the bias.
     - minor
     - Statements narrowed. PWM stays low.
     - README section 1, datasheet section 7, row early_sok; no project bench runs it
