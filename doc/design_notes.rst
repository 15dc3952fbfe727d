.. ------------------------------------------------------------------
.. design_notes.rst   design failures met, with cause and fix
.. ------------------------------------------------------------------

=========================
todramp-pwm design notes
=========================

Each entry is a failure met while designing, with its cause and the fix. Every figure
is from a schematic simulation. Those of sections 1 to 3 come from block testbenches of
the cells alone, which were run while designing and are not kept in the repository.
Those of section 4 come from the project benches (make corners, make mismatch).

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
corners) and 1.68 mV sigma in 40 samples (make mismatch). Stage-1 settling and the full swing of the stage-2 output share the delay
about equally. In the static state the stage-2 tail node sits near ground, which
lengthens recovery. Limiting that swing is the next step for speed.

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
load is four interdigitated series segments (ABBA ABBA) between two dummies.

The figures of this section come from extracted layouts, unless a line names the
schematic. The drawn cells gave the results below in signoff run signoff/core.toml -j 2.

=================  ==========  ============  ==================================  ========================================
Cell               Area (um2)  DRC           LVS                                 Row
=================  ==========  ============  ==================================  ========================================
threshold_string   1550.6      no violation  10 devices and 3 ports match        core_string_span 0.052 % sigma/mean
                                                                                 at tt, 40 samples (limit 1 %)
pwm_comparator     7385.5      no violation  fails on XC1 to XC3, see 5.9        core_pwm_delay 15.96 ns at slow_hot,
                                                                                 vcm = 1.11 V (limit 20 ns)
=================  ==========  ============  ==================================  ========================================

With both cells extracted in the whole generator, signoff sim signoff/todramp_pwm.toml
generator --corner tt gives 1.957 MHz, 52.51 % duty and 0.158 mA (1.944 MHz on the
schematic), and signoff sim signoff/todramp_pwm.toml delay gives 15.92 ns at slow_hot
as the worst of the five corners. The picture doc/layout_core.png (make plot) shows
both cells at the same scale.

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
It passed DRC at the first run and takes 15.96 ns at slow_hot.

5.9 Estimated wire loads in the comparator schematic
----------------------------------------------------

LVS refuses pwm_comparator because its schematic still holds the cparasitic wire loads
XC1 to XC3 on RAMP, VC and CMP, which cannot be drawn. They must be removed from the
schematic before the drawn comparator can match. With those three lines taken out of
the netlist, LVS reports 34 devices and 7 ports matched.
