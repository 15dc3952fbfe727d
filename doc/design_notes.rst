.. ------------------------------------------------------------------
.. design_notes.rst   design failures met, with cause and fix
.. ------------------------------------------------------------------

=========================
todramp-pwm design notes
=========================

Each entry is a failure met while designing, with its cause and the fix. Every figure
is from a schematic simulation unless it is marked extracted. Entries 1.1 to 1.6, 2.1 to
2.5 and 3.1 to 3.4 come from block testbenches of the cells alone, which were run while
designing and are not kept in the repository. The later entries name the project bench
or signoff run that made each figure.

1 Ramp current path
===================

1.1 Sink ratio of 4.6
---------------------

The first sink gave k = 4.6. The replica switch under the reference diode had its gate
on ISNK at about 0.9 V and dropped 19 mV against 3.3 mV on the sink switches. A
level-shift diode (MLS) lifts ISNK to about 2 V, the replica is 16 um wide and each sink
switch 10 um.

A netlisting slip met on the way gave two devices of ramp_mirror the same name (MB2).
The bias branch devices were renamed MBA and MBB.

1.2 Sink in triode
------------------

The sink units sat at 0.16 V drain voltage, in triode, and the sink output resistance
was about 1 Mohm (k moved from 4.30 to 4.66 over the ramp). The rppd R1 in the reference
branch raises the unit drain voltage to about 0.2 V, with wider cascodes. R1 first came
out at half its intended value because a 0.5 um wide rppd has twice the squares of a
1 um one. It was set by simulation to 0.5 by 36 um.

1.3 Slow sink turn-on
---------------------

Turn-on took 34 ns and the sink current never recovered during the fall. While the sink
is off its unit sources float up about 0.3 V, and at turn-on their gate capacitance
kicks the gate line down 70 to 90 mV, which recovers only slowly through R1 from 10 uA.
Decoupling capacitance on the line does not help, because the charge lost is about four
times the kick whatever the capacitor. Smaller 8/1 um units and two small cancelling
devices driven from RESET (MKG 2/0.45 um on the gate line, MKC 3/0.45 um on the cascode
line) cut turn-on to 1.5 ns at typical.

1.4 Overcompensated turn-on at fast_cold
----------------------------------------

With 2.5 and 5 um cancelling devices the turn-on step reached 17.6 mV at fast_cold,
because the coupling grows with the supply. The 2 and 3 um sizes keep it at or below
3.4 mV over the corners.

1.5 Mirror output resistance at fast_cold
-----------------------------------------

Widening the weak cascode bias diode dropped the unit source-drain voltage to 0.32 V and
the RAMP output resistance to 78 Mohm at fast_cold. The 2/4 um diode was kept, which
gives 128 Mohm at fast_cold, 3.6 V and RAMP = 0.2 V.

1.6 Open points of the first cut
--------------------------------

The sink ratio moves 1.5 % over the fall at typical and 3 % at slow_hot against a budget
of 0.1 %, mostly in the bottom 100 mV, where the cascode and units near triode. During
the fall k is 3.92 rather than the DC 3.99, because the sink cascodes draw about 0.15 uA
from their own bias line through their gate-drain capacitance. After turn-off the
sink nodes recharge and take a further 14 to 18 mV from RAMP, which lowers the valley.
These figures come from block runs of the three cells alone. In the whole generator the
duty deviation stays at or below 0.22 % of the period over the corners (make corners,
schematic), so none of them costs a row yet. No mismatch run of the sink alone has
been made.

1.7 Reset step above 5 mV at slow_hot
-------------------------------------

The ramp figures of make corners gave a reset step of -4.6 mV at tt, -5.1 mV at
slow_cold, -9.5 mV at slow_hot, -3.2 mV at fast_hot and +2.3 mV at fast_cold, against the
5 mV budget of the plan. Unlike 1.1 to 1.6, the entries from here on come from the
whole-generator benches. To find the cause, the generator deck written by signoff sim
was rerun at slow_hot and fast_cold with the sink nodes saved (schematic).

While the sink is off, its unit sources float up to 0.39 V at slow_hot (0.26 V at
fast_cold) and the cascode sources to 0.55 V (0.40 V), because the threshold voltage is
lowest when hot. At turn-on the units must pull the cascode sources down by about
0.34 V before RAMP sees the full sink current, and the falling sources kick ngate down
by 78 mV and ncas by 43 mV at slow_hot. Both lines then recover over 20 to 40 ns through
the 10 uA reference leg. The rerun, with a finer time step, gives -9.4 mV at slow_hot.
Of this, the first nanosecond after the peak gives 3.8 mV, 1 to 5 ns give 3.1 mV and the recovery from 5 to 20 ns gives 3.3 mV.
MKG and MKC return a charge that grows with RESET above their threshold, so they return
too little at 3.0 V and 125 C and too much at 3.6 V and -40 C, where the fall starts
10 % steeper than its final slope. Both the kick and the charge returned scale with the
gate area of the sink devices, and so does the spread of the step over the corners.

The attempts below were simulated from the schematic, and each was read at the five
corners with these commands::

   make netlist
   signoff sim signoff/todramp_pwm.toml generator --corner tt,slow_cold,slow_hot,fast_hot,fast_cold -j 2 --out DIR
   python3 -m todramp.post ramp DIR/spec/generator/CORNER/generator.txt

The reset step of each attempt is given in mV in the following table, next to the
circuit of make corners.

.. list-table::
   :header-rows: 1

   * - Corner
     - Before
     - 1.8
     - 1.9
     - 1.10 (kept)
   * - tt
     - -4.57
     - -14.03
     - -1.00
     - -0.51
   * - slow_cold
     - -5.14
     - -12.20
     - -0.35
     - -0.16
   * - slow_hot
     - -9.52
     - -13.96
     - -2.33
     - -3.45
   * - fast_hot
     - -3.16
     - -21.35
     - -1.94
     - -1.06
   * - fast_cold
     - +2.27
     - -17.78
     - +1.08
     - +2.84

The other generator figures of the same runs are ranges over the five corners, as
listed below.

.. list-table::
   :header-rows: 1

   * - Figure
     - Before
     - 1.8
     - 1.9
     - 1.10 (kept)
   * - Frequency (MHz)
     - 1.792 to 2.224
     - 1.750 to 2.110
     - 1.822 to 2.258
     - 1.806 to 2.237
   * - k
     - 3.909 to 3.932
     - 3.910 to 3.943
     - 3.946 to 3.974
     - 3.912 to 3.935
   * - select_lead_ns
     - 0.330 to 0.604
     - 0.198 to 0.376
     - 0.317 to 0.577
     - 0.319 to 0.582
   * - Valley (V)
     - 0.255 to 0.266
     - 0.205 to 0.237
     - 0.255 to 0.266
     - 0.256 to 0.267
   * - Amplitude (V)
     - 0.946 to 0.964
     - 0.980 to 1.022
     - 0.945 to 0.962
     - 0.945 to 0.961

1.8 Switch between the cascode and the units
--------------------------------------------

The switches were placed between the cascodes and the units, with the replica MREP
moved to the same place in the reference leg and MKG removed, so that the units keep
their channel while off and ngate sees no kick. The step grew at every corner. The
RESET edge couples through the switch gates into the two floating nodes beside them and
lifts both to about 1.26 V at fast_hot, and the units need about 4 ns to pull them back
before the cascodes conduct. The valley also fell by 28 to 51 mV. This attempt was
dropped.

1.9 Sink devices at a quarter of the gate area
----------------------------------------------

The units and MREF were made 4/0.5 um and the cascodes and MCREF 8/0.5 um, which keeps
W/L and cuts the gate area to a quarter. MKG and MKC were scaled with them to 0.5 and
0.75 um. The step stays within 2.4 mV at every corner and k rises to 3.95. The period at
fast_cold fell by 1.5 %, however, mostly through the smaller drain capacitance of the
narrower cascodes on RAMP (1.10 brought most of it back), and the frequency at fast_cold
rose to 2.258 MHz, 1.8 % under the limit against 3.3 % before. This attempt was
dropped for that margin.

1.10 Short cascodes at full width (kept)
----------------------------------------

The cascodes and MCREF were kept 16 um wide at L = 0.5 um, so the cascode drains on RAMP
keep their width and the cascode gate area halves. The units and MREF stay 4/0.5 um, and
MKG and MKC are 0.5 and 1.5 um wide. The step is -3.5 to +2.8 mV over the corners, with
1.5 mV left at slow_hot. k is unchanged, and the frequency is 1.806 to 2.237 MHz, which
leaves 6.2 % at slow_hot and 2.7 % at fast_cold. The amplitude is about 2 mV smaller, as
the peak falls and the valley rises by about 1 mV each. The units now have a quarter of
their former gate area, so their current mismatch is about twice as large. The ramp
amplitude spread rose from 0.16 % to 0.29 % (sigma over mean, 40 samples at typical,
``signoff sim signoff/todramp_pwm.toml ramp --corner tt --samples 40``, schematic with
the first-cut PWM comparator), still inside the 0.3 % budget and the 1 % limit.

The startup bench gives a first ramp of 0.87 to 1.07 us over the five corners (limit
2 us), from ``signoff sim signoff/todramp_pwm.toml startup --corner
tt,slow_cold,slow_hot,fast_hot,fast_cold -j 2``. The duty figure at VC = 0.75 V is 51.7
to 52.2 % in the generator runs.
The transfer bench gives a duty deviation of 0.079 to 0.207 % of the period over the
corners, against 0.088 to 0.217 % in make corners before the change, from ``signoff sim
signoff/todramp_pwm.toml transfer --corner tt,slow_cold,slow_hot,fast_hot,fast_cold -j 2``.

1.11 Long pulses at power-up with EN tied to VDD
------------------------------------------------

The powerup bench ramps VDD from 0 to the corner's supply in 10 us with EN fed from VDD
through 1 kohm. Its PWM load keeps its own supply at the settled value from the start,
which stands for a gate driver that is powered first and acts on every pulse. IREF and
VREF come from the fixture of the other whole-generator benches and are present from
the start. The first make powerup (schematic, with the first-cut PWM comparator) gave
the figures at VC = 0.75 V and 0.20 V summarised below.

.. list-table::
   :header-rows: 1

   * - Corner
     - Pulses before settling, VC = 0.75 V
     - Longest (ns)
     - Pulses before settling, VC = 0.20 V
     - Highest PWM at VC = 0.20 V (V)
   * - tt
     - 9
     - 262
     - 0
     - 0.004
   * - slow_cold
     - 7
     - 2081
     - 1
     - 1.32
   * - slow_hot
     - 8
     - 1585
     - 0
     - 0.006
   * - fast_hot
     - 15
     - 1005
     - 0
     - 0.006
   * - fast_cold
     - 11
     - 217
     - 0
     - 0.004

At slow_cold, slow_hot and fast_hot at VC = 0.75 V, the first pulse starts at VDD of
1.09 to 1.15 V and lasts 1.0 to 2.1 us. At slow_cold it also starts at VC = 0.20 V and
reaches 1.32 V. At tt and fast_cold the generator starts with pulses of about the
normal width once VDD passes 2 V. With the final PWM comparator, the reset of 1.12 and
the drawn core extracted, make powerup gives 6 to 14 pulses before settling at
VC = 0.75 V, the longest 914 ns at slow_hot, and none at VC = 0.20 V (runs/powerup.md).
The circuit was left unchanged for this case, and EN must stay low until VDD is within
3.0 to 3.6 V. A supply-OK gate on ARMED remains open.

1.12 Reset step over 5 mV at fast_cold with the extracted core
---------------------------------------------------------------

With the final PWM comparator extracted and CR re-centred (3.12, 4.5), make corners gave
a reset step of -1.6 mV at slow_hot and +5.9 mV at fast_cold, a charge step above the
5 mV budget. RAMP no longer carries the first-cut comparator's gates and estimated wire
load, so the charge that MKC returns at turn-on now overshoots at the highest supply.
MKC was narrowed from 1.5 to 1.0 um, which gives -3.2 to +2.6 mV over the five corners
and 1.769 to 2.200 MHz (signoff sim signoff/todramp_pwm.toml generator at the five
corners and todramp.post ramp, core extracted). make corners records the final figures
in runs/corners_ramp.txt.

2 Hysteretic comparator
=======================

2.1 First cut too slow
----------------------

The first cut gave t1 = 7.3 ns at typical in a closed-loop block bench. A 4 um PMOS
mirror loaded the output node, and the output inverter tripped low, near 1.3 V. The
mirror was shrunk to 1.2/0.45 um and the inverter made 2/0.5 um, which raised its trip
point. t1 fell to 5.5 ns at typical and 5.9 ns at slow_hot.

2.2 Larger cross-coupled ratio slowed the falling edge
------------------------------------------------------

A cross-coupled to diode ratio of 0.85 to 0.9 raised t2 to 4.9 ns at typical. With the
pair fully switched the cross-coupled device pulls the low stage-1 node to ground, and
a higher ratio slows its recovery. The ratio stays at 0.75.

2.3 Output stage current above plan
-----------------------------------

The output stage draws about 18 uA at typical against 10 uA planned, because at
L = 0.45 um the output devices carry about 1.5 times the diode current through the
drain voltage difference. The 2 um output devices are kept for t2 margin at slow_hot.
Output devices of 1.5 um would give about 14 uA at the cost of 0.3 ns on t1.

2.4 No ground in tap_select
---------------------------

The planned port list of tap_select had no ground net, so the NMOS switch bulks had
nowhere correct to go (on VL the VREF switch has the wrong body). VSS was added as the
last port.

2.5 Input pair margin at the valley
-----------------------------------

The plan review estimated that with the wells at their sources the input pair would sit
within about 10 mV of triode at the valley at fast corners. This was not simulated. The
wells go to VDD, which raises the pair threshold.
The block bench gave a saturation margin (Vsd - Vdsat) of 0.55 V at slow_hot and 0.69 V
at typical with 0.26 V at the input. In the whole generator the drain of the RAMP-side
device stays at most 0.51 to 0.67 V above its gate over the five corners
(pair_drain_gate_v in runs/corners_ramp.txt), well under the raised threshold.

3 PWM comparator
================

3.1 Cross-coupled loads too slow
--------------------------------

Cross-coupled NMOS loads gave a 25 ns delay at typical. The gate-drain capacitance of
the stage-2 pair, multiplied by the stage-2 gain, put about 37 fF on each stage-1 node,
and the cross-coupling drove the low side down to 0.6 V. Cascodes on the stage-2 pair,
biased from a second diode stacked on IB2, cut the stage-1 node capacitance from 64 to
26 fF.

3.2 Small NMOS loads gave 3.9 mV offset
---------------------------------------

NMOS loads small enough for speed gave an offset sigma of 3.9 mV in 20 mismatch seeds.
At about 0.4 V overdrive their gm is near 0.4 of the pair's, so they would need over
100 um2 each to reach 0.7 mV. The loads are rppd resistors of 110 kohm, which have no
threshold mismatch and add no gate capacitance. The stage-1 gain is 6.65.

3.3 Wrong stage-2 tail ratio in a sizing sweep
----------------------------------------------

One sizing sweep ran the stage-2 tail at 4:1 (40 uA) because the diode was 2/1 um
against an 8/1 um tail. It understated the delay by about 0.9 ns. The diode is 4/1 um,
which gives 2:1 and 20 uA.

3.4 Larger stage-2 pair and mirror
----------------------------------

A 4/1 um stage-2 pair, tried for offset, slowed the comparator to about 17 ns because its
gate capacitance sits on the stage-1 nodes. A 4/2 um mirror saved 0.2 mV and cost 1 to
2 ns. The stage-2 pair is 3/0.7 um and the mirror 3/1 um.

3.5 Delay and offset short of their budgets
-------------------------------------------

The first cut gives 13.6 ns at typical and 15.2 ns at fast_hot against budgets of 8 and
14 ns (limit 20 ns), and about 1.78 mV offset sigma in 20 seeds against a 1.4 mV budget
(limit 2 mV). The project benches give 13.4 ns at typical, 14.9 ns at fast_hot (make
corners) and 1.68 mV sigma in 40 samples (make mismatch). Stage-1 settling and the full
swing of the stage-2 output share the delay about equally. In the static state the
stage-2 tail node sits near ground (74 mV at fast_hot), which lengthens recovery. These
figures belong to the first cut. Entries 3.6 to 3.11 give the changes that replaced it.

3.6 Offset shares by device group
---------------------------------

Each device group was given its mismatch alone (mm_ok=0 on every other device of the
comparator fixture), and the offset deck was run at VC = 0.75 V over the 40 fixed seeds
at typical, in ngspice on the schematic netlist. These block runs are not kept. The
shares are listed below, beside those of the final sizes.

=====================  ====================  ================  ============
Group                  Devices (final)       First cut (mV)    Final (mV)
=====================  ====================  ================  ============
Input pair             MA1-MA4, MB1-MB4      1.45              0.92
Stage-2 pair           M12, M13              1.00              0.44
Load resistors         RA1-RA4, RB1-RB4      0.44              0.22
Stage-2 mirror         M8, M9                0.27              0.12
Stage-2 cascodes       M10, M11              0.02              0.01
Everything else        M5-M7, M14-M16 and    under 0.01        under 0.01
                       the other cells
Root sum of squares                          1.83              1.05
All devices            one sampled run       1.68              0.86
=====================  ====================  ================  ============

The stage-2 pair took 1.00 mV against a planned 0.5 mV, because the stage-1 gain of 6.7
divides its 6.8 mV of threshold mismatch only that far. A larger stage-2 pair puts its
gate capacitance on the stage-1 nodes (3.4, 3.9), so the gain was raised instead. The
sampled sigma with fixed seeds is one draw of the 40 values, and it moves whenever the
device order changes (the eight-unit pair or an extracted netlist draws other numbers).
The root sum of squares (1.05 mV) is therefore the planning figure for the final sizes.

3.7 Pair shape and stage-1 gain
-------------------------------

The eight-unit pair with dummies was first built with 8/2 um units (64 um2 a side),
which gave 1.18 mV at VC = 0.39 V (signoff sim offset, 40 samples), and the block runs
below gave a worst delay of 14.8 ns. Units of 16/1 um keep the area and raise W/L to 64
a side. The pair moves toward weak inversion, and the stage-1 gain rises from 6.7 to 15
(difference of the stage-1 nodes at +10 and -10 mV, typical, VC = 0.39 V), which halves
the shares of the stage-2 pair, the loads and the mirror. The sizing runs below are
block runs of the offset deck (VC = 0.75 V, 40 seeds) and of the delay deck (five
corners, VC = 0.39 and 1.11 V) with the candidate netlist in place of the schematic.

==========================================  ===========  ===============
Candidate                                   Sigma (mV)   Worst delay (ns)
==========================================  ===========  ===============
4/2 um units (first-cut area)               1.45         14.8
8/2 um units                                1.04         14.8
8/2 um units, 4/1 um stage-2 pair           0.91         18.2
16/1 um units                               0.84         15.6
16/1 um units, keeper                       not run      14.5
16/1 um units, keeper, 4:1 tail (final)     0.84         13.4
16/1.5 um units, keeper, 4:1 tail           0.78         14.2
Final with a 4/0.7 um stage-2 pair          0.81         14.2
12/1 um units, keeper, 4:1 tail             0.96         12.2
==========================================  ===========  ===============

The 16/1 um units alone missed the 15 ns target at slow_hot with VC = 1.11 V (15.6 ns).
There the stage-1 nodes rest 0.65 V apart, stage 1 crosses only 10 ns after the input
step, and the stage-2 tail sits at 4 mV.

3.8 Stage-2 tail collapsed to ground
------------------------------------

While the mirror side of stage 2 is off, M9 sources no current, so stage2 and the tail
node fall to ground and M7 drops into triode. The next edge must first recharge them.
The keeper M16 (1/0.5 um NMOS follower from VDD with its gate on IB2) holds stage2 at
0.46 V (slow_hot) to 0.70 V (fast_cold) and keeps the tail at 0.24 to 0.45 V. It is off
near the trip point, so its offset share is under 0.01 mV and the mean offset is
unchanged (0.30 mV). The worst delay fell from 15.6 to 14.5 ns. Doubling the stage-2
tail to 40 uA (M7 16/1 um, 4:1 on the IB2 diode) raises the stage-2 gm and brings the
worst delay to 13.4 ns. The tail now draws its 40 uA in both states, where the first cut
drew 20 uA in one state only.

3.9 Rejected stage-2 changes
----------------------------

A 4/1 um stage-2 pair slowed the comparator by 2.6 to 3.5 ns at every corner (18.2 ns
worst with 8/2 um units, 18.6 ns with 16/1 um units), as in 3.4. With 8/2 um units its
run at typical and VC = 0.39 V also stopped with "timestep too small" at 105 ns. It was
not used.

A high-side clamp (1/0.5 um PMOS from stage2 to VSS, gate on bias) limited stage2 to
about 2.5 V and cut the worst delay to 13.9 ns with the 2:1 tail. At fast_cold the
output inverter then conducted in that state and the fixture drew about 48 uA more, and
CMP rested at 0.1 V. The clamp was removed, and the larger tail was used instead.

3.10 RAMP capacitance and duty linearity
----------------------------------------

The pair's gate capacitance loads RAMP, and it steps down as the RAMP-side units turn
off when the ramp passes VC. The table gives the RAMP input capacitance of the
comparator fixture from an AC run of the offset deck at 1 MHz (typical, VC = 0.75 V).
The first cut is a block run on the schematic. The final cell was run from the deck
that signoff sim signoff/todramp_pwm.toml offset wrote, with the mismatch libraries
replaced by the typical ones (extracted).

=======================  =========  ========  ==========
RAMP against VC          -0.4 V     0 V       +0.4 V
=======================  =========  ========  ==========
First cut (fF)           160        92        75
Final (fF)               202        127       73
=======================  =========  ========  ==========

The step grew from about 85 to 129 fF. Because the step follows VC, the ramp rises and
falls more slowly below VC than above it, so the period and the duty bend with VC. The
transfer bench (signoff sim signoff/todramp_pwm.toml transfer --corner
tt,slow_cold,slow_hot,fast_hot,fast_cold -j 4, extracted comparator and string) gives
the duty deviation below, against 0.09 to 0.22 % for the first cut (make corners,
schematic). The worst, 0.31 % at slow_hot, is inside the 1 % limit and the 0.5 %
budget.

=============  ===================
Corner         Deviation (% of T)
=============  ===================
tt             0.287
slow_cold      0.302
slow_hot       0.308
fast_hot       0.266
fast_cold      0.155
=============  ===================

3.11 Results of the final sizes
-------------------------------

The final cell has eight 12/1 um pair units with four dummies, four 0.5/47.6 um rppd
segments per load (about 97 kohm a side at typical) with two dummies, the 4:1 stage-2
tail and the keeper M16. Entries 3.12, 5.10 and 5.11 give the last changes, and the
tables below come from the floorplan before 5.11 (section 5 gives the compact one). The
offset sigma from signoff sim signoff/todramp_pwm.toml offset --corner tt --samples 40
-j 4 (extracted comparator) is given below.

=============  ============
VC (V)         Sigma (mV)
=============  ============
0.39           0.961
0.75           0.958
1.11           0.957
=============  ============

The delay (slower edge) is given below from two benches, both with the extracted
comparator. The core bench is signoff run signoff/core.toml -j 4, and the generator
bench is signoff sim signoff/todramp_pwm.toml delay --corner
tt,slow_cold,slow_hot,fast_hot,fast_cold -j 4. The schematic of the same cell gives
8.87 to 11.08 ns in the core bench (signoff sim signoff/core.toml comparator --schematic
at the five corners), so extraction adds 1.6 to 2.7 ns.

=============  ===========  ===========  ================  ================
Corner         Core 0.39 V  Core 1.11 V  Generator 0.39 V  Generator 1.11 V
=============  ===========  ===========  ================  ================
tt             11.98        12.03        11.84             11.74
slow_cold      11.40        11.78        11.25             11.71
slow_hot       13.18        13.81        12.98             13.52
fast_hot       12.92        12.93        12.54             12.56
fast_cold      10.99        10.97        10.80             10.64
=============  ===========  ===========  ================  ================

The whole generator with this comparator, from signoff sim signoff/todramp_pwm.toml
generator --corner tt,slow_cold,slow_hot,fast_hot,fast_cold -j 4 (extracted comparator
and string, VC = 0.75 V), is given below. The frequency at fast_cold is 2.9 % under the
upper edge of the window, and slow_hot is 5.6 % above the lower edge. These runs have
the 25 um CR units, and 4.5 centres the window again.

=============  ===============  ==========  ===========
Corner         Frequency (MHz)  Duty (%)    Supply (mA)
=============  ===============  ==========  ===========
tt             1.992            52.20       0.158
slow_cold      1.823            52.06       0.153
slow_hot       1.795            52.36       0.153
fast_hot       2.187            52.44       0.161
fast_cold      2.234            51.87       0.164
=============  ===============  ==========  ===========

3.12 Extracted delay over the 14 ns target
------------------------------------------

With 12/1 um units and 110 kohm loads, the core bench gave 14.88 ns at slow_hot and
VC = 1.11 V (signoff run signoff/core.toml -j 4, extracted), against about 14 ns aimed
for. The deck that signoff wrote for that point was rerun with the stage-1 outputs,
tail, stage2 and mirror saved.

Before the step the stage-1 outputs rest 1.2 V apart (1.81 and 0.61 V). The pair
sources sit near 2.15 V, so the RAMP-side units are close to triode and the pair splits
the tail about 3:1. After the step stage 1 settles toward 0.126 V with a time constant
of about 4 ns and crosses zero 9.8 ns after the input (10.1 ns on the other edge).
Stage 2 and the inverter take the remaining 5.1 and 4.4 ns, in which stage2 must move
about 1.3 V from its resting level to the inverter threshold near 1.75 V.

The extracted netlist puts 10.9 fF of wiring on ramp_drain and 10.7 fF on vc_drain, of
which about 3.1 fF goes to VSS, 2.4 fF to IPWM, 2.2 fF to the unit's own gate line and
1.0 fF between the two outputs. stage2 carries 8.8 fF, mirror 9.5 fF and tail 11.4 fF.
The same deck was rerun with the wiring capacitors of one group removed at a time, which
gave the delays below.

=================================  ==========
Capacitors removed                 Delay (ns)
=================================  ==========
None                               14.88
Every wiring capacitor             9.14
Stage-1 outputs, all               11.06
Stage-1 outputs to VSS             13.90
Stage-1 outputs to IPWM            14.11
Stage-1 outputs to RAMP and VC     14.03
Between the stage-1 outputs        14.26
stage2, all                        13.29
stage2 to VSS                      14.19
mirror, all                        14.68
cascode_mirror and cascode_out     14.63
tail, all                          14.78
=================================  ==========

The IPWM and gate-line shares lie in the finger strips of the pair units, so rerouting
can recover only part of the stage-1 wiring (5.10). The load value was changed instead.
The load sets both the stage-1 time constant and the resting swing that stage 1 must
recover, so the stage-1 delay scales with it. The gain that it also sets only divides
the stage-2 offset, which had margin (1.09 mV against the 1.4 mV budget). The limit is
the stage-2 tail, because the stage-1 common mode is the load times 10 uA and the tail
node near the trip point sat at only 0.13 V (fast_cold) to 0.23 V (slow_hot). The
resistors of the extracted netlist were scaled in the same deck. A line that names ten
points covers the core bench at every corner and common mode, and the other lines give
slow_hot at VC = 1.11 V alone.

=======================================  ===================================================
Trial                                    Result
=======================================  ===================================================
Load 1.1 times                           16.00 ns
Load 0.9 times, ten points               13.97 ns worst, 11.10 ns at fast_cold
Load 0.8 times                           13.58 ns, tail at 0.09 V with the step settled
Load 0.9 times, M6 and M7 at L = 0.5 um  14.19 ns worst, ten points
Load 0.9 times, M6 8/1 um, M7 32/1 um    13.92 ns worst, ten points, twice the tail area
=======================================  ===================================================

The loads are now four 0.5/47.6 um segments a side, and the tail devices are unchanged.
An operating point of the four segments alone gives 97.2 kohm at typical, against 108.0
kohm for the former 52.875 um segments. The drawn cell passed DRC and LVS and gave 11.10
to 13.97 ns over the ten core points (signoff run signoff/core.toml -j 4) and 13.69 ns
worst in the generator bench (signoff sim signoff/todramp_pwm.toml delay, five corners,
extracted). The stage-1 difference with 10 mV at the input fell from 0.140 to 0.127 V at
tt and VC = 1.11 V. The sampled offset sigma reads 0.96 mV at all three common modes,
but this does not mean less mismatch. The shorter bank changed the device order of the
extracted netlist, so the fixed seeds drew other values, while the lower gain raises the
stage-2 share by about a tenth.

The lower common mode costs stage-2 tail current. With the step settled, the tail node
falls from 0.13 to 0.07 V at fast_cold and M7 enters triode, so the tail carries 23 uA
instead of 30 uA (27 instead of 33 uA at tt). Stage 2 recovers its full current when it
switches, and the delay still fell at every point. The rise and fall delays now differ
by up to 0.9 ns (fast_cold), where they were within 0.5 ns.

4 Whole generator
=================

4.1 Frequency low with the planned CR
-------------------------------------

With CR = 4.151 pF the first whole-generator run gave 1.82 MHz at typical. The gates of
both comparators and the estimated wire loads add about 0.3 pF to RAMP. The four cmim
units were cut from 26.25 to 25 um square (CR = 3.77 pF), which gives 1.99 MHz at
typical and 1.79 to 2.22 MHz over the five corners.

4.2 Operating point failure in one mismatch sample
--------------------------------------------------

Sample 22 of the 40-sample ramp run stopped with "timestep too small" after gmin and
source stepping failed. Removing the mismatch of any one device library let it
converge, so the cause is the Newton iteration limit of the initial operating point
rather than one device. The DC iteration limit was raised to 500 (itl1) for every run.
The operating point then converges directly, with RAMP at 23 mV while EN is low.

4.3 VC plateaus split by the source network
-------------------------------------------

At slow_hot the transfer measurement found no full ramp cycle on one VC level. The
plateau search compared every sample with the first of the plateau, which lay inside
the 2 kohm and 2 pF edge, so the plateau was cut short. Plateaus are now the runs in
which VC moves less than 5 mV over 20 ns, and a test with a filtered VC and 3 mV of
kickback covers it.

4.4 Duty lost at an edge on the interval start
----------------------------------------------

The first duty measurement took the PWM state at the start of each period from the
sampled value there. Periods start on a PWM edge, so the state was read exactly at the
threshold and came out either way, and an inverted PWM read 27 % instead of 81.6 % in a
synthetic record. The state at the start is now taken from the first edge inside the
interval, and a test with a swapped PWM polarity covers it.

4.5 Frequency window off centre with the extracted core
-------------------------------------------------------

With the drawn core extracted, the shorter reset sink (1.10) and the final PWM
comparator (3.12), the generator bench gave 1.795 to 2.234 MHz over the five corners,
which leaves 5.6 % to the lower edge of the window but only 2.9 % to the
upper one. The spread of 1.245 between the two ends allows at most 4.3 % a side.
The four cmim units were enlarged from 25 to 25.2 um square (CR from 3.766 to 3.826 pF
at cap_typ, from an AC run of the kit's cap_cmim), which gives 1.770 to 2.203 MHz, so
4.1 % and 4.2 % are kept at the two ends (signoff sim signoff/todramp_pwm.toml
generator at the five corners, core extracted).

5 Layout
========

pwm_comparator and threshold_string are drawn by one Magic Tcl script each
(layout/pwm_comparator.tcl and layout/threshold_string.tcl), which place the PDK's
own device generators and hand-placed wires. make layout writes build/layout, and
layout/extblock.py then adds EXTBlock over every rppd SalBlock in the GDS. Each
30 kohm string unit is two straight 1 by 57.86 um segments, because every rppd end
adds 35 ohm um of end resistance and two 58 um segments would run 0.2 % high. The
segments are placed in the order U U L U U L U U between two dummies, so the two
VL-leg segments share the centroid of the six upper-leg ones. The comparator pair
is eight two-finger units in ABBA over BAAB with a dummy at each row end, and each
load is four interdigitated series segments (ABBA ABBA) between two dummies. The load
bank lies on its side under the pair with the drain ends of both loads facing right,
and the stage-2 tail device M7, three times the height of the bias and stage-2 row,
stands left of the pair under the bus (5.11).

The figures of this section come from extracted layouts, unless a line names the
schematic. The drawn cells gave the results below in signoff run signoff/core.toml -j 3.

=================  ==========  ============  ==================================  ========================================
Cell               Area (um2)  DRC           LVS                                 Row
=================  ==========  ============  ==================================  ========================================
threshold_string   1550.6      no violation  10 devices and 3 ports match        core_string_span 0.052 % sigma/mean
                                                                                 at tt, 40 samples (limit 1 %)
pwm_comparator     4095.5      no violation  34 devices and 7 ports match        core_pwm_delay 13.96 ns at slow_hot,
                                                                                 vcm = 1.11 V (limit 20 ns)
=================  ==========  ============  ==================================  ========================================

With both cells extracted in the whole generator, signoff sim signoff/todramp_pwm.toml
generator --corner tt gave 1.992 MHz, 52.20 % duty and 0.158 mA with the former
comparator floorplan and the 25 um CR units of 4.5. With the compact comparator, signoff
sim signoff/todramp_pwm.toml delay --corner tt,slow_cold,slow_hot,fast_hot,fast_cold -j 3
(extracted comparator) gives 10.75 to 13.67 ns over the ten points, with the worst at
slow_hot and vcm = 1.11 V, against 13.52 ns for the former floorplan (3.11). The core
bench above gives 11.07 to 13.96 ns. With the compact floorplan make mismatch gives an
offset sigma of 1.233, 1.236 and 1.230 mV at VC = 0.75, 0.39 and 1.11 V (40 samples at
typical, runs/mismatch.md), against 0.96 mV before. The devices of the new extraction come
in another order, so the fixed seeds draw other values (3.11), and the spread between the
two figures is about what a 40-sample estimate gives. The picture doc/layout_core.png
(make plot) shows both cells at the same scale.

5.1 Stale cell painted over
---------------------------

A second run of the comparator script loaded the .mag left in build/layout by the
first and painted the new shapes over the old ones, which put a copy of the well ring
through the right-hand dummies. Each script now deletes its own .mag before it loads
the cell.

5.2 One-sided gate contacts inside a guard ring
-----------------------------------------------

The bias and stage-2 devices were first generated with guard 1 and a gate contact on
top only. The kit deck reported pSD.i1, pSD.j and pSD.j1 (pSD enclosure of and space
to a gate inside ThickGateOx, 0.40 um) at the open gate end of every such device,
between the gate and the guard ring. With both gate contacts the generator's spacing
passes, so guard-ring devices keep both. The stage-1 pair units have no guard ring of
their own and keep one-sided contacts.

5.3 Well ring across the last dummy
-----------------------------------

The first well ring of the pair was placed from the lower-left corners of the units,
taken as their centres, so its right side ran through the last dummy of each row. The
deck reported Cnt.j, CntB.j, NW.c1 and a dozen more rules there. The ring is now
placed 1.8 um outside the outer source strips.

5.4 Pair well erased by the substrate ring
------------------------------------------

The PDK's guard-ring procedure fills the inside of a ring with its substrate type.
Drawn last, the substrate ring around the comparator filled the whole cell with pwell
and removed the well painted around the pair, so only the unit wells were left, split
between the rows and not touching their tap ring (NW.b1, NBL.c, NBL.d, LU.a). pwell is
erased after the substrate ring is drawn, and the pair well is painted again.

5.5 Thick oxide sliver on the well ring
---------------------------------------

The 0.3 um wide hv tap diffusion of the pair ring gave a ThickGateOx strip of 0.84 um,
under the 0.86 um of TGO.f. The ring diffusion is 0.5 um wide.

5.6 Metal2 islands and waists at the bias devices
-------------------------------------------------

With both gate contacts, the generator's gate vias leave a lower metal2 pad of about
0.08 um2, under the 0.144 um2 of M2.d. The metal2 drops from the source and drain
strips had to step outward to keep 0.21 um from that pad, and on the short strips of
the 0.5 um wide M15 the step left a diagonal waist under 0.2 um (M2.a). The lower gate pad
is lengthened to 0.6 um, and each drop first covers the full strip width down to the
strip end before it steps out.

5.7 Metal1 notch at the well tap
--------------------------------

The via that ties the pair ring to the VDD column sat 0.1 um inside the ring corner and
left a 0.02 um notch against the ring side (M1.b). The via is centred on the corner.

5.8 Extracted comparator too slow
---------------------------------

The first drawn comparator, still on the earlier schematic with four pair halves, took
24.4 ns at tt against 13.7 ns for its schematic (signoff sim signoff/core.toml
comparator --corner tt, with and without --schematic). Signoff's extraction put 8.1 fF
between ramp_drain and vc_drain and about 20 fF on each stage-1 output in all, because
both outputs ran side by side through the pair, two adjacent bus tracks and two
adjacent metal4 columns. The tt deck rerun without the stage-1 capacitors gave 14.7 ns.
The two outputs were then given separate sides of the pair rows with the IPWM line
between them, VDD as a shield track between their bus tracks, and risers on different
layers.

Drawn to the eight-unit schematic, the comparator then took 21.7 ns at slow_hot
(signoff sim signoff/core.toml comparator). Moving the load bank under the pair, with
the outputs rising through its middle, shortened the stage-1 wiring but left
21.98 ns at fast_hot. The tt deck without the capacitors of one net at a time showed
that stage2 (13 fF, 3.7 ns) and mirror (15 fF, 1.8 ns) now cost the most, because the
row order stretched both across the whole bus and their tracks were adjacent. The row
order now keeps the stage-2 pair, mirror and output devices together, the pair is
centred under M12 and M13, the bus pitch is 1.2 um, and stage2 has the top track with a
bias line below it. This gave 18.84 ns at slow_hot, and drain lines moved from 0.25 to
0.35 of the finger width away from the tail line gave 18.71 ns.

The final schematic (16/1 um pair units, a 16/1 um stage-2 tail and the keeper M16)
was drawn by changing the size lines and adding M16 to the device and wiring tables.
It passed DRC at the first run and takes 15.96 ns at slow_hot and VC = 1.11 V, over the
15 ns held for the comparator at every corner, against 13.29 ns on its schematic. The
pair units were cut to 12/1 um, which lowers the stage-1 node capacitance and the gate
charge on RAMP. The core bench then gave 14.88 ns worst and the offset sigma rose from
0.90 to 1.09 mV (signoff run signoff/core.toml and signoff sim signoff/todramp_pwm.toml
offset --samples 40, extracted), which 3.12 takes further.

5.9 Estimated wire loads in the comparator schematic
----------------------------------------------------

LVS refused pwm_comparator while its schematic still held the cparasitic wire loads
XC1 to XC3 on RAMP, VC and CMP, which are not drawn. They were removed from the
schematic, since the extracted layout now carries the wiring, and LVS reports 34
devices and 7 ports matched.

5.10 Stage-1 wiring after the load change
-----------------------------------------

Before the load change the wiring of the two stage-1 outputs cost about 3.8 ns at
slow_hot (3.12). The risers from the load bank, the metal4 drops to the stage-2 gates,
the two bus tracks and the drain lines across the pair rows of ramp_drain and vc_drain
are now drawn at the 0.2 um minimum width instead of 0.3 and 0.4 um. signoff extract
signoff/core.toml pwm_comparator gives 10.4 and 10.3 fF of wiring on the two nets
instead of 10.9 and 10.7 fF, and 0.81 fF between them instead of 0.98 fF. The core bench
moved from 13.97 to 13.81 ns at slow_hot and VC = 1.11 V (signoff run signoff/core.toml
-j 4), and DRC passed at the first run. The small gain shows that most of what is left
is the metal of the pair units and the capacitance to VSS along the path of about 50 um
from the bank to the stage-2 gates, which only a shorter path would reduce.

5.11 Compact floorplan and the stage-1 path
-------------------------------------------

In the former floorplan the load bank hung upright below the pair at the right, so the
left half of the 6848.4 um2 cell below the bias and stage-2 row was empty. The bank was
turned a quarter, so its ten segments run across the cell under the pair, and M7 moved
from the row to the band left of the pair, where it reaches the tail, VSS and bias
tracks on metal4 from below. Its body ring is tied to its source strip in metal1.

The first such cell (4169.4 um2) passed DRC and LVS but took 14.35 ns at slow_hot and
vcm = 1.11 V (signoff run signoff/core.toml -j 3), 0.54 ns more than before. The
wiring of each step from signoff extract signoff/core.toml pwm_comparator and its
delay from the same core bench are given below. The drain ends of the
loads now lie at the right end of the bank, 12 to 16 um right of the gates of M12 and
M13, so both stage-1 outputs run that far along the bank, and most of the added
capacitance goes to VSS. The bias line, which now spans the cell to reach M7, still sat
on the track between mirror and stage2.

=================================  ==========  ===========  =========  ==========  ==========
Layout                             ramp_drain  vc_drain     stage2     mirror      Delay (ns)
                                   (fF)        (fF)         (fF)       (fF)
=================================  ==========  ===========  =========  ==========  ==========
Former floorplan                   10.43       10.31        8.81       9.53        13.81
Bank turned, M7 moved              11.93       11.56        9.22       9.96        14.35
Exits on the pads, bias moved      11.51       11.13        8.77       8.96        14.06
Row 0.8 um closer to the bus       11.47       11.08        8.30       8.58        13.96
=================================  ==========  ===========  =========  ==========  ==========

The drain exits were first taken 2.4 um beyond the pads and are now placed on the pads
themselves. The bank was moved 0.5 um closer to the pair well, and the bias track went
down between VC and CMP, whose tracks are short. The row was then lowered to 1.2 um
above the stage2 track, which shortens every drop and gives 4095.5 um2. DRC passed at
every step. A run of ramp_drain on metal5 along the bank was tried and dropped, because
its via stacks raised the net from 11.47 to 11.55 fF and the coupling between the two
outputs from 0.80 to 0.83 fF (signoff extract signoff/core.toml pwm_comparator).

The remaining 0.15 ns over the former cell is the run along the bank. It would shrink
only if M12, M13 and the pair moved right towards the drain ends, which widens the cell
and lengthens the cascode and tail tracks. The planted fault string_leg_off_by_one is
still caught by lvs:threshold_string.

6 Model, control logic and flow
===============================

6.1 Model output unknown at time zero
-------------------------------------

The first model drove PWM from ``always @(gate)``. Icarus evaluates the continuous
assignment of GATE before that block waits on it, so the change from x to 0 at time
zero was missed and PWM stayed unknown until the first enable. The output path is now a
loop that sets PWM from the present value of GATE before it waits for the next change.
The logic bench (make logic) checks PWM low while EN is low at 500 ns.

6.2 Logic bench hung on a planted fault
---------------------------------------

With the arming flop cleared while EN is high (tests/faults/armed_cleared_while_enabled.patch)
PWM never rises, and the bench waited for a PWM edge for ever. The wait is now bounded
by two periods, the whole sequence by 100 us of simulated time, and a missing pulse is
reported as such. The fault gives four failures (make logic on a patched copy).

6.3 Density rules of the kit's DRC on the flow's block
------------------------------------------------------

With every rule of the kit's KLayout deck, the routed pwm_ctrl block (140.64 by
147.42 um) gave 14 markers, all of them global density rules (AFil, M1 to M5 .j/k and
the filler coverage rules). The flow's metal fill (USE_FILL = 1) still left 12, because
these rules judge density over the whole chip or windows of up to 800 um. flow/run.sh
runs the deck with its density rules switched off, and the README states it. The
routing, antenna and remaining DRC counts are zero.

6.4 Flow runs queued on one work folder
---------------------------------------

signoff starts a command bench once for each of the five corners, even with
no_corners. The first flow script shared build/flow and made the runs wait on a lock,
which held up to four of the eight job slots of a signoff run for about four minutes.
Each run now has a work folder under its own run folder and one core, and two corners
at once took 44 s (signoff sim signoff/todramp_pwm.toml flow logic --corner
tt,fast_cold).

6.5 Block fault caught only by the whole generator
--------------------------------------------------

The model bench ran the block decks and then the whole generator at the five check
levels, so a fault in a block cell could only be caught by a bench of 3 to 4
CPU-minutes a corner, and the planted fault ramp_cap_unit_missing was aimed at the
frequency row of the generator bench instead. The block decks and the model now also
form a bench of their own, model_blocks, which prints the model frequency at the middle
level and the block parameters, and the row model_frequency reads it. The model bench
keeps the levels run and the duty comparison, and repeats the block decks because
benches share no results. Its figures at tt are unchanged by the split.

The model frequency with and without the fault is listed below (signoff sim
signoff/todramp_pwm.toml model_blocks -j 2, schematic cells with the drawn core
extracted, the fault on a patched copy after make netlist).

===========  ============  =====================  ===================
Corner       Clean (MHz)   CR unit missing (MHz)  Run time, clean (s)
===========  ============  =====================  ===================
tt           1.969         2.537                  69
slow_cold    1.811         2.337                  83
slow_hot     1.780         2.289                  76
fast_hot     2.151         2.761                  78
fast_cold    2.202         2.838                  84
===========  ============  =====================  ===================

The fault moves the row out of its limit at four corners. At slow_hot it stays 11 kHz
inside, so that corner alone would not catch it. Each run uses one core, and the five
run times add up to the CPU time of the whole run within 1 %. The model bench took 183
to 244 s a corner in the same session, 105 to 130 s of it in the levels deck. These
runs predate the wire loads and settings of 9.3 and 9.4. In the clean-clone run of make
check at 13fc13a, model_frequency reads 1.778 to 2.201 MHz.

7 Supervision and pulse stage
=============================

7.1 supply_ok cell alone
------------------------

The entries below come from the supply_ok bench of the cell alone (signoff sim
signoff/todramp_pwm.toml supply_ok), schematic with estimated wire loads.

The stage-1 output of the NMOS-input comparator falls only to the tail node, about
0.6 to 0.8 V, so an NMOS second stage stayed partly on, its output sat at 1.2 V and the
gate after it drew 120 uA. The second stage is a PMOS common-source stage with an
IREF-derived sink, and the IREF check has a stage of its own.

NMOS tap switches for the hysteresis acted as source followers while SOKB passed
between the rails and held SENSE at VREF, so the rising threshold moved 53 mV with the
sweep rate. One PMOS that shorts the top two of the 34 divider units while SOK is high
keeps the feedback positive at every SOK level.

A weak pull-down gated by VDD spread 3.5 times over the corners and equalled the IREF
copy at fast_cold, which left SOK stuck low with about 80 uA of crowbar current. The
IREF check now compares its copy with an NMOS gated by VREF (about 1.6 times spread),
and with both references lost the VREF check still reads low.

The IREF pin (5 pF and the mirror gates) takes about 100 ns to fall to half its
current, so a trip at 30 % took 222 ns at slow_hot. The trip is centred near 45 %,
and the worst case is 145 ns.

Below about 0.5 V nothing conducts and SOK followed the coupling of the load PMOS gates
up to 0.54 VDD. A 54 fF cap_cmim from SOK to VSS holds it down during the power-up. A
revision with a PMOS accumulation capacitor in its place, because the series resistance
of the cmim stopped some cell-bench runs at SOK edges, was not kept (see 7.8).

A Schmitt trigger and feedback in the IREF check stopped 6 of 40 mismatch runs with a
timestep too small at the regenerative edges. Both were removed. A uniform 25 mV/us
sweep gave 5 to 6 mV of delay error, so the sweep is 12.5 mV/us only across the row
limits (2.55 to 3.0 V up, 2.75 to 2.35 V down), and the cell bench keeps rshunt =
1 Tohm and abstol = 10 pA of its own.

7.2 Operating point at fast_cold
--------------------------------

With the first supply_ok (two tap switches for the hysteresis, a Schmitt trigger after
the comparator and an IREF detector with positive feedback) the whole generator found
no operating point at fast_cold, in the generator, brown-out and loss benches alike
(signoff sim signoff/todramp_pwm.toml generator --corner fast_cold). With a plain
inverter stage in place of supply_ok the same run passed, and pulse_limit alone was not
the cause. The second cut takes the hysteresis from one PMOS that shorts the top two
divider units, drives SOK from plain inverters and has no feedback in the IREF
detector. The operating point is then found at every corner.

7.3 Timestep failures on the IREF pin
-------------------------------------

The power-up bench ran its 40 us quiet ramp slowly at a 1 ns step limit, so the limit
was raised. At 5 ns the run stopped with a timestep too small at node iref once the
generator started at tt, and at 2 ns the 50 us ramps at VC = 0.75 V stopped the same
way at slow_hot and fast_cold near the end of the ramp. The bench is back at 1 ns,
where all 40 cases run, at about 3.5 minutes for a 50 us case at the slow corners.

7.4 SOK falls early in a fast supply dip
----------------------------------------

In the brown-out bench at fast_hot and fast_cold SOK falls at VDD = 3.1 to 3.35 V,
well above the falling threshold of 2.56 V. At 1 V/us the 5 pF on the IREF pin must
follow VDD down and takes about 5 uA of the 10 uA bench sink, so the IREF copy reads
half its nominal current, which is the detector's level. This only stops switching
a little earlier in a dip, and every row of the bench holds. It is left as it is,
because a detector slow enough to ride through such a slope would miss the 400 ns of
the loss rows, and it is stated in the datasheet.

7.5 Pulse stage off timer and the forced gap
--------------------------------------------

In the first pulse_limit the off timer was cleared with the latch reset, so a HYST
rise that came inside a gap the comparator had already opened restarted the timer and
lengthened that gap. The off timer is now cleared only by EN_INT low, and a HYST rise
inside a natural gap leaves its timing alone.

7.6 Model and logic
-------------------

After the RTL gained SOK the logic bench gave failures = 10, because the model still
instantiated pwm_ctrl without it, so EN_INT was unknown. The model now has its own
supervision, which drives SOK. The edge log of the model gained SOK lines, which the
reader of the log first rejected. With both stage times at zero the model's pulse
limiter waited for a GATE change after a zero-length forced gap and held PWM low above
the peak. It now evaluates every level change again, and a forced gap of zero length
counts as none. A variable named before gave Icarus syntax errors, because it is a
SystemVerilog keyword. The planted logic fault was regenerated for the flop cleared by
en_int, and is still caught (failures = 17 with make logic on a patched copy).

7.7 Model hung with the measured stage times
--------------------------------------------

With T_ON_MIN and T_OFF_MIN from the pulse_limit block run in place of zero, vvp of
the model bench at tt never finished. A timer end that lay less than the 1 fs time
precision ahead gave a zero delay, and the limiter loop spun at the same time for
ever. Such a remainder now waits one 1 fs step, and the model bench gives a duty error
of 0.375 % of the period at tt (signoff sim signoff/todramp_pwm.toml model --corner tt).

7.8 Runt runs at fast_cold stop on the IREF pin
-----------------------------------------------

The runt bench at fast_cold stops in some cases with a timestep too small at node iref,
or finds no operating point. Three attempts are recorded, each with signoff sim
signoff/todramp_pwm.toml runt --corner fast_cold.

1. pulse_limit as built first, timer switches on the drain side of its IREF copies:
   VC = 0.28, 0.29, 1.205 and 1.21 V stop (two at the operating point, two on the
   IREF pin at 2.8 and 3.2 us), VC = 0.20, 0.27, 1.20 and 1.30 V give their figures.
2. Switches moved to the source side of the copies, so that an idle copy drain no longer
   floats to VDD: VC = 1.20 and 1.21 V still stopped.
3. With that cell, rshunt = 1 Tohm and then abstol = 10 pA on every node: VC = 1.21 V
   ran, VC = 1.20 V still stopped on the IREF pin at 2.33 us, and itl4 = 100, maxord = 2
   or a 10 Gohm rshunt did not change it. Those options also let the power-up runs at
   fast_cold through, which had stopped at 1.9 us with the revised supply_ok.

The revisions of attempts 2 and 3 moved the failures rather than removing them, and
were not carried through every bench, so the first cells (with the default options)
stay in the design, whose other benches ran through at every corner. The rows min_high
and min_low stand in signoff/pending with their figures where the runs finish. The IREF
pin is driven by the bench's ideal 10 uA sink, and every PMOS copy in the IP hangs its
gate on it, which makes it the node where a step of any copy shows first.

8 Reference input and steered timers
====================================

8.1 Oscillation of the common-gate input
----------------------------------------

The first cut of the fixed-voltage IREF input had MIN at 10/1 um, two 6/2 um diodes
for VCG and a 216 fF cmim on VCG. The generator bench at tt (signoff sim
signoff/todramp_pwm.toml generator --corner tt, schematic) stopped switching after
1.5 us, with PBIAS, VCG and the pin in a growing oscillation near 1 MHz. VCG, MIN,
the reference diode and the copy MLV that feeds the diodes form a positive loop: a
rise of VCG charges the 5 pF of the pin through MIN, the diode current rises, and MLV
lifts VCG further. An ac run of the mirror with the loop broken at the gate of MIN gave
a peak loop gain of 1.27 at 6.3 MHz at tt and up to 1.33 at fast_hot.

The loop gain scales with gm of MIN over gm of the diode stack, so MIN is now 4/1 um in
moderate inversion and VCG carries a 28 um square cmim (about 1.2 pF). The peak loop
gain is 0.52 to 0.60 at the five corners, under 1 with any phase, and a 1 uA step of the
pin current settles without ringing. A smaller MIN alone lowered the pin to 0.09 V at
fast_hot, below the 0.5 V that a cascoded external sink needs.
8.2 Steered timers in pulse_limit
---------------------------------

Each timer of pulse_limit is a 4/2 um copy from PBIAS (5 uA) under an 8/1 um cascode
from VCASP, and it conducts all the time. Two NMOS switches send its current either
into the 81 fF timing capacitor or into a dump, a 0.5/3 um NMOS diode that sits near
the trip level of the sense inverter (1.36 V against a trip of 1.47 V at tt). The
current goes to the capacitor only while its timer runs and its sense output has not
fallen, so it returns to the dump as soon as its own node trips. A weak PMOS pair then
takes the node to VDD, which keeps the sense inverter out of its trip region. EN_INT
low clears both timing nodes directly, besides resetting the latch and gating LIMITED.

In the pulse_limit bench at tt the PBIAS line moves by 0.2 mV and VCASP by 12 mV peak
to peak while the timers switch, and the steered node stays between 0.12 and 2.02 V,
inside the cascode's compliance. After the reference is opened at 1.4 us the copies
starve, and the 100 ns GATE pulse at 2.4 us leaves LIMITED high until EN_INT falls.

8.3 Runt runs at fast_cold
--------------------------

With the new reference input and the first pulse_limit, the runt bench at fast_cold
ran through at VC = 0.28, 0.29 and 1.205 V (signoff sim signoff/todramp_pwm.toml runt
--corner fast_cold --at vc=0.28, and the same at the other levels), where the first
input had stopped two of them.

VC = 1.21 V still found no operating point. Gmin stepping, true gmin stepping and
source stepping failed, and the transient operating point stopped with a timestep too
small. The supply_ok and pulse_limit benches alone ran at fast_cold. Every operating
point of the whole generator depends on gmin stepping, because Newton fails from the
all-zero start, where every PMOS copy on PBIAS sees the full supply across its gate.
ramp_mirror alone with the bench sink needs gmin stepping at fast_cold and at tt. It
still does with a 74 kohm resistor in place of the sink, and with VCG and VCASP held
by sources, but converges in the first Newton pass once PBIAS starts at 2.5 V. Which
VC levels fail is then a matter of the stepping path. The failing deck converged with
the schematic comparator in place of the extracted one, with the steered pulse_limit,
and even with a first guess on GATE alone.

The runt deck now gives PBIAS its running level (VDD - 1.1 V) as a first guess, and
the steered pulse_limit is in place. With both, VC = 1.21 V runs at fast_cold (min_low
27.4 ns). The operating point of the whole generator still starts through gmin
stepping. The generator and startup benches at fast_cold then found no operating point
either (signoff sim signoff/todramp_pwm.toml generator startup --corner fast_cold), so
every deck of the whole generator now gives PBIAS the same first guess, after which
both ran (2.199 MHz, first ramp 0.89 us).

With PBIAS alone as the first guess, mismatch sample 39 of the ramp bench at tt then
found no operating point in the clean-clone run of make check (every node NaN), while
the same sample had converged with no first guess. The first guess now also sets VCASP
(PBIAS at VDD - 1.07 V, VCASP at VDD - 1.53 V, the running levels at tt). An operating
point alone (op in place of tran) then converged in all 115 whole-generator decks that
were tried: the 40 ramp samples and the generator, startup and transfer decks at the five
corners, the runt, reference-loss, brown-out and supply-ripple decks at every corner and
level that had been run, the pin decks at tt and the model's level decks.

The transient failures on the IREF pin are not removed. With the steered pulse_limit
the runt bench at tt stops with a timestep too small at node iref for VC = 1.2, 1.21
and 1.3 V (at 1.07, 2.60 and 3.10 us), while slow_cold runs all eight levels. Larger
step limits stop earlier at the same node: tran 1n 3.4u 0 5n stopped at 0.56 us at tt
and VC = 1.205 V, also with itl4 = 100, and tran 0.5n 3.4u 0 2n stopped at 1.58 us on
VREF. The cause of these stops is still open. A step limit of 1 ns gave the figures of
0.5 ns within 0.05 ns and took 72.6 s against 75 s, so the step limit does not set
the run time of this bench.

8.4 Supply ripple through VCG and PBIAS
---------------------------------------

With the input of 8.1 the supply ripple bench (signoff sim signoff/todramp_pwm.toml
supply_ripple, schematic) gave 0.93 % of the period at fast_cold and VC = 0.75 V, over
the 0.5 % of the row, and up to 0.43 % at the other corners. An ac run from VDD showed
VCG moving by 93 mV/V at fast_cold (62 mV/V at tt), and each millivolt on VCG moves
about 0.85 % of IREF through the 5 pF of the pin. The start-up pull MST fed VCG with a
current that rises with VDD, and the positive loop through MLV amplified it. MST now
pulls a node that reaches VCG through the diode MSD, and MSK, gated by nbias, takes that
node to VSS once the bias runs, so the pull is off while the generator works. CVCG grew
from 28 to 40 um square (about 2.4 pF), which brought VCG to 9.5 mV/V and the loop gain
to about 0.3. A 56 um square CVCG alone reached only 0.50 %, and a cascode on MLV made
VCG worse (36 mV/V).

The ground-side capacitance of the PBIAS line (its wire, the drain of MIN and the
gate-drain capacitance of the copies) still left 24 mV/V of ripple across the reference
diode at fast_cold. A 40/20 um PMOS gate (MDEC, about 800 um2) from PBIAS to VDD halves
that, and the row then read 0.354 % at fast_cold. With the bias cells on a clean supply
and the rest rippled, the duty still moved by 0.25 %, so about half of the budget goes
to the comparators, the logic and the buffer.

8.5 What the stops on node iref are
-----------------------------------

A run of the runt deck at fast_hot and VC = 1.205 V that stops at 1.44694 us with a
timestep too small on node iref was kept as a fixed reproduction. After the stop every
MOS, capacitor and resistor whose terminals are not all on VDD or ground shows NaN, so
the last solution had failed at every free node, and the step fell from 0.31 ns to
6.25e-22 s without one converged retry. The pin itself sat static at 0.562 V. iref is
the first node after vdd in the node list, and a probe node placed ahead of it (1 Mohm
and 1 pF hung on vdd) left the stop and the name unchanged. The name in the message is
therefore the first node checked, not the node at fault.

The runt stops at fast_hot (VC = 1.205 V) and fast_cold (VC = 1.21 V) fall 26.6 to
27 ns after a HYST rise, at the trip of the off timer of pulse_limit, while earlier trips
in the same runs pass. pulse_limit alone, driven by the recorded inputs with ramp_mirror,
supply_ok and the pin network, runs through the same trip at 0.5, 1 and 2 ns step
limits. Estimated wire loads of 1 to 2 fF on 28 nodes of pulse_limit let the
reproduction and all of fast_hot through, but fast_cold then stopped at VC = 1.205 V
at the same trip, so they moved the stop and were not kept. Floating-point traps
showed that the kit's MOS and rppd models raise invalid operations thousands of times
in a normal run, so the device that first returns NaN has not been found. A power-up
run at a 5 ns step limit stops the same way 545 ns after SOK rises, while the PWM
comparator switches during a reset, which is why the power-up bench stays at 1 ns.

8.6 The stops at the timer trip, and the operating point
--------------------------------------------------------

The clean-clone run of make check stopped single whole-generator runs at fast_cold: the
reference-loss case 1 at 1.721 us, the supply ripple run at VC = 0.75 V at 0.812 us and
the pin run at VREF = 0.95 V at 1.459 us. Each stop repeats exactly from its own deck.
Saved with every node, the last accepted points of all three show the same event: the
off timer of pulse_limit at its trip, COF near 1.56 V and OFB falling from 3.1 to 2.8 V
in steps of 1 ns, the step limit of those decks. The stop is the same with the Sparse
solver in place of KLU.

To count such stops, the supply ripple deck at fast_cold was cut at 1.9 us (before the
ripple) and run at 40 levels of VC from 0.40 to 1.0825 V in 17.5 mV steps, the same
decks for every variant:

=====================================================  ======================
variant                                                stopped
=====================================================  ======================
cells as they were                                     10 of 40 (9 in the run,
                                                       1 at the operating point)
hold PMOS of both timers 0.5/8 um instead of 0.5/0.45  3 of 40, all at the
                                                       operating point
and a first guess for VCG, nbias, the pin, the logic   1 of 40, at the
held by EN low and SOK                                 operating point
without the guess on SOK, and 1 Tohm from every node   0 of 40
to ground
=====================================================  ======================

The hold PMOS pair pulls a tripped timer node to VDD through the series device gated by
OFB (ONB for the on timer). With the upper device at 0.5/0.45 um it gives up to 100 uA
(tt, 3.3 V, gate at 0 V, drain at 1.6 V), against the 5 uA that charges the node, so
the sense inverter and the hold form a positive loop whose gain at a 1 ns step is well
above 1, and the whole flip has to fall inside one Newton solve. At 0.5/8 um the hold
gives up to 5.7 uA, the node still leaves the trip region of the inverter within a few
ns and reaches VDD about 30 ns after the trip, and none of the 40 runs stopped in the
transient. The cause inside
the solve is not proven: the runs show where it happens and that the longer device
removes it in these 40 cases, not which device first returned NaN.

The remaining stops were operating points that gmin stepping, source stepping and the
transient operating point all failed to find. The last of them reported a singular
matrix at a node between two rppd loads of the extracted PWM comparator. With the
1 Tohm shunt, operating points alone converged in 40 of 40 decks (1 of 40 failed
without it). A first guess of SOK at VDD made Newton fail in that deck even with the
shunt, so SOK has none. The 40 runs of the last row took 39.6 CPU-minutes, against 52.4
for the row above it.
The shunt draws 3.6 pA at most from a node.

With the longer hold, the pulse_limit rows read min_on 31.1 to 34.0 ns, min_off 30.2 to
33.0 ns and forced_gap 30.2 to 33.0 ns at the five corners (signoff sim
signoff/todramp_pwm.toml pulse_limit, schematic), against 27.5 to 31.7 ns before.

The runt bench then still stopped at fast_cold at all four high levels (VC = 1.2, 1.205,
1.21 and 1.3 V), and again at the trip of the off timer, this time with GATE high, so
that the trip sets the latch. That is a self-timed loop: OFB falls, OFD rises, SN falls,
Q rises, and Q clears the timer node through a 1/0.45 um NMOS, which lifts OFB and ends
the set pulse. At fast_cold the whole loop takes a fraction of a 0.5 ns step. Hold
devices of 0.5/2 and 0.5/4 um stopped two and three of the four runs. With the latch
clears of both timers (MN_OFC1 on Q, MN_ONC on QB) at 0.3/8 um, the clear takes about
20 ns, the latch settles well before it ends its own set or reset, and the four runs
and three of the runs of the table above ran through; a clear of 0.3/4 um still stopped
two of the four. The clear by EN_INT stays at 1/0.45 um.

With both changes the runt bench gave a figure at every level and corner (signoff sim
signoff/todramp_pwm.toml runt, 40 runs, schematic cells with the drawn core extracted):
min_high at least 32.8 ns (slow_cold, VC = 0.28 V), min_low at least 32.3 ns (fast_cold,
VC = 1.2 V), max_duty 92.5 to 94.2 %. The pulse_limit rows read min_on 32.8 to 35.3 ns,
min_off 32.2 to 34.5 ns and forced_gap 32.2 to 34.6 ns. The runt rows leave
signoff/pending.

The 40 decks of the table, run again with both changes, all ran through. Twenty more
runt decks at fast_cold, VC from 1.15 to 1.34 V in 10 mV steps, still stopped at two
levels (VC = 1.31 and 1.33 V, both at 0.970 us), at the same set of the latch by the
off-timer trip: OFD rising through 0.3 V at a 0.5 ns step while SN begins to fall. These
stops are not removed; the levels of the runt bench are not among them, and each run
repeats exactly, but a bench at new levels at fast_cold can meet them.

The power-up bench still needs its 1 ns step limit. At fast_cold with the 0.5/8 um hold
(before the change of the clears below),
a 5 ns limit stopped all four runs at VC = 0.75 V at the first switching after SOK
rises, and a 2 ns limit stopped one of eight (50 us ramp, VREF rising, at 46.6 us).

The clean-clone run of make check at 5a8f177 then gave SIGNOFF PASS on both
configurations, and make datasheet stopped: with the longer minimum off-time the
plateau of the maximum duty starts under the 93 % that the datasheet had taken as the
start of the flat levels, and at fast_hot the level at VC = 1.2 V read 0.004 % below
the one at 1.16 V; at fast_cold the minimum pulse gave the same kind of plateau near
7.2 % below VC = 0.32 V. The datasheet now leaves out a level that does not rise only
where both levels lie beyond the mapped 10 and 90 % points, and still fails on a fall
between them.

The clean-clone run before 8.6 also stopped the iref_startup bench at every corner with
too few parameters for pulse_limit: the deck still used the port list from before VCASP
was brought out. The deck now passes VCASP, and the row reads 1.88 to 2.21 V.

A revision of supply_ok with an IREF check against a reference of its own and a default
pull toward not good on every detector node (branch supply2) was merged onto this
revision and run as a whole in a clean-clone run of make check. Every other row and all
five faults passed, and the new fade row gave 43.6 to 53.8 % in separate runs at the five
corners, but the power-up case at fast_cold with the 50 us ramp, VREF rising with VDD
and VC = 0.75 V stopped with a timestep too small at 50.28 us (node iref named), with
PWM high after SOK had risen. The same case ran through with the cell of this revision.
The merge was undone, so this revision keeps its supply_ok. The revision was kept
aside until that case ran through; 8.8 takes it up again.

The fade bench and the fourth loss case stay with the present supply_ok. On the revised
cell the fade run at fast_cold had stopped with a timestep too small at 3.65 us, at a
trip of the on timer of pulse_limit, with the 1 ns step limit of the other decks. Run by
hand with one change at a time, it stopped at the same time with gmin at 1e-11 and
earlier with reltol at 1e-3, and ran through with trapezoidal integration, with abstol
at 1e-11 and with a 0.5 ns step limit, all three giving the same trip (53.8 %). The fade
deck therefore runs at a 0.5 ns step limit. With the present cell (signoff sim
signoff/todramp_pwm.toml iref_fade and ref_loss --at loss=4, five corners, drawn core
extracted) the trip reads 46.9 % at tt, 36.7 % at slow_cold, 36.4 % at slow_hot, 54.7 %
at fast_hot and 62.3 % at fast_cold, and with VREF and IREF lost together SOK falls 75 to
114 ns after the loss and PWM stays high for at most 136 ns (fast_hot), none of it late.

8.7 Step pacer in the power-up, loss and brown-out decks
--------------------------------------------------------

The power-up bench took 242 CPU-minutes of the clean-clone run of c8ed870, most of it
in the eight 50 us cases a corner, because its 1 ns step limit held for the whole ramp,
also while VDD was far under any threshold and nothing switched. The limit cannot be
dropped: larger limits stop runs at fast_cold with a timestep too small at the first
switching after SOK rises (8.6). An ngspice transient has one step limit for the whole
run, so the limit is now 10 ns, half the shortest pulse that pulse_limit lets through,
and a pacer holds the step near 1 ns where the generator may switch: 1 pF on a sine
source on a node of its own, whose truncation error sets the step. At 40 MHz it holds
the step at 0.55 to 1.5 ns (0.9 ns mean), found on the pacer alone. In the power-up deck
it starts where VDD passes 2.4 V, under the lowest UVLO rise of 2.6 V. In the loss deck
a second sine of the opposite sign, started a whole number of cycles later, cancels it
1 us after the loss (3e-13 V left on the pacer node), and in the brown-out deck it is
cancelled 0.5 us after VDD reaches the bottom of the dip and restarted by a third sine
where VDD starts to recover.

At 50 MHz (0.45 to 1.2 ns) the power-up case at fast_cold with the 50 us ramp, VC =
0.75 V and VREF settled stopped with a timestep too small at 49.8 us, while the
generator ran (signoff sim signoff/todramp_pwm.toml powerup --corner fast_cold). At 40
MHz all eight fast_cold cases ran through, and then all 32 cases of the other four
corners, the 20 loss runs and the five brown-out runs (signoff sim
signoff/todramp_pwm.toml powerup and ref_loss brownout, schematic cells with the drawn
core extracted). Each run repeats exactly, so these 65 decks are known to finish; a
pacer frequency is not a proof against the stops of 8.5 and 8.6. The figures are those
of the decks before: SOK rises at 2.726 to 2.761 V, no power-up pulse, the longest PWM
high after a loss 305 ns (slow_hot, IREF lost), first pulse after a brown-out 0.993 to
1.001 settled on-times.

The 40 power-up runs took 82 CPU-minutes (21.4 at fast_cold, 60.6 at the other four
corners), against 242 in the clean-clone run of c8ed870, and the loss and brown-out runs
together 42.7 CPU-minutes against 79.8 there. Those runs were on another machine:
the unchanged ramp, runt and transfer benches took 0.51 to 0.62 of their earlier time
in the clean-clone run below, so the pacer's own share of the drop is smaller than the
ratio of the two figures (the power-up bench at its old 1 ns limit was not timed on
this machine). The generator, runt, ramp
and transfer decks run the generator all the time, so a pacer does not shorten them:
their step is set by the truncation error of the circuit (9903 accepted points in 3.4
us for the generator deck at tt, 0.34 ns mean, under its 0.5 ns limit). A hand run of
that deck with reltol at 1e-3 took 25 s against 59 s and stopped at 1.88 us with a
timestep too small; the KLU solver took 49 s and trapezoidal integration 47 s, with the
same figures within 0.06 ns, and neither is adopted without a whole run of every deck.

The clean-clone run of make check at 7ccd687 (with the supply_ok of 8.8) took 62 min 32 s
on 8 cores, against 110 min for c8ed870 on another machine: 2764 s for the rows and 932 s for the five
faults, with SIGNOFF PASS on both configurations. CPU-minutes of the deck benches in
that run, from the times of each run folder: powerup 97.8 (40 runs), ramp 48.0 (40
samples), runt 40.4 (40), ref_loss 37.2 (20), transfer 37.0 (5), supply_ok 16.0 (45),
supply_ripple 13.7 (10), brownout 13.1 (5), iref_fade 8.3 (5), startup 7.5 (5),
generator 5.5 (5), offset 4.1 (120), iref_pin 3.7 (10), pulse_limit 2.5 (5), delay 1.2
(10), iref_startup 0.4 (5), 336 in all, with the model, logic, flow and loop commands
on top. The faults took 68.4: reset_ignores_enable 27.4 (startup), input_gate_on_cascode_bias
26.9 (supply_ripple), ramp_cap_unit_missing 10.9 (generator), uvlo_hysteresis_one_unit
3.3 (supply_ok). The 25 minutes of architecture section 10.7 need about 200
CPU-minutes in all, so the target is not met.

A clean-clone run of make check with the KLU solver for every simulation of the
generator configuration (reltol=1e-4 method=gear itl1=500 klu) was started on the same
revision and stopped by hand once a run had failed: the transfer run at fast_cold
stopped with a timestep too small at 19.1 us (node iref named). Up to then the ramp
samples took 39.8 CPU-minutes against 48.0, the transfer runs 30.5 against 37.0 and the
generator runs 4.9 against 5.5, about 15 % less. The configuration keeps the Sparse
solver. Two attempts at the CI time are recorded here, the step pacer and the KLU
solver; the CI time stays open with its best figure, 62 min 32 s.

8.8 IREF check against a reference of its own
---------------------------------------------

With the pin held by the common-gate input, the supply_ok cell took the PBIAS gate line
in place of the pin, but its IREF check still compared a 2.5 uA copy with an NMOS sink
gated by VREF. That sink follows a VREF sag, and with both references lost no node of
the cell had a pull of its own, so SOK could keep its last state. The revised cell keeps
the divider, the hysteresis switch, the comparator and the output gates, and changes the
IREF check and the default of every detector node.

The IREF check compares a 1.25 uA copy (M15) with a copy of a current that the cell sets
itself. M32 carries half of the current of a 22-unit rppd string (about 0.85 Mohm) whose
top, REFG, is the gate of M32 itself, held there by the follower M31 and the PMOS mirror
M29 and M30. REFG settles at about 1.1 to 1.2 V over the corners, near the zero
temperature coefficient point of the hv NMOS, so the current moves mostly with the rppd,
and the slow corners raise both the level and the resistance. Every detector node also
has a pull of about 30 nA toward not good (STAGE1 up, STAGE2 down, VREF_LOW up, IREF_OK
down), mirrored from two 0.5/100 um PMOS with their gates at VSS and an NMOS diode,
which needs VDD alone.

The first cut compared the copy through an rppd resistor with the threshold of an NMOS,
against a pull-up that was itself an IREF copy. Its trip spread well (39.6 to 52 % in
the cell bench), but after a loss only the 30 nA pull was left to charge the detector
node, and SOK fell 510 to 970 ns after the pin current halved (signoff sim
signoff/todramp_pwm.toml supply_ok). A sink that does not depend on IREF pulls the node
down as soon as the copy stops, which gives 57 to 85 ns.

The loop of M29 to M32 oscillated without compensation, because the high-impedance node
REFD and the rppd node REFG have poles of similar frequency. The cell bench stopped with
a timestep too small at two corners and gave no or wrong figures at the other three. A
0.3 pF cap_cmim on REFD (C18) makes REFD the dominant pole. A constant start-up pull on
REFX took 20 to 30 us of the power-up ramp, through the 0.3 pF, to start the loop at VDD
= 2.7 to 2.8 V. The start-up is now M33, which pulls REFX down while REFG is low and is
released through M34 once REFG rises, and the loop starts at VDD = 2.4 to 2.55 V, below
the rising threshold.

To keep the supply current under 15 uA the comparator tail was first halved to 2.5 uA.
One of 40 mismatch runs at tt (sample 1) then stopped with a timestep too small at the
falling UVLO edge, and the same sample ran through with the 5 uA tail. Halving the bias
diode M2 and M3 instead saved only 0.1 uA, and the power-up case at fast_cold with a 50
us ramp and VREF rising with VDD then stopped the same way at the rising UVLO edge (node
iref, VDD = 2.73 V). The previous cell, and the revised cell with M2 and M3 as before,
ran that case through, with or without the pulls on STAGE1 and STAGE2. The comparator
and its bias are therefore as before. A second run of 40 samples stopped once (sample 7)
where IREF_OK crossed the threshold of the inverter after it, with that inverter at
2/0.45 and 0.5/1 um and 2 fF on IREF_OK. With the plain 1/0.45 and 0.5/0.45 um inverter
of the other stages and the 5 fF wire load that the node had before, that sample runs
through.

The fade bench (benches/iref_fade.sp, signoff sim signoff/todramp_pwm.toml iref_fade)
gives the trip as the sink current at the SOK fall, below. The cell bench gives the pin
current at the SOK fall on a ramp of 0.5 uA/us, about 0.3 uA above the fade figure,
because the node IREF_OK takes about 170 ns to move once the copy passes the sink. The
same fade over 20 us at tt gives 52.7 %, against 50.0 % over 5 us. The model takes the
cell bench figure. With the previous cell and the common-gate input already in place,
the fade bench gave 48.3 % at tt and 38.6 % at slow_hot, so the 21 to 26 % of the
review, measured before the common-gate input, no longer describe the cells.

==========  ====================  ===================  ===============
Corner      Fade trip (% of       Cell bench trip      Supply current
            10 uA, 5 us fade)     (uA of pin current)  (uA)
==========  ====================  ===================  ===============
tt          49.96                 5.28                 14.73
slow_cold   46.77                 4.97                 14.21
slow_hot    45.56                 4.81                 13.43
fast_hot    53.48                 5.63                 15.22
fast_cold   54.84                 5.79                 16.17
==========  ====================  ===================  ===============

The supply current row is judged at tt only, where 0.27 uA of its 15 uA are left. The
UVLO thresholds moved by under 2 mV, and the rising threshold sigma is 7.86 mV in 40
runs at tt. With VREF and IREF lost together (ref_loss, loss 4) SOK falls 90 to 120 ns
after the loss and PWM stays high for at most 143 ns (slow_hot). The fade bench stops at
the SOK fall, 4.3 to 4.9 us into the run, and took 11.8 CPU-minutes for the five
corners.

With this supply_ok on the revision of 8.6, the fade bench at fast_cold (signoff sim
signoff/todramp_pwm.toml iref_fade --corner fast_cold) stopped with a timestep too small
at 3.65 us, node vref named. The last accepted points show the on-timer trip of
pulse_limit, ONB falling through 1.5 V in 1 ns steps while ONSTOP rises, the same kind of
stop as in 8.6 on the path of the on timer; the other four corners gave 43.6 to 51.9 %.
The same deck, run by hand from the run folder with one change at a time, stopped at the
same time with gmin at 1e-11, and earlier (0.49 us) with reltol at 1e-3. It ran through
with trapezoidal integration, with abstol at 1e-11, and with the step limit at 0.5 ns,
and all three gave the SOK fall at 4.389 us with the sink at 5.377 uA (53.8 %), so the
figure does not depend on the variant. The fade deck now has a 0.5 ns step limit, which
took 161 s against 125 s to the stop at 1 ns. The cause inside the solve is not known;
like the two runt levels of 8.6 the stop is removed for this deck, not in general.

That revision is the one whose power-up case stopped in the merged run of 8.6. With the
step pacer of 8.7 the same cell ran all eight power-up cases at fast_cold, the 50 us
case with VREF rising and VC = 0.75 V included, and the loss, fade, runt and supply
ripple decks at fast_cold (signoff sim signoff/todramp_pwm.toml powerup iref_fade
ref_loss runt supply_ripple --corner fast_cold, schematic cells with the drawn core
extracted), so it replaces the cell of 8.6. The fade trip then reads 48.5 % at tt,
45.5 % at slow_cold, 43.6 % at slow_hot, 51.9 % at fast_hot and 53.8 % at fast_cold, and
with VREF and IREF lost together at fast_cold SOK falls 87 ns after the loss and PWM
stays high for 109 ns. The other corners of the other decks were not run with this cell
before the clean-clone run of make check. That run (7ccd687, signoff run
signoff/todramp_pwm.toml) gives the rising threshold sigma as 9.91 mV in 40 runs at tt,
not the 7.86 mV of the earlier cell run above, and with VREF and IREF lost together SOK
falls 70 to 102 ns after the loss and PWM stays high for at most 124 ns (fast_hot).

9 Simulation settings and bench cost
====================================

9.1 What ends a run at a larger step
------------------------------------

Every whole-generator deck held a 0.5 or 1 ns step limit, and the power-up, loss and
brown-out decks a step pacer, because larger limits ended runs with a timestep too
small (8.5 to 8.7). In every such stop one Newton solve fails and then no retry
converges down to a step of 6e-21 s, and every free node reads NaN afterwards. The
kit's MOS and rppd models are OSDI devices, and ngspice's OSDI load routine (read in
the ngspice source, not traced in a debugger) evaluates them at the last Newton iterate
of the rejected solve, not at a prediction from the accepted points as the built-in
devices do. One diverged solve therefore ends the run, whatever the retries do. What
the circuit and the settings control is whether that first solve diverges. It does so
where a fast flip (a timer trip, the PWM comparator crossing the falling ramp, the
pulse latch) starts inside a step taken at the full limit.

Setting the induced gate noise switch of the MOS models to zero (a diagnosis on a copy
of the kit's model files, not kept) left every stop at the same time, so the noise node
of the models is not the cause.

The same restart from a failed iterate explains the operating points that failed in
8.6. With the cells of 9.3, the supply ripple deck at fast_cold failed its operating
point at VC = 0.4175 and 0.575 V: the direct Newton solve from the first guess failed,
and gmin stepping, source stepping and the transient operating point, each starting
where the one before had left off, failed too. With noopiter, which skips the direct
solve and starts gmin stepping from the first guess, both operating points converged
at once (a hand run of each deck).

Which decks stop is sensitive to anything that changes the round-off of a solve. Adding
capacitors that carry no current in the operating point changed which of those 40 decks
failed it, and noopiter moved the stop of the generator deck at fast_cold with trtol 7
(at 1.69 us without it, none with it). The kept reproduction is therefore a deck that
stops with the configuration as it is and trtol 7 alone changed back:
tests/cases/timestep_stop.sp includes the power-up bench with its default case (VC =
0.75 V, the 10 us ramp, VREF settled) and sets trtol 7, and at fast_cold it stops at
9.516 us (make timestep_stop). With trtol 7 and noopiter,
5 of 13 power-up decks at fast_cold stopped (VC = 0.75, 1.175 and 1.215 V), before the
run was ended by hand.

9.2 Fixed set of runs
---------------------

A setting is adopted only when all of the following run through at its step limit,
with no pacer in any deck:

- every bench of signoff/todramp_pwm.toml at every corner, with all its cases and
  mismatch samples;
- the runt deck at fast_cold with VC = 1.31 and 1.33 V, the two levels that still
  stopped in 8.6;
- the 40 decks of the table of 8.6 (supply ripple deck at fast_cold cut at 1.9 us,
  VC from 0.40 to 1.0825 V in 17.5 mV steps);
- the power-up bench at fast_cold, which the first item holds.

The search itself ran on eight decks at fast_cold that had stopped at a 5 ns limit:
the generator deck, the runt deck at VC = 1.175, 1.215, 1.31 and 1.33 V, and the
power-up deck at VC = 0.75 V with the 10 us ramp (VREF settled and rising) and the
50 us ramp (VREF settled). The table gives each setting with its stops among them. Every
row but the last two ran on the cells without the wire loads of 9.3, each deck run by
hand from a signoff sim run folder with the option or step limit changed.

=========================================================  ==========  ==============
Setting (5 ns step limit unless given)                     Decks run   Stopped
=========================================================  ==========  ==============
options of the configuration alone (trtol 7)               2           2
abstol 1e-11                                               8           6
KLU solver                                                 4           3
voltage-based truncation error (newtrunc)                  8           7
trtol 5                                                    8           1
trtol 3                                                    8           0
trtol 3, 10 ns step limit                                  8           0
trtol 1                                                    8           0
wire loads of 9.3 in pulse_limit only, trtol 7             4           1
wire loads of 9.3 in all three cells, trtol 7              8           3
=========================================================  ==========  ==============

gmin at 1e-15, vntol at 1e-7 and itl4 at 50 each left the generator deck stopping at
the same time or earlier; backward Euler (maxord 1) and chgtol at 1e-16 ran it through
at two to four times the points, and were not run further.

9.3 Wire loads on every gate and stack net
------------------------------------------

pulse_limit, pwm_ctrl and output_buffer had estimated wire loads on their outputs and
timing nodes only. The inner nets of their gates and stacks (the hold and NAND series
nets, the latch and reset stacks, the steering gate nets and the inverter chain) had
device charge alone, a few fF that all but vanish while both devices on the net are
off, so a Newton step across a flip could move them by volts. Each of these nets now
carries 5 fF, like the other nets of those cells. On the first cut of the decks this
alone removed the stops of the four runt decks and the generator deck at trtol 7 and
5 ns, but not those of the three power-up decks. The one examined (50 us ramp) stopped
at the PWM comparator as the ramp fell through VC, with VDD at 2.76 V, just past the
rising UVLO threshold.

9.4 Adopted setting
-------------------

The configuration runs ngspice with gear integration, reltol 1e-4, trtol 3 and
noopiter, and every whole-generator deck with a 5 ns step limit and no pacer. trtol 3
tightens the truncation error test, so the step shrinks as a flip begins instead of
taking the flip in one step. noopiter makes ngspice find the operating point by gmin
stepping from the first guess, without a direct Newton solve before it (9.1).

With these settings and the wire loads of 9.3, the fixed set of 9.2 ran through with no
stop (signoff sim signoff/todramp_pwm.toml with every bench at every corner and its
mismatch samples, 417 run folders; signoff sim ... runt --corner fast_cold --at
vc=1.31,1.33; and the 40 cut supply ripple decks; schematic cells with the drawn core
extracted). The runs with the generator or its ramp loop in them were 205 in the first
item (the ramp loop deck with its 40 samples, the model's core and levels decks and the
new enable deck included), 2 in the second and 40 in the third, 247 in all. Every row
of the configuration was met. A first run with trtol 3 alone (without noopiter) of the
whole-generator decks of the first item as they stood then (145 runs) and of the other
two items had failed the operating point in 2 of the 40 cut decks (9.1) and run every
other deck through, which is why noopiter was added and the whole set run again.

The rows moved little against the clean-clone run of 7ccd687: frequency 1.775 to 2.198
MHz against 1.777 to 2.199, duty deviation 0.304 % against 0.30 %, shortest runt pulse
31.1 ns against 32.8 ns (the wire loads on the timer nets of pulse_limit), min_on 31.1
to 34.1 ns, and the supply ripple duty change 0.360 % against 0.362 %.

9.5 Bench cost
--------------

The CPU-minutes of each bench are listed below: in the clean-clone run of 7ccd687, in
the run of the fixed set, and in the clean-clone runs of make check at 13fc13a and
f60b398 (sum of the times of the run folders of each bench, one ngspice thread a run,
8 cores busy, so each figure is somewhat above the CPU time of a run alone). The run of
f60b398 was made on a machine where the benches that did not change took 2.2 to 2.7
times as long as at 13fc13a. There iref_startup, which runs both IREF sinks since
10.1, took 1.9 CPU-minutes for its ten runs, and iref_loop 0.7.

=============================================  ==========  ==========  ==========  ==========
Bench                                          7ccd687     Fixed set   13fc13a     f60b398
=============================================  ==========  ==========  ==========  ==========
powerup (40 runs)                              97.8        66.5        73.3        169.3
transfer (5)                                   37.0        33.5        25.7        70.5
runt (40)                                      40.4        27.0        27.7        60.5
model and model_blocks (5 each)                not timed   30.4        22.1        53.3
ramp (40 samples, ramp loop since 9.6)         48.0        18.8        14.6        38.7
ref_loss (20)                                  37.2        16.2        18.1        44.3
supply_ok (45)                                 16.0        13.7        14.5        28.3
supply_ripple (10)                             13.7        13.1        13.5        31.8
brownout (5)                                   13.1        10.0        11.9        25.5
startup (5)                                    7.5         7.5         4.5         11.3
generator (5)                                  5.5         5.5         4.3         12.5
iref_fade (5)                                  8.3         5.4         5.0         11.9
offset (120)                                   4.1         4.5         2.8         5.9
iref_pin (10)                                  3.7         2.7         3.0         7.1
enable (5, new)                                            2.4         1.5         3.3
powerup_enable (5, new)                                                            7.8
pulse_limit, delay, iref_startup, iref_loop    4.1         3.9         3.6         9.3
sum (7ccd687 without the model)                336         261         246         591
=============================================  ==========  ==========  ==========  ==========

The 7ccd687 figure of the last bench row leaves out iref_loop, which was not timed
there, and the model bench of that run was not timed either.

The step limit with trtol 3 costs nearly as many points as the 0.5 ns limit did while
the generator switches, because the tighter truncation test shrinks the step at every
edge: the generator deck at fast_cold took 7700 points at trtol 3 and 5 ns against
10755 at 0.5 ns, and the 50 us power-up run about 2300 points for each microsecond in
which the generator switches. The savings come from the idle stretches (the supply ramp
before SOK rises, the time after a loss), from the ramp loop deck and from the shorter
first pass of the loss deck (1.6 us instead of 2.6 us). The model bench repeats the
block decks of model_blocks because benches share no results, which adds about 6
CPU-minutes.

The set ran in 2052 s on 8 cores. The clean-clone run of make check at 13fc13a (empty
HOME, a copy of the shared folder beside it) took 45 min 43 s with SIGNOFF PASS on both
configurations: 1902 s for the 45 spec items and 774 s for the five faults, which run
at once and share the cores. The clean-clone run of a53d894, with the pulse_limit bench
load of 9.6 as the only change to a deck, took 41 min 7 s (1758 s and 646 s), so the
time moves by several minutes from run to run. The clean-clone run of f60b398, on the
slower machine of the last column, took 1 h 52 min 44 s for the whole of .ci/run, with
4559 s for the 46 spec items and 1657 s for the faults, and that of 28d5ea3, with the
mirror sink as a row of its own, 1 h 46 min 10 s (4454 s for 47 spec items, 1744 s for
the faults). That of e2e6c7d took 1 h 0 min 46 s (2093 s for 46 spec items, 706 s
for the faults), and that of e7e4a42, the same sources, 1 h 0 min 11 s (1828 s, 882 s).
CI therefore stays over the 25 minutes asked, and over the 30 minutes allowed. This is
the third recorded attempt at the CI time, after the step pacer and the KLU solver of
8.7. What remains would take fewer cases or a cheaper device evaluation, and no case is
dropped. Each fault reruns a short deck except the supply ripple one:
reset_ignores_enable reruns the enable deck (48 s at tt with the fault in),
ramp_cap_unit_missing reruns model_blocks (about 1.3 CPU-minutes a corner), and
input_gate_on_cascode_bias reruns the two supply ripple runs of each corner, about 2.6
CPU-minutes a corner against the 2 asked. In the clean-clone run that fault took 773 s
of wall time, which sets the length of the fault stage.

9.6 Ramp loop bench
-------------------

The ramp_amplitude row is measured on benches/ramp_loop.sp, which holds the ramp loop
(ramp_mirror, ramp_cap, ramp_reset, threshold_string, tap_select, hyst_comparator and
pwm_ctrl) with its neighbours as loads: the extracted pwm_comparator on RAMP at VC =
0.75 V, pulse_limit on HYST, PBIAS and VCASP, supply_ok on PBIAS and VREF, and the first
stage of the output buffer on LIMITED. IREF, VREF, VC and EN come through the bench
networks of the whole generator. The SOK input of pwm_ctrl is a bench source through
1 kohm, so the start of the loop depends on EN alone, and the SOK output of supply_ok
drives the pin load. The deck keeps the first guesses and the 1 Tohm shunt of the
whole-generator decks and runs from EN (at 50 ns) to 1.8 us with a 5 ns step limit.
That holds the ramp from ground, the first full ramp and one more period at every
corner, with the third HYST rise at 1.553 us at tt and 1.706 us at slow_hot.

The amplitude is the peak less the valley that follows it in the last whole cycle of
the record, which is the cycle after the first full ramp. The first peak ends the ramp
from ground and is not used. The measurement (python3 -m todramp.post ramp_loop) fails
when fewer than two cycles are recorded or when the ramp does not fall while HYST is
high. The reset step of that cycle is printed for the record.

The cells are instantiated in the order of the top level, because ngspice draws the
mismatch of each device in netlist order. Sample N of this deck then gives every device
of the loop the draw of sample N of the generator deck. With supply_ok after the PWM
path and the SOK pin load ahead of the loop, the same seeds gave other draws, and the
amplitude of a sample differed from that of the generator deck by up to 6 mV.

The table below compares the two decks on the same samples at tt (signoff sim
signoff/todramp_pwm.toml ramp --corner tt --samples 40, and the generator deck with the
ramp figures of todramp.post ramp on samples 1 to 4, drawn core extracted). The
generator deck averages its last three periods of 3.4 us at a 0.5 ns step limit.

==========  ======================  =======================
Sample      Generator deck (V)      Ramp loop deck (V)
==========  ======================  =======================
1           0.952164                0.952028
2           0.952152                0.952054
3           0.957446                0.957447 (0.5 ns limit)
4           0.953570                0.953414
==========  ======================  =======================

The generator deck cut at 1.8 us with a 5 ns step limit and measured like the loop
deck gave 34 of the 40 samples, and the 28 samples that both decks gave agree within
0.15 mV (mean difference 0.005 mV). Over the 40 samples the loop deck gives a mean
amplitude of 0.9523 V and a sigma of 2.74 mV, so sigma/mean is 0.288 %, against
0.2845 % for the generator deck in the clean-clone run of make check at 7ccd687. Eight
of these samples are taken from copies of their decks with a 0.5 ns step limit, for the
reason given below.

With the 5 ns step limit, 8 of the 40 samples (3, 13, 19, 21, 23, 26, 35 and 39) and
the nominal deck at fast_cold (at 0.997 us) stopped with a timestep too small, node iref
named. Apart from sample 19, which stopped 29 ns after EN began to rise, every stop fell
with RAMP at 0.755 to 0.766 V, within 16 mV of VC and after steps of 2 to 4 ns, on a
rising or a falling ramp, so the PWM comparator was about to switch. The generator deck cut at
1.8 us with the same limit stopped 6 of the 40 samples the same way (RAMP at 0.754 to
0.765 V), so the stops belong to the step limit and not to the smaller deck. Every
stopped deck ran through with a 0.5 ns limit. These runs used the options of the
configuration before 9.4. With the settings of 9.4 all 40 samples ran through at 5 ns
in the run of the fixed set, with sigma/mean 0.287 % in 18.8 CPU-minutes.

The nominal deck gives the amplitude and reset step below at the five corners (signoff
sim signoff/todramp_pwm.toml ramp --samples 0, fast_cold from a copy with a 0.5 ns step
limit).

==========  ==============  ===============
Corner      Amplitude (V)   Reset step (mV)
==========  ==============  ===============
tt          0.95186         -0.02
slow_cold   0.94552         3.05
slow_hot    0.95675         1.32
fast_hot    0.96232         -1.63
fast_cold   0.94927         2.55
==========  ==============  ===============

The 40 samples took 12.2 CPU-minutes (734 s, 32 runs through at 20.2 s each on
average, and 8 stopped runs), against 37.7 CPU-minutes for the generator deck at the
rate of its four samples on the same machine (56.6 s each). The eight copies at a 0.5 ns
step limit took 24.3 to 32.5 s each, so all 40 samples at that limit would take about
18 CPU-minutes.

The load of the pulse_limit bench had 0.6 um PMOS on LIMITED and EN_INT, where the
first stage of output_buffer has 0.3 um. The bench now has the sizes of the cell, and
min_on, min_off and forced_gap moved by under 0.01 ns (signoff sim
signoff/todramp_pwm.toml pulse_limit, schematic, five corners: 31.08 to 34.12 ns,
30.67 to 33.35 ns and 30.69 to 33.65 ns).

10 Reference input start-up
===========================

10.1 Slow start from a sink that cannot pull the pin below VSS
--------------------------------------------------------------

The powerup_enable bench ramps VDD from 0 V to the corner's supply in 1 us, raises EN
1 us after VDD has settled and draws IREF through an NMOS mirror (8/2 um, fed from
10 uA, 5 pF on the pin), which cannot pull the pin below VSS. With the cells of f201091
the first full ramp came 4.11 us (tt), 5.47 us (slow_cold), 7.59 us (slow_hot), 3.28 us
(fast_hot) and 2.12 us (fast_cold) after EN rose, against the 2 us of the first_ramp
row, and SOK rose 2.47 to 7.64 us after VDD had settled (signoff sim
signoff/todramp_pwm.toml powerup_enable --at record_us=10, schematic cells with the drawn
core extracted). The iref_startup bench with the same sink found no settled ramp copy
within 13 us at tt, slow_cold and slow_hot, and at the fast corners only after the
supply ramp had ended.

The common-gate input MIN carries no current until VCG is a threshold above the pin.
VCG holds the 2.4 pF of CVCG, and MST (0.5/100 um) charged it through the diode MSD
with a fraction of a microamp, so PBIAS, every copy and the IREF check of supply_ok
waited for that charge. The bench sink is an ideal source, which holds 10 uA with the
pin below VSS and so forward-biases the source of MIN at once. Every bench that ramps
the supply used that sink, and the startup bench starts from an operating point at the
running bias, so no row saw the slow start.

MSD is replaced by MSF, a 2/1 um NMOS follower with its drain on VDD and its gate on
the node that MST pulls up. MST now charges a gate only, and VCG is charged from VDD.
Once the bias runs, MSK holds that node at VSS and MSF is off with its gate about
1.6 V below its source. MST carries the same current as before, so the supply current
is unchanged. With the follower the first full ramp came 0.90 to 1.10 us after EN at
the five corners, and SOK rose at most 0.30 us after VDD had settled (signoff sim
signoff/todramp_pwm.toml powerup_enable, one run a corner). The iref_startup figure
with the mirror sink is 2.29 V (fast_cold), 2.31 V (tt) and 2.43 V (slow_hot), and
with the bench sink it is the same as before the change. The clean-clone runs of make
check at f60b398 and at 28d5ea3, where the mirror case stood as a row of its own,
gave the same first-ramp and start-up figures, and every row held at every corner (46
and 47 spec items, SIGNOFF PASS on both configurations).

At slow_hot the input starts only as VDD reaches its final value, because MST charges
its node slowly, and VDD - PBIAS comes within 2 % of its final value 1.12 us after VDD
has settled (0.45 us at fast_cold). A fade of the bench sink from 10 uA to zero over
20 us at fast_cold (ramp_mirror with supply_ok and pulse_limit, a deck that is not kept)
showed that MST overcomes MSK only below about 25 % of the nominal current, after SOK
has fallen at 55 %. VCG then rises slowly to 2.13 V and the ramp copy keeps 0.26 uA,
most of it through the 10 Mohm of the pin, so SOK stays low.
