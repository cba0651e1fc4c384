.. --------------------------------------------------------------------------
.. design_notes.rst  design failures met while building the channel
.. --------------------------------------------------------------------------

=====================
Channel design notes
=====================

Each note gives a failure met during design, its cause and the fix. Figures are
from ``signoff sim`` runs of the schematic at the corner named.

1. Bridge inputs wider than 32 bits
===================================

The sequencer saw CODE[9:8] as 0 and RST_N as unknown when all 38 input pins
shared one d_cosim port. The bridge passes at most 32 bits on a port. The inputs
are now two vectors, ctl_in[13:0] and time_in[23:0].

2. OUT joined to VDD at the cathodic edges
==========================================

The first whole-channel run (tt) showed a spike of about -240 uA at each
cathodic edge. The sink output was steered by one level shifter driving both the
OUT switch and the dump switch to VDD, so for a moment both conducted and OUT saw
VDD through two switches. The dump now has its own line (sk_run), opened one
clock before the sink reaches OUT and closed one clock after it leaves.

3. Icarus bridge stops on a rejected time step
==============================================

With Icarus behind d_cosim, every time step that ngspice rejected after the
bridge had advanced past a clock edge printed ``Error: time reversal`` from the
Icarus shim, which voids the run. The bridge cannot step back by design. The
channel benches now load the same RTL built with Verilator (vlnggen), whose shim
only reports ``XSPICE time is behind vtime`` and carries on. Icarus still runs
the RTL tests.

4. Timestep too small at control edges
======================================

Runs stopped with ``Timestep too small`` at the instant a bridge output changed,
on 5 to 15 of 20 balance runs at tt. A pure analog copy of the same sequence,
driven by PWL sources, ran clean, and so did one whose events came from an
adc_bridge on PWL ramps. The stops follow a bridge edge that lands on a long
analog step, and whether a given run stops changes with any small edit of the
circuit or the step limit. The following changes lowered the rate:

* a dummy dac_bridge sees every output change 15 ns ahead of the real edge, and
  its breakpoints shorten the analog step before the real edge arrives;
* the dac_bridge edges are 5 ns instead of 1 ns;
* the range mirror swaps its dump and OUT switches on one edge. With
  break-before-make its output node floated to VDD for a clock, and most stops
  were at that edge;
* a 1 nA electrode leakage on OUT in the whole-channel decks.

With all of them, the sign-off run of this commit completes every channel,
compliance, settle and startup run except the settle run at ff, and 52 of 60
balance runs and 4 of 6 linearity runs. The linearity run in reverse code order
(1023, 512, 16) at tt, run once by hand, is recorded in the review table. A
pacing source that puts a breakpoint before every clock edge cleared 7 of 8
stopped runs, but took ten times the CPU time, and was not kept. The stopped
rows stay on the pending list.

5. Timestep too small during the sink turn-on
=============================================

About 1 us into SETTLE, when M1 starts to conduct and the sink gates charge in
tens of nanoseconds, a PWL-driven run stopped with ``Timestep too small``. The
charging-source cascode bias (125 nA branch) and the sink cascode bias moved with
the edge. A 1 pF decoupling capacitor on the cascode bias in ctdac_core and 15 pF
on vbnc in bias_gen remove the stop.

6. Finger widths beyond the model range
=======================================

Several switches and mirror devices had fingers of 15 um to 50 um, while the HV
models are characterised up to 10 um a finger. Every device now has ng chosen for
at most 10 um a finger.

7. Operating point of the gate-level sequencer
==============================================

The idle bench, with about 400 kit cells as transistors, failed its operating
point with Sparse 1.3 and fell back to a transient one that also failed. KLU with
the supply monitor's state as a .nodeset finds it. The bench runs 3 us instead of
20 us, because those 3 us already take about 7 minutes of CPU. The clock gate
keeps every register but the synchronisers still in IDLE, so 2 us of averaging
covers 30 clock periods of the same pattern.

8. Output glitch while VDD ramps first
======================================

With VDD ramped first and reset held, the startup bench at tt showed 0.73 uA on
OUT near 0.95 V of VDD, against the specification's 0.47 uA. The monitor's
pull-up is in weak inversion there, so force rose after the latches had started
to resolve. A 0.2 pF capacitor from VDD to the detector node carries it up with
the ramp. The figure is now 0.042 uA.

9. Code 16 starts the cathodic phase late
=========================================

At code 16 the range mirror gate (about 1.3 pF) is pulled from VDD by 107 nA, and
the current reached its final value 8 to 9 us after SETTLE began, so a 5 us SETTLE
gave about 16 LSB less cathodic current. SETTLE is now 15 us. The settle bench
prints 0.008 us at code 16 and 0.042 us at code 1023 at tt.

10. Junction areas in the wrong unit
====================================

A first cut of vi_converter gave as=5u, which the model reads as 5 mm2, and the
loop response was meaningless. Areas are now in square micrometres (p).

11. Charge lost at the end of a load
====================================

In ctdac_core a switch that closes turns on early in its edge while the one that
opens turns off late, so the held capacitor briefly drained through both (2.3 mV
at code 1023). The closing switches are weak, and the sequencer releases the OTA
input reset one clock before a capacitor is selected.

12. Range mirror cascode bias coupled from the output
=====================================================

A resistor self-bias put the cascode gates on the diode node, and the 2 V step of
the steering node at the anodic edge came back 70 times larger at the output
(-0.36 % of anodic charge). The cascodes now share a fixed, decoupled bias.

13. Current spikes at the phase edges
=====================================

The rated pulse at tt showed spikes of up to 1.3 mA at every phase edge (peak
2.8 times the phase current, 179 times at code 16). The sink output floated for
one clock at each cathodic edge, because its dump opened a clock before OUT
closed, so the full-scale sink pulled it to VSS. The range-mirror output sat at
VSS in its NMOS dump, so the anodic edge joined OUT to a node about 1.6 V away.

Each path now swaps between OUT and its dump on one clock edge, and each dump
sits near mid-supply. The range mirror dumps through a transmission gate into
two stacked NMOS diodes, and the sink dumps through a transmission gate from two
stacked PMOS diodes at VDD. Both stacks carry only the dumped current, so they
cost no idle current. While a path is on OUT, its stack keeps a bleed switched
with en (one extra mirror unit into the NMOS stack, a 1/54 sink finger from the
PMOS stack), so the end edge of a phase meets the dump level of its start edge.
An NMOS dump switch alone would keep about 1.1 V of gate drive at ss with its
source near 1.9 V, which is why every dump switch is a transmission gate. Note 2
is superseded by this change.

The channel bench (schematic, code 1023, high range) gives a peak of 1.30, 1.31
and 1.26 times the phase current at tt, ss and ff, and a net edge charge of at
most 0.0020 % of the phase charge. At code 16 the stacks sit 0.4 V to 1 V from
OUT (2.84 V for the sink dump at ff), so each start edge shares 0.5 pC to 0.9 pC
into OUT, up to 0.73 % of a low-range code-16 phase. That case is judged by the
code-16 balance row.

14. Operating point by transient fallback
=========================================

The balance and loop benches reached their operating point only through
ngspice's transient fallback, whose result is no DC solution (vbnc sat at
0.35 V to 0.45 V instead of 1.41 V, and casc at 2.1 V to 2.3 V instead of
1.28 V). Two nodes had no DC level. In the low range, and in IDLE and RESET,
d63 in the range mirror sat between 63 off mirror units and an off cascode,
and with the V-to-I disabled the OTA's first stage ran open loop with both
inputs at 0 V, so its output was set by offset (0.17 V to 1.26 V across
mismatch seeds) and every node after M1 carried no current. A PMOS now ties d63
to VDD while the x63 group is off. In the V-to-I a switch ties the first-stage
output to the load diode while disabled, and a 3 nA bleed from the OTA's load
mirror keeps the range mirror and its path biased. The operating point of every
balance seed tried at tt (10 of 10) is now reached by gmin stepping. The plain
first Newton attempt still fails in places, with ngspice naming the node
between the rppd Rz and Cc; with an ideal resistor in place of Rz the block
converged directly, so the kit's rppd model is the remaining cause.

15. Accepted steps cut back by the logic bridge
===============================================

d_cosim runs the logic only after ngspice accepts a step. When an output of the
logic changes more than the bridge delay before the end of that step, the bridge
cuts the accepted step back to just after the change (``XSPICE time is behind
vtime`` when a later step is then rejected). With a 5 ns delay and 100 ns steps
this happened at most output edges, and it was first taken as a cause of the
stops at control edges. Holding the step under a 60 ns delay (50 ns limit)
removed every cut-back but took 10127 time points for the rated pulse against
2016 with a 1 us limit, and the figures of the two runs agree to the last digit
printed (channel bench, tt: 469.848 uA cathodic, 0.0678 us phase error, 0.00136 %
edge charge). The stops had another cause (section 21). Every output is
registered, so the bridge now gives them one fixed 60 ns clock-to-output
latency, and the bridge's own cut-back places each output edge at its clock
edge plus 60 ns. The dummy edge-warning bridges and the 1 nA electrode leakage
were removed.

A 1 us step limit then stopped 7 of the 22 balance runs at ss, each about 1 us
into SETTLE, where M1 starts to conduct and the mirror and sink gates charge in
tens of nanoseconds, with ngspice naming OUT or a pad diode. With a 100 ns limit
all 7 finish and agree with a 50 ns run within 0.0001 % of mismatch, while a
200 ns limit still stopped one. The whole-channel decks therefore take steps of
up to 100 ns.

16. Electrode pins without their next stage
===========================================

OUT carried only 100 fF of wire load, and with 1 kOhm to RET it was a
sub-nanosecond node at every steering edge. OUT and RET now reach the bench load
through the kit's analog pad cell (sg13g2_IOPadAnalog), and IREF is fed by a
cascoded NMOS reference sink through 2 pF of pin and routing. The pad cell adds
0.26 pF and 0.4 nA at 1.65 V (``.ac`` and ``.op`` of the cell alone at tt), not
the 2 pF that the plan assumed. Its clamp resistors tie their bodies to the
global node ``sub!``, which the rig ties to ground, because a floating
substrate node made the operating point singular.

17. Coupling between the hold capacitors
========================================

The first drawn core had 144 fF between C1 and C2, because each top-plate strap
crossed the other capacitor's units. The straps were moved into channels
between the rows with a VSS shield between them, which left 45 fF, and this
note then called it a gain term common to both capacitors. It is not. C1
floats while C2 loads in LOAD2 and rises by Cc/C of C2's level, and C1's reset
at the start of GAP pulls the floating C2 down by Cc/C of C1's level, so both
steps favour the cathodic phase. At the rated pulse at tt (balance bench,
schematic with the extracted core, no mismatch) C1 rose by 1.24 mV in LOAD2,
and C2 lost 3.41 mV at its select against 2.27 mV for C1, for a mismatch of
-0.353 % in which the held levels gave -0.335 %. An asymmetric pulse sees the
second step scaled by CODE over CODE_A (-0.656 % at CODE 1020 against
CODE_A 255).

Extraction of each unit alone put 19.9 fF in side coupling between the top
plates of neighbouring C1 and C2 units and 25.5 fF between each strap and the
plates it passes. A VSS grid on TopMetal1 now fills the gaps between the
columns and the strap channels, with windows for the tabs, and VSS covers on
TopMetal2 lie over the top and bottom edges of every row. The extraction has
no capacitance left between c1 and c2 (Magic's model, no field solver), and
each hold node gains about 114 fF to VSS, alike on both (436.5 fF and 431.4 fF
of wiring). The core is 12 um wider. With the select dummies of section 42 as well,
the systematic mismatch of the rated pulse is now +0.0007 % at tt, +0.0029 %
at ss and -0.0082 % at ff, from the mirror and sink path (-0.011 % to
-0.026 %) and the held levels (+0.015 % to +0.019 %), and the asymmetric
pulse above gives +0.017 % at tt (balance bench, working tree of 995bdd5 and
its clean-clone CI).

18. Unused steering port of the core
====================================

The charging-source dump is driven by cs_run_b alone, so the cs_run port of
ctdac_core reached only an estimated wire load. With the wire loads replaced by
the extraction it drives no device. The port is kept and labelled, because the
level shifter drives both polarities, and LVS matches.

19. Loop gain from one injection
================================

The loop bench broke the V-to-I loop with one series voltage source at M1's
gate, which holds only while the gate impedance is far above the OTA's output
impedance. Above 30 MHz that ratio rose to +8.8 dB while the loop kept falling,
and the first 0 dB crossing was taken on trust. The bench now combines a
series voltage and a shunt current injection at the gate (Middlebrook's
method). The worst phase margin is 77.3 deg (ff, code 1023, low range). A 1 mV
step at tt, code 1023, high range, rose in 257.4 ns against 257.7 ns predicted
from the measured loop gain.

20. Code 16 enabled too slowly at ss
====================================

The enable step at ss, code 16, high range, took 16.7 us to settle within
0.5 LSB, past the 15 us SETTLE state, because the range mirror and the sink
started from no current. The 3 nA bleed of note 14 keeps them biased, and the
figure is now 10.72 us (2.62 us at code 1023).

21. Minimum-size steps at control edges
=======================================

After notes 15 and 16, 7 of 17 balance runs at tt still stopped with
``Timestep too small``, each at the instant a group of control lines changed
(end of LOAD2, end of CATHODIC, end of ANODIC), with the step at ngspice's
floor (6.25e-20 s) and nothing yet moving on OUT. ngspice named OUT, or a pad
diode on OUT, as the trouble node. Up to 17 bridges changed at one event time,
and each posts a breakpoint at the event and another at the end of its 5 ns
ramp. Where ngspice merges two breakpoints closer than its minimum break it can
leave two equal entries, and at such a pair it forces a step of its minimum
size, at which Newton iteration cannot converge (the 1 nF supply capacitors
alone give 2e9 S at that step).

Each registered output now reaches its bridge with its own skew, 20 ps apart,
which is more than the 2.5 ps minimum break at a 50 ns step limit. The 7 runs
that had stopped all finish with the skew, and so do two short cases that
stopped at the start of SETTLE. A tenfold chgtol, a tenfold gmin, 20 ns bridge
edges and pads lumped as 0.26 pF each cleared some of those runs but not all,
and none of them is kept. The cause is read from the simulator's source and
fits every stop seen, but it was not traced inside ngspice, so the skew is
recorded as a work-round whose cause is probable, not proven.

22. Idle bench stopped near the reset release
=============================================

With the dump stacks and the V-to-I bleed in place, the idle bench (gate-level
sequencer, KLU) stopped with ``Timestep too small`` at 1.201 us, at a clock edge
just after the reset release, with ngspice naming OUT while no node moved. A
weak leaker on the sink's dump node moved the stop to 1.136 us at the TRIG pin.
A tenfold gmin passed that point (section 23 gives the figure it then read),
but after the fix of section 23 the run stopped again at 1.201 us, at the clock
pin. Gear integration with gmin at 1e-10 S or a 2 ns step did not finish in the
time given to them. Trapezoidal integration with gmin at 1e-11 S finishes, at
17.995 uW (logic 2.82 uW), and the bench now runs that way. gmin adds about
33 pA for each junction at 3.3 V, well under 1 uW over the whole channel. The
cause of the stops was not found, so this is a work-round.

23. Cycle started at reset release
==================================

With gmin raised and Gear integration (section 22) the idle bench finished but
read 63.2 uW, of which 48.0 uW was the logic, against 18.6 uW for the previous sequencer netlist in the
same bench. BUSY rose at 1.27 us, just after the reset release, so the
transistor netlist of the sequencer had started a cycle with TRIG low, and its
clock gate was open for the rest of the run. The RTL in Icarus, and the netlist
in Icarus, stayed in IDLE. The edge detector's flops leave reset on the clock
edge that releases the synchroniser, and a flop that captured at that edge
most probably read as a rising TRIG. The detector is now armed two clocks after reset
release, so such a capture cannot start a cycle. The idle bench then reads
17.995 uW, with 2.82 uW of logic, so the clock gate stays closed (section 22).

24. Model lookups held flat below the first point
=================================================

The first parameter set at tt held the V-to-I table flat below its first point
at 5 mV, so a held voltage of 0.7 mV (code 1) read 51.9 nA and the model drove
3.66 uA at code 1 in the high range, eight times the 0.47 uA LSB. The sequencer
bench failed its four code-1 level checks on it. The V-to-I bench now also runs
from 0 V, where the loop gives 14 pA at tt, so code 1 interpolates to about
0.5 uA and the four checks pass. Every other table starts at 0 V or at the
smallest current that its sweep reaches.

25. Model runs on Verilator
===========================

The sweep of codes 16 to 1023 at the rated pulse, with the sequencer RTL
clocking the model, took 119 s in Icarus with 20 us phases. The same sources
built with Verilator (``--binary --timing``) run the rated pulse at every code
in about 9 s and print the same currents to nine digits (codes 16 to 1023, the
typed-in parameter set of tests/cases). The model bench uses the Verilator
build, and the model's own tests and the sequencer bench use Icarus.

26. Block benches lost their operating point at ss
==================================================

The first model run at ss read an I1 of a few femtoamperes at every point of
the V-to-I bench, and its ratio sweep ran for more than five minutes without an
answer. Both run logs showed gmin and source stepping failing and the
transient fallback taking over, which can leave the level shifters' latches on
either side. Each of those decks released a hold capacitor with nothing to set
its voltage, so C2 (and C1 in the ratio sweep) floated at the operating point.
With every held node either kept in reset or tied through 1 GOhm to its preset
voltage, the operating point is reached by dynamic gmin stepping at ss. The
model bench now fails any run whose log shows the transient fallback.

27. Preset voltage moved by leakage at ff
=========================================

With C1 preset through 1 GOhm, the model's full-scale current at ff came out
0.67 % below the channel run (571.16 uA against 575.02 uA) and its INL rose to
2.7 LSB. C1 leaks about 5 pA at ff and 70 C, which drops 5.3 mV across the
resistor, so the table paired each current with a held voltage 5 mV too high.
The V-to-I bench now reads C1 just before the select, and the ff run gives
575.03 uA against 575.02 uA and an INL of 0.58 LSB.

28. INL stretch row at ff
=========================

The model's INL at ff is 0.64 LSB against the 0.5 LSB stretch row (model bench
at ff in the sign-off run of commit 406d85f, schematic with the extracted core).
Replacing tables of that run's parameter file by constants and sweeping again
splits it. The range-mirror and sink ratios, which fall by 0.4 % and 0.7 %
between a few microamperes and full scale, add about 0.11 LSB. The rest is a bow
of the V-to-I transfer itself, whose points lie up to 0.54 LSB above the line
through codes 16 and 1023, at 0.15 V. The pedestal and the leakage change the
figure by under 0.02 LSB. With six points the table follows the bow as straight
segments, so the worst code (200) sits on the point at 0.15 V. The row gates
nothing, and no change of design was tried for it.

29. CI time and the KLU solver
==============================

The clean-clone CI of 406d85f took 2040 s and that of cf8d1d6 2239 s, against
the 30 minutes that CI aims at. The channel's rows took 1711 s and 1970 s of
it, because the runs of the model, the flow and the code-16 balance rows start
last, in the order of the rows. The rated pulse at ss took 97.9 s of CPU with
the KLU solver against 128.2 s with the default one, run side by side on the
same machine, with the same figures to four digits (cathodic 390.15 uA, edge
charge 0.00075 %). Every transient bench of the channel now uses KLU, and the
clean-clone CI of bd9d054 took 1744 s, 1479 s of it for the channel's rows. The
loop bench keeps the default solver, because KLU is known to break small-signal
noise analysis on this build and the loop bench's AC runs take seconds. The
start-up bench keeps it too: with KLU its ss run reached the operating point,
all supplies at 0 V, only by the transient fallback, although its figures moved
by under 0.1 %.

30. Reset in the middle of CATHODIC
===================================

benches/reset_discharge.sp runs the channel at code 1023 in the low range into
1 kOhm in series with 10 nF, and pulls RST_N low 50 us into CATHODIC through the
rig's second reset. The logic returns to IDLE at once, the sink leaves OUT and
the discharge switch closes. The capacitor then holds 234.6, 194.7 and 287.6 mV
at tt, ss and ff and 50 us later 4.9, 5.6 and 5.2 mV, so the discharge path adds
about 200 to 400 Ohm to the 1 kOhm. The bench takes about three minutes a
corner and runs outside CI (`make reset-discharge`).

31. Slips in the first model bench
==================================

The first pedestal bench held the source out of its dump from the start of
LOAD1 to the end of LOAD2, so during SPACE the source node rose with nowhere to
go and LOAD2 began by dumping it into C2. C2's pedestal read +1.26 mV at code 16
against +0.05 mV for C1 (tt, working tree). The bench now drops cs_run for the
SPACE clock, as the sequencer does, and both pedestals read about +0.05 mV at
code 16 and +0.43 mV at code 1023.

The first full run at tt stopped in the model sweep, because the ratio tables
have 86 rows and the model took at most 64. The limit is now 128, and a longer
table still stops the model with a message naming the file and the table.

32. Codes below 16 late into the cathodic phase
===============================================

With T_PHASE = 20 at tt, high range, code 8 reached its current about 8 us
into CATHODIC and code 4 never did, while the anodic phase, 25 us later,
carried its full charge (linearity bench with codes 4, 8 and 16, commit
275d0d6). The smallest failing case is the enable-step bench with C1 preset
to code 4 and the sink on OUT (tt, high range, working tree of 275d0d6, M1's
gate and the mirror nodes saved). M1's gate started at VSS, held there by the
disable clamp, and the OTA, whose input error was the held voltage alone,
charged the 1 pF Miller capacitor with gm x Vhold, about 37 nA. The gate rose
at about 30 mV/us and reached its working level of 0.41 V 18 us after en.
The range-mirror diode node and the sink diode then followed on the code's own
current, because the x63 gates were switched onto the diode node from VDD when
hi rose at the start of SETTLE, and the sink input sat near 0.1 V with no
current, since the mirror ran into its own dump outside SETTLE and CATHODIC.
Each of the three delays grows as 1/code.

The disabled path now carries a standing current (design review, section 4,
H6 and K1 to K7):

- The disable clamp and the first-stage short are removed, and the loop stays
  closed while en is low, with the OTA input held at VSS by its reset. A
  switched 18 nA sink on the first-stage output gives the OTA about 1.3 mV of
  built-in offset, so M1 holds about 13 to 18 nA with its gate at its working
  level. At SETTLE M1 moves from there to the code's current.
- The x63 gates stay on the mirror diode node in both ranges. In the low range
  their cascode is off and their drains sit at VDD, so they carry nothing.
- The range mirror runs into the sink diode whenever its lines are low, which
  includes reset and the safe state, so the sink input carries the standing
  current times seven between cycles. It runs into its own dump only in GAP,
  the first clock of ANODIC and DISCHARGE. Its lines are now rm_away, rm_out
  and rm_dump, with rm_away = rm_out | rm_dump, all registered.
- The 3 nA disable bleed into the mirror diode node stays, so a part whose OTA
  offset is below -1.3 mV, which holds M1 off while disabled, still has its
  mirror and sink biased and only its gate to bring up.

SETTLE stays 15 us for every code, so the TRIG-to-CATHODIC latency does not
depend on code. The cost is the standing current between cycles, about 0.3 uA
from VDD (M1, the mirror's seven units and the sink's copy of them), one
0.5 um x 14 um device and one switch, and the linearity bench's seven codes in
place of three (about 400 s of CPU a run at tt against about 200 s). With
T_PHASE = 20 code 1 still falls towards its final value during the phase, by
0.22 LSB at ss in the low range (1.31 LSB at the cathodic edge, 1.09 LSB at
the end of a 100 us phase, exploration deck of the working tree of 3d94781).

33. Standing sink without headroom
==================================

The first cut drew the standing current out of M1's source node (fb) with a
switched NMOS sink. With the OTA input held at VSS the loop holds fb near
0 V, so the sink had no drain voltage and drew nothing, and the OTA's own
offset kept M1 off. The gate sat at 176 mV before SETTLE and code 1 gave no
cathodic current (linearity exploration at tt, high range, codes 1, 4 and 8).
The standing current now comes from an offset built into the OTA's first
stage, whose output node sits near 0.65 V.

34. End edge of ANODIC on the sink input
========================================

The first cut ran the range mirror into the sink diode from DISCHARGE on. The
end edge of ANODIC then joined OUT, near 1.65 V, to the sink input, near
0.5 V, for the few nanoseconds of switch overlap, and the anodic edge charge at
code 16 in the low range rose from 0.49 % to 1.46 % of the phase (balance
bench at tt, code 16, no mismatch; mismatch 1.69 % against 0.72 %). The mirror
now stays in its dump through DISCHARGE, so both anodic edges meet the dump,
and the figures are back to 0.49 % and 0.71 %.

35. V-to-I table run stopped after a point
==========================================

The V-to-I bench of the model, run from idle at codes 0, 1, 2, 4 and 8 with
steps of up to 0.5 us, stopped at tt with ``Timestep too small`` at
88.59 us, 0.59 us after the code-2 point returned to idle, with ngspice naming
the area diode of OUT's pad (model bench at tt, working tree of f06f633). The
same deck ended at 88.6 us runs through that instant, and no saved node moves
there: the switching edges end 5 ns after the point's end, OUT is back at
1.650 V and I1 at its standing 18.6 nA. With steps of up to 0.2 us or 0.1 us
the whole deck runs to its end. The stop is numerical, like the one of
section 36, and its trigger was not found. The bench then took steps of up to
0.2 us. Section 40 corrects this reading: the failing step is the Newton
solution from the last accepted point under gear integration. The V-to-I
runs and the channel runs of the model bench now use trapezoidal
integration. In the ota_pair_bulk copy the V-to-I run from idle still
stopped under the trapezoidal rule, at tt in place of ff, 0.19 us after its
last point returned to idle and after its last measured window, so each
V-to-I run now ends 50 ns after that window. The copy then runs at every
corner and gives an INL of 0.898, 0.681 and 1.113 LSB at tt, ss and ff
(``signoff sim`` runs of that copy at tt and ff, and its CI runs), so the fault
is caught at ff. The same stop came back at ff after the range-mirror change of
section 39, 0.3 us after the code-4 point, so the block benches whose OUT
carries no current now leave out the pads.

With the select dummies lengthened (section 42) the deck of all five points
from idle stopped again at tt, 0.35 us after the code-4 point returned to
idle, naming VDD. Each of those points starts from the idle V-to-I anyway, so
each now runs in a deck of its own.

36. Minimum-size step at the anodic edge after a low code
=========================================================

The linearity bench at tt, high range, T_PHASE = 10, codes 4, 512 and 1023,
stopped with ``Timestep too small`` at 155.162 us, 2 ns after rm_out and the
mirror's dump line began to move at the start of ANODIC in the code-512 cycle.
The step was 1.25e-19 s, and ngspice named the area diode of the N diode in
OUT's pad while OUT still sat at 1.6499995 V. Codes 1 and 2 in the first cycle
stop at the same point of the second, codes 8 and 16 do not, and the case runs
to its end at ss and ff (schematic, commit 275d0d6).

The stop is numerical. The code-4 and code-8 runs take the same time points up
to the failing step and differ by at most 2e-5 V on any saved node, and the
code-4 run finishes when it is paused at 155.16 us and resumed with nothing
changed. The last step tried was the simulator's floor, 1e-11 of the 100 ns
step limit, divided by eight. At that step the pad diode's capacitance alone
is about 2e4 S, and its convergence test, which includes the capacitor
current, cannot pass on the rounding error of the node voltages (read in
ngspice's dioconv.c and dctran.c). The named diode marks where the run ended,
not where it went wrong (section 40 gives the reading that replaces the rest
of this note). What cut the step from 2 ns down to the floor was not
seen, because this ngspice build does not report rejected steps. With the
standing current of section 32 the same case runs to its end at tt (working
tree of f06f633), which does not count as a fix. No change is kept for it, and
the case stays listed in the README.

37. Transfer bow from M1's substrate current at ff
==================================================

The model's INL at ff was 0.64 LSB against the 0.5 LSB stretch row (design
note 28), and with the finer V-to-I table 0.68 LSB (model bench at ff, commit
4304a58), the transfer lying up to 0.59 LSB above the line near
0.15 V. DC sweeps of the converter alone at ff showed that neither the OTA nor
Rf causes the bow. The OTA error stays under 10 uV over the range, and an rppd
swept alone is constant to 0.02 Ohm. M1's drain current exceeded its source
current by its bulk current, 1.2 nA at code 16, 5.4 nA at 0.15 V and 0.3 nA at
full scale. This is impact ionization in M1 (the kit's model has it on), with
3.06 V to 1.88 V across the device at 3.6 V. With the held voltage fixed at
0.15 V, the bulk current rose from 4e-8 to 7.5e-3 of the drain current as the
drain was swept from 1 V to 3.1 V. The current leaves through the substrate
without passing Rf, so it adds to I1, and in proportion it is largest at low
codes. The same sweep gives a bow of 0.13 LSB at tt and 0.02 LSB at ss.

First attempt at the stretch row: an NMOS cascode with its gate on the
reference line (one PMOS VSG below VDD) shares the drop, so M1 sees at most
about 2 V, and still 0.37 V at ss full scale. The model bench then gave an INL
of 0.21 LSB at ff and 0.035 LSB at ss (the converter of commit ab182d2
without its larger OTA loads, schematic with the extracted core), and the loop's phase margin moved from 76.7 to 76.5
degrees at ff. The row is met with this attempt, so no second one was made.
The cascode's gate-drain capacitance, about 10 fF, couples steps of the mirror
diode node onto the reference line. Those steps come at the start of SETTLE
and in GAP, after both loads, so they do not reach the held charge.

38. Standing current lost to the OTA's offset
=============================================

A part whose OTA offset is below the 1.3 mV built into the disabled loop keeps
M1 off between cycles, and then starts as slowly as before section 32. With
10 fixed-seed mismatch samples at ss, code 16, low range (enable-step bench
with the standing current printed before en), 2 samples held no standing
current and settled in 16.7 and 21.6 us against the 15 us of SETTLE, and the
final currents spread with a sigma of 16 % (commit 4304a58). Most of
the OTA's offset came from its 4 um x 4 um NMOS loads. The loads are now
8 um x 8 um, with the second-stage device lengthened to keep its 3x density,
so the same samples all keep a standing current (1.9 to 22.7 nA), settle in
5.4 to 8.0 us, and spread with a sigma of 8.4 % (commit ab182d2, with the
cascode of section 37). The larger loads move the first-stage mirror pole
down, and the worst phase margin falls from 77.3 to 61.5 degrees (loop bench
at ff, code 1023, commit ab182d2), still above the 55 degrees of the
specification. A part beyond about three sigma of the smaller offset still
loses its standing current.

39. Runs stopped at phase edges, and CI's CPU
=============================================

The first clean-clone CI of this change (commit 1ab8255) ended with 4 of 142
runs stopped with ``Timestep too small`` at phase edges, each naming a diode of
OUT's pad: the channel run at ss at the start of ANODIC, the linearity run at
tt in the high range, and two balance samples at tt at the end of CATHODIC.
The same CI took 12902 core-seconds (3.58 core-hours) against a budget of
2.5 core-hours, 5818 of them in the 66 balance runs and 2242 in the six
linearity runs of seven codes.

A probe of a code-16 balance run that stopped at the end of CATHODIC (tt, low
range) showed no analog node moving at the stop. The logic bridge had cut an
accepted step back at the control edge, the solver restarted from steps of a
few picoseconds, and a later step failed down to the floor, where the pad
diode's convergence test cannot pass (section 36). Three changes were tried on
the kept cases. A current tolerance of 0.1 nA let the four CI cases finish but
stopped the code-16 case at the same edge. A bridge latency of 250 ns with
steps of up to 200 ns, meant to leave no step to cut back, stopped 11 of 48
runs at tt and ss. Steps of up to 200 ns with the 60 ns latency stopped no
balance or channel run at tt and ss, and the code-16 balance figures moved by
under 0.001 % (0.808 % against 0.807 % at tt in the high range). The second
clean-clone CI (commit dfd166e) then stopped only in two block benches of the
model: the V-to-I run from idle at ff, 0.3 us after a point returned to idle
(as in section 35), and the low-code channel run at tt at the end of a
cathodic phase. The model's block benches that do not pass current through
OUT now leave out its pads, and the low-code channel run takes steps of up to
200 ns like the linearity bench. What cuts the step down to the floor is not
proven, so each setting was chosen by the runs that finish, as in section 21.
Section 40 corrects this: in the two stops traced since, no step was cut back
and no breakpoint was posted after the edge, and the runs stop because Newton
fails from one accepted point at every step size under gear integration.

Three changes were made for the CPU. The range mirror's x7 and x63 groups are
each one device with seven or 63 fingers. The kit scales a device's mismatch
with its total gate area, so each group keeps the mismatch of its units
together, which is what the mirror's ratios see, and the rated pulse at tt took
98 s of CPU against 114 s with the same figures to five digits (channel bench,
run side by side on commit dfd166e and its parent's mirror). The balance and
linearity runs take steps of up to 200 ns, which brought the balance runs from
5818 to 3947 core-seconds and the linearity runs from 2242 to 1998 (CI of
dfd166e, 10438 core-seconds in all, with two model runs stopped early). The
balance runs then take steps of up to 500 ns: the rated pulse at ss took 52 s
against 71 s with the same mismatch to four digits (0.3191 %), all 66 balance
runs of the three corners finished, and the enable step, which had taken
10 ns steps by default, takes steps of up to 100 ns, with its settling at
code 1 moving from 8.054 us to 8.053 us. The clean-clone CI of e21a68e then
finished every one of its 142 runs and met every row, in 11546 core-seconds
(3.21 core-hours) with an outside-CI run of four processes beside it for part
of the time. That is still above the budget, and the figure stays in
signoff/pending. Its copy of the planted fault ota_pair_bulk stopped in the
V-to-I run from idle at ff, 0.2 us after the last point returned to idle, so
that fault is not caught (0.898 and 0.681 LSB at tt and ss against the 1 LSB
row) and is listed there too.

40. Stops at short phases, and CI's CPU
=======================================

Two runs at T_PHASE = 10 and T_GAP = 5 stopped with ``Timestep too small`` at
tt: the linearity run with codes 3, 5, 6 and 11 in the high range at
29.695 us, and the balance run at code 5 in the low range at 29.962 us, both
at the end of the first CATHODIC. Both stop at the same instants, naming the
same pad diodes, with the kit's pad and with the merged pad described below,
so the merger leaves the trajectory unchanged. Under gear the last time point
took 1111 Newton iterations over its retries. From the balance case, run to
32 us, an iteration limit of 100 and a current tolerance of 0.1 nA stopped at
the same instant, while trapezoidal integration, a relative tolerance of
1e-4, bridge edges of 1 ns and OUT without its pads ran through, and gear
with maxord = 1 ran through at 3.6 times the CPU. The review's trace showed
Newton failing from one accepted point at every step size, with no step cut
back by the bridge and no breakpoint posted after the edge, so the stop is
not the bridge's (section 39 read it so). Why gear integration cannot leave
that point is not found. Every whole-channel bench now takes trapezoidal
integration, which finishes both cases and every run of ``make
short-phases`` (README, section 9), with figures compared before and after
on every bench. This avoids the stop on the cases run; it is not a proof.

Where the time goes was read from ngspice's ``rusage all`` and the time
points of the balance and linearity runs (README, section 8). Device
evaluation takes about 87 % of a run's analysis time, at 3.2 to 3.5 Newton
iterations a point. In a full-scale balance run at tt by the trapezoidal
rule, 1022 of its 1243 accepted points fall in ten bursts at control edges,
73 to 245 points each. A burst starts with steps of 2 to 30 ps across the
breakpoints of the skewed lines, and then takes 25 to 50 ps steps for about
4 ns while the kit buffers, the level-shifter latches and the switch gates
move. End of CATHODIC and end of ANODIC each hold three such clocks. The
step there is set by the truncation error, which ngspice holds at trtol = 1
in any deck with XSPICE devices.

The CPU of CI was brought down by four changes, measured on a code-16
balance run at tt unless named. The clean-clone CI took 7692 core-seconds on
d363ac0 and 4252 on 2dd32bb, on one machine (README, section 8).

- Each electrode pad's 60 clamp fingers, all off and with no junction areas
  of their own, are written as four devices with m set to their count, by
  scripts/merge_pad.py from the kit's own netlist (``make pads``). The kit's
  model scales a device by m exactly, and tests/test_pad_merge.py holds the
  merged pad to the kit's cell (leakage at 0, 1.65 and 3.3 V within 0.15 %,
  the edge through 1 kOhm within 1 mV). The deck drops from 449 to 337 MOS
  instances, and the run from 32.5 s to 19.4 s of CPU with the same 2368
  points (mismatch 0.808102 % against 0.808115 %).
- Trapezoidal integration rejects fewer points at the edges (balance at
  full scale, high range, 500 ns steps: 2146 points and 311 rejected, against
  2748 and 477 under gear).
- Longer step limits: 2 us in the balance bench, and 1 us in the channel and
  compliance benches and in the model's full-scale channel run. The linearity bench keeps 200 ns, because steps of 1 us and
  2 us moved the net charge of the low codes by up to 1.2 pC (code 4, high
  range, tt: -0.29 pC at 200 ns, -1.50 pC at 1 us).
- The settling bench takes steps of up to 0.5 us, the start-up bench 0.5 us
  and the droop bench 1 us. The start-up times moved by under 0.03 us and
  the droop by under 0.001 mV.

Longer steps bring a hazard of their own. When the logic has run to a state
edge inside an accepted step, the bridge cuts that step back to the edge, and
if the shortened step then fails, the analog time ends up behind the logic's
(the log says ``XSPICE time is behind vtime``). Every later edge of that run
then lands early. In a linearity run at tt with steps of up to 1 us the logic
ran 0.53 us ahead at the start of the first ANODIC, and that phase lasted
19.40 us in place of 19.93 us. The same message came once in the settling
runs at ss and ff with 1 us steps, and in the balance run at code 5,
T_PHASE = 10, with 2 us and 1 us steps, where it moved the mismatch from
11.13 % (0.5 us steps, no message) to 7.80 %. A step shorter than the
bridge's 60 ns latency cannot be cut back past a state edge, so the balance
bench now takes steps of T_PHASE/20 and the linearity bench T_PHASE/100, each
down to 50 ns and up to the limits above. The rated pulse and the rows'
T_PHASE = 20 keep 2 us and 200 ns, and no run of the clean-clone CI logged the
message. The measurement script and the model bench now fail any run whose
log holds it, so a slip cannot pass as a figure.

Four more levers were tried and dropped.

- A larger charge tolerance (chgtol = 1e-13) halved the points but moved the
  low-range code-16 mismatch from 0.72 % to 0.42 %.
- ngspice sets the truncation tolerance to 1 in any deck with XSPICE devices,
  so the option trtol changes nothing, and neither does the iteration limit
  itl4. Restored through ``set xtrtol``, a tolerance of 7 halved the points
  of a balance run but moved the code-16 mismatch from 0.80 % to 0.91 % and
  the code-1 current of the linearity run by 2.4 %, and a tolerance of 3
  moved that mismatch to 0.53 %.
- The idle bench with a 20 ns or 50 ns time step took 1197 points in place of
  1457 but as many Newton iterations, and its logic power moved from 2.83 uW
  to 3.08 uW. Averaging over 1 us in place of 2 us saved 30 % of its
  iterations but caught the logic's activity after the reset release (logic
  3.25 uW).
- In the model bench, steps of 0.5 us in the V-to-I runs saved nothing, and
  the trapezoidal rule there, kept for the stops of section 35, saved under
  6 % of the bench's CPU. Its low-code channel run at 1 us steps lost step
  with the logic.

41. Logic ahead of the analog time after a cut-back step
========================================================

The bridge's hazard of section 40 came back in the new runs: the trim search at
T_PHASE = 20 with 200 ns steps, a trimmed rated pulse with 2 us steps, and
asymmetric pulses with 50 us and 20 us phases at steps of 0.5 us and 1 us, each
at tt or ss. d_cosim replays the clock edges of an accepted step into the
logic. When an output changes more than its 60 ns latency before the end of
that step, it sets a breakpoint just after the change, so the step is taken
again shorter. If that shorter step fails and ngspice cuts it below the change,
the logic already stands past the analog time, and the clock edges in between
reach it a second time, so every later state comes early.

A latency longer than the largest step never needs the cut, and was tried
(2.5 us). It failed, because the bridge sends its outputs once for each
analog call, so of two changes of one line within a step the first is lost (a
cathodic phase never ended), and because the rated pulse then stopped at
SETTLE with ``Timestep too small``. The balance bench now places a source of
time points (benches/step_guard.inc) every 50 ns from three clocks before to
five clocks after each state change, counted in clocks from the trigger, so no
step there is longer than the latency and none is ever cut back, while the
step limit of the deck stands between the changes. Every line of the
sequencer changes within two clocks of a state change. The guard costs about
3 s of a 23 s rated-pulse run at tt and left its mismatch within 0.0002 % of
the run without it, and no run of the balance or trim benches has lost step
since. The other channel benches keep the step limits of section 40.


42. Offset of the lowest codes in an asymmetric pulse
=====================================================

The row asym_balance_low_code (CODE 4 for 20 us against CODE_A 1 for 80 us)
sees any offset of the output current times the difference of the widths, so
it needs the zero offset of the whole path within about a third of an LSB.
The first runs gave 1.43 and 1.81 LSB at tt (high and low range), 1.34 and
1.85 at ss and 1.82 and 2.04 at ff, with both phases about 0.33 LSB above
their codes on their plateaus (balance bench, schematic with the extracted
core). The V-to-I alone, driven from a source, follows its input within
1.3 uV at every corner, so the offset sat on the held capacitor. A select
switch takes its whole channel charge from the held capacitor when it turns
on, because both its ends then lie on the held net, and its dummy of half
the gate area returned only half of it. Each capacitor stood 0.19 mV (tt),
0.14 mV (ss) and 0.25 mV (ff) above its level once selected.

Three attempts were made. The error of I1 is taken against the held voltage
over Rf at held voltages of 0.667 mV to 5.3 mV, from the model bench's V-to-I
decks, and the net charge from the balance bench's decks, high and low range,
in LSB: attempt 2 rerun in a copy of the tree with its cells, attempt 3 from
the clean-clone CI of 995bdd5. The figures of each attempt are given in the
following table.

+---+-------------------------------------+-----------------------+---------------------------+
| # | Change                              | I1 error, tt / ss /   | Net charge, high / low,   |
|   |                                     | ff (LSB)              | tt; ss; ff (LSB)          |
+===+=====================================+=======================+===========================+
| 1 | First-stage load xload2 7.97 um in  | -0.03 to +0.005 /     | not run                   |
|   | place of 8 um, about -0.19 mV built | -0.05 to -0.08 /      |                           |
|   | into the OTA. The disabled OTA's    | +0.04 to +0.09        |                           |
|   | offset fell to 1.12 mV and its      |                       |                           |
|   | standing current by 12 %            |                       |                           |
+---+-------------------------------------+-----------------------+---------------------------+
| 2 | As 1, with xkeep 12.25 um long,     | -0.031 to +0.009 /    | 0.665 / 1.045; 0.635 /    |
|   | which restores the disabled offset  | -0.049 to -0.084 /    | 1.082; 0.897 / 1.100      |
|   | of 1.3 mV                           | +0.039 to +0.096      |                           |
+---+-------------------------------------+-----------------------+---------------------------+
| 3 | The OTA as before, and each select  | -0.023 to -0.005 /    | 0.681 / 1.061; 0.719 /    |
|   | dummy 3.6 um long, about the gate   | -0.028 to -0.012 /    | 1.170; 0.846 / 0.957      |
|   | area of its switch                  | -0.021 to +0.002      |                           |
+---+-------------------------------------+-----------------------+---------------------------+

Attempt 3 is kept, because it removes the charge where it arises at every
corner in place of building an opposite offset into the OTA. ctdac_core is
drawn with the longer dummies and passes DRC and LVS, the loop is unchanged,
and code 1 settles 9.28 us after the enable at ss. The high range meets the
row. In the low range the phase edges carry 12 % to 15 % of the charge of
codes 1 and 4 and do not cancel between a 20 us and an 80 us phase. The
cathodic current of code 4 takes about 4 us to reach its level, because the
sink's output moves from its dump, 0.4 V to 1 V from OUT, at 187 nA. The
mirror and sink add 3 % to 5 % at a few tens of nA, and C2's level stands
6 % of code 1 above C1's. The edges need a dump held at OUT's voltage, the
later step named for the edge figures at code 16, so the low range's row
stays pending with its figures.

43. Stops in the trim search of the low range
=============================================

Four low-range samples of ``make trim-ranges`` (tt, 10 samples, 995bdd5)
stopped with ``Timestep too small``, naming a diode or clamp of OUT's pad: two
at the end of CATHODIC of the trimmed rated pulse at 0 C and 3.0 V
(255.76 us), one in SETTLE of an untrimmed code-16 run (7.85 us) and one at
the end of that run's CATHODIC (121.5 us). Each stop came again when its deck
was run alone with the same cells. In the SETTLE case no control line moved,
and the node moving fastest was the V-to-I's bleed node, which fell from
1.40 V to 0.34 V over the last two steps (0.32 us and 0.47 us). While the
V-to-I is enabled, the switch from that node to id is off, and xbleed pulls it
towards VSS with about 3 nA through 2 fF and two junctions. In the last case
the drifting node was sb, the drain of the sink's bleed finger, at 2.42 V
against a dump at 2.60 V and moving by 1.3 V/s, because its NMOS switch,
gated at VDD, only followed the dump from below.

Three changes were tried, each with a clean-clone CI or the stopped decks.

- A clamp of the bleed node to VSS on en (0.3/0.45 um) let the SETTLE case
  and both cases at 0 C run to their end, and its CI (6b632ce) passed, but it
  conducted together with the bleed switch while en and en_b crossed, pulled
  id down, and raised the enable-step overshoot at code 16 from 0.12 % to
  6.6 %.
- A PMOS half beside the sink's bleed switch let the fourth case run as well,
  but with the clamp the start-up bench stopped at tt at 18.1 us, as the
  monitor's force line rose through 0.3 V on a VDD of 0.54 V, while either
  change alone ran.
- A weak clamp (0.3/30 um) gave the overshoot of 0.12 % again and let all four
  decks run, but its CI (a84dc4d) stopped in the high-range trim search of
  sample 10 at 201.76 us, naming the same pad diode.

A device added to a block moves the mismatch draws of the devices after it,
so a deck run again after such a change is not the same sample, and a stop
that goes away with it is not shown to be fixed. No change is kept: the
channel is as at 995bdd5, and the four stops stand in signoff/pending. The
pad diode that ngspice names marks where Newton gave up, as section 36 found,
and the trigger common to these stops is not found.

44. Standing current held by a replica of M1
============================================

Section 38 left a part beyond about three sigma of the OTA's offset without a
standing current. The enable-step bench at ss, code 4, low range, with 30
fixed-seed samples (standing_settling row, commit 075c9d7) failed on 8 of
them. Three settled in 18.0, 19.2 and 24.2 us, past the 15 us of SETTLE, and
five never left about 11 nA within the run, with M1's gate climbing from VSS
at about 6 mV/us. The standing current spread from 2.4 to 47.3 nA, because
the offset built into the disabled OTA (1.19 mV at ss) is smaller than the
OTA's random offset (sigma 1.32 to 1.37 mV at tt, ss and ff, from 30 samples
each). The bench itself read five of these parts as settled within a few
nanoseconds, because their flat output sat inside the band. It now also
requires M1's gate to move by less than 1 mV in the last 5 us, and a current
that never leaves the band after en reads zero.

A larger built-in offset was tried first. With xkeep 2.0 um wide the offset
was 5.9 mV at ss, 6.3 mV at tt and 7.0 mV at ff, and the row passed at ss
(worst sample 12.94 us). However, code 1 in the low range then settled in
17.95 us at tt and 16.76 us at ss, and code 16 overshot by 9.9 % at ff (19.9 %
with 2.2 um). The range-select edge kicks the mirror diode down by about
30 mV, and a large standing current comes back about 2.8 times larger for a
moment. The change also cost about 0.75 uA of idle current, and it was not
kept.

While en is low the OTA's output stage now lets go of M1's gate. xsrc2 is
steered to VSS and xgain2 is cut at its drain, and the gate is held on a
replica diode of three of M1's fingers. The replica is fed by about 8 nA from
a 0.3/40 um copy of IREF. The first-stage output is tied to the load diode,
so the loop starts SETTLE from a balanced first stage. M1 then carries about
13 nA set by IREF, whatever the offset. Over the same 30 samples the standing
current is 14.5 to 17.9 nA, and the row's worst sample settles in 10.92 us at
ss (11.98 us at tt and 14.10 us at ff, same samples). No idle current change
could be measured. The figures are from runs of commit ec2c2d4. An offset
built in to four sigma would have had to be about 5.4 mV, so code 1 would
have started from the level of code 9.

The OTA's offset is not cancelled, so a part at minus three sigma delivers
nothing below code 7, and one at minus four sigma nothing below code 9, at
every corner (datasheet, section 12).

The power-down switches of section 46 sit before the V-to-I in the netlist,
so the same seeds later drew other offsets. On commit fe7bef1, sample 23 at ss
had a loop error of -2.68 mV at code 4, whose held voltage is 2.67 mV, so its
offset holds M1 off at that code. Its current fell from the standing level to
18.5 nA, under 0.5 LSB, within the run, while M1's gate kept falling by 7.4 mV
over the last 5 us, and the bench printed no figure. A gate that falls over a
current under 0.5 LSB can take at most that current away, so the bench now
reads such a run as settled when it enters the band. A rising gate, or a
falling one over a larger current, still gives no figure. The row's worst
sample is then sample 23 at 14.91 us (commit f17968a), within the 15 us of
SETTLE, and the standing current of the 30 samples is 13.6 to 17.4 nA.

45. Charge onto IREF from the power-down switches
==================================================

IREF is the gate of the reference diode outside the channel, so every switch
in a branch of the OTA that it biases must keep its charge off it. Cutting the
second stage at its source on every enable lifted IREF by 45 mV and dropped
M1's gate by 150 mV, so enable now steers xsrc2 to VSS instead. The power-down
cuts first sat at both drains. At release IREF then fell by 52 mV, and the
release run stopped with ``Timestep too small`` at ff, under gear and under
trapezoidal integration, and with 5 ns edges through the level shifter. It ran
only with 50 ns edges. The tail is now cut at its drain and xsrc2 at its
source, so the two throw charge of opposite sign. IREF then dips by 25 mV at
release and the run completes at every corner. The output switches were first
2 and 8 um wide, and their junctions on the OTA's output cost about 0.3
degrees of phase margin, so they are now 0.6 um wide. With every switch in
place the loop's phase margin at code 1023 is 66.06 degrees at tt and 61.54
degrees at ff, against 65.99 and 61.45 degrees before (loop bench, commit
ec2c2d4).

46. Bias nodes held at a rail, and the length of WAKE
=====================================================

In low-power idle each bias node is held at the rail at which its devices
stay fully on, so that the paths still carrying the bleed stay closed. vcasp
is held at VSS, because with the mirror's cascodes off the bleed would pull
the diode node id to VSS and turn on the whole x7 group. vbnc is held at VDD,
because with the sink's cascodes off the x7 current would lift the sink diode's
gate towards VDD. From VDD the diode brings vbnc down faster than it charges
up from VSS, because it then carries more than its 0.8 uA. When vbnc falls,
the channel charge of the two 400 um cascodes leaves through their sources
and drains, and pulls the sink diode's gate down by about 0.15 V (0.39 V to
0.24 V at tt, wake bench, commit d11ca43, before the replica of section 44).
The x7 copy of the standing current then recharges it.

The wake bench starts from the DC point of low-power idle, so from an idle of
any length, and times each node from the release of the power-down line to
within 1 % of its final value. The floors are 10 mV for vbnc, vcasp and M1's
gate, 0.1 mV across Rf for the standing current, and 1 mV for the two diode
nodes. At ss (0 C, 3.0 V) the slowest node is vbnc at 34.0 us, and over 10
fixed-seed samples it is 33.6 to 34.2 us. At ff the slowest is the sink
diode at 38.3 us, 35.8 to 44.2 us over 10 samples. These are runs of commit
1a53fb4. The plan's estimate of about 100 us assumed vbnc charged from VSS
and a standing current built by the OTA's offset. WAKE is set to 60 us, which
leaves a third of margin over the slowest sample.

47. Power-down line late in the gate-level idle bench
=====================================================

With LP high from the start, the gate-level sequencer of the idle bench
raised its power-down output 0.86 us after the reset release (1.868 us),
although its pd_next input was high from 1.267 us. The RTL raises pd five
clocks after the release (1.300 us), and so does the same netlist simulated
alone, with or without a level shifter on pd (1.334 us, with the transistor
flop's delay). The cause in the full bench is not found.

The analog side then needs about 50 us to reach its low-power levels: the
supply current was 1.44 uA 2 us after pd rose and 1.11 uA after 50 us (wake
bench's channel with pd stepped, tt), because the mirror and sink diodes drift
from the standing current to the bleed's. A 50 us gate-level run would take
about half an hour, so the idle bench holds the channel's pd and cs_run high
through two kit OR gates from its operating point to 2.5 us, after the
sequencer has raised its own, and averages the power over the fourth
microsecond with LP set or not. The bench fails if the sequencer's own pd is
not at its expected level over that window.

48. A bleed unit's drain left open
==================================

The wake-cycle bench at ff stopped with ``Timestep too small`` in DISCHARGE of
its first cycle, code 1, low range (105.5 us nominal, 106.3 us on sample 8),
naming a pad diode. The node moving fastest over the last steps was db, the
drain of the range mirror's bleed unit, which rose from 2.42 V to 3.50 V in one
step. While the V-to-I is off its switch to the dump is open, and only the
unit's subthreshold current moved db towards VDD through 2 fF and its
junctions. A minimum NMOS on en_b now takes the unit to VSS while the switch is
open, which costs one unit of the standing current in idle (about 2 nA in
low-power idle), and both runs then finish. This is the node class of design
notes section 43 (a switched bleed left floating), but in the range mirror.
Sample 4 at ff then still stopped at the release of the power-down line
(414.63 us, naming the OTA's tdrain). A clamp of the pair's common source to
VSS in low-power idle did not move that stop and was not kept. Once the
charging source was stopped in low-power idle (section 49), all 10 samples at
ff finished (commit f17968a), but that change does not touch the OTA, so the
stop is not shown to be fixed. The wake_error_mismatch row runs at ss.

49. Idle power in low-power idle
================================

The idle_lp_power row allows 6 uW at tt. The plan's budget was 0.75 uA of VDD
for the reference, the charging source's cascode bias and the monitor, about
2.5 uW, and about 3 uW of gated logic. Every figure below is from the idle
bench at tt with the gate-level sequencer, the analog side from the DC point
of low-power idle (section 47).

- The OTA, bias_gen and the range mirror's cascode bias powered down as
  planned, M1's gate at VSS and the bleed from the replica (commit 4dceded
  with the idle bench of section 47): 7.33 uW, of which analog 3.65 uW
  (1.11 uA) and logic 3.68 uW. The charging source still ran 250 nA into its
  dump, which the plan's budget left out.
- The charging source stopped in low-power idle: cs_run rises with pd, which
  with both charge switches open leaves the source no path. 6.81 uW, analog
  2.84 uW (0.86 uA) and logic 3.98 uW, because cs_run then ran on the
  free-running clock. WAKE restores the source within 30 ns (wake bench,
  wake_source_us), and the wake rows hold at code 1023.
- Logic: the reset synchroniser and the arming flops, which hold their value
  once armed, got their own clock gate, and cs_run went back to the gated
  clock as the OR of its register and pd. 5.54 uW, analog 2.84 uW and logic
  2.70 uW (commit fe7bef1), within the row. Each flop on the free-running
  clock costs about 0.3 uW at 15 MHz, and seven remain: the trigger and LP
  synchronisers, the edge detector, pd and the awake flag. The awake idle
  power fell from 19.8 uW to 18.5 uW with it.

The analog part that remains is the reference diode (250 nA), the charging
source's cascode bias (250 nA, inside the drawn core), the supply monitor
(about 250 nA) and the replica with the bleed and its copies (about 60 nA).

50. A first drawing of the level shifter
========================================

The level shifter was drawn by a script on the shared layout module in one
row of single-finger PCells: the VDDL inverter in its own well, then the HV
pull-downs, the VDD well with the output inverters and the latch PMOS, and the
force device last, with the latch mirrored about the cell's centre line. The
cell measured 42.5 um by 16.5 um (700.9 um2) with 66.6 fF of wiring, passed
the kit's DRC deck and matched its schematic in LVS, and its own
configuration, with a planted LVS fault, ended SIGNOFF PASS (commits b932948
to af3c9dd). The first drawing failed V1.c1, the Metal1 enclosure of Via1,
three times, where a group of one device had no gap for its rail via. The tap
strip's Metal1 then ran 0.8 um further left to hold it.

Loaded with the heaviest switch gates of the channel at ss (0 C, VDD 3.0 V,
VDDL 1.08 V), the extracted cell switched in 3.32 ns rising and 6.63 ns
falling, against 2.29 and 3.43 ns for the schematic without wire loads. The
falling edge passes through inb, which the minimum VDDL inverter drives into
about 15 fF of track and column.

With every channel bench on that extraction (clean-clone CI of 0407bd9), the
low range's lowest codes moved. The linearity run at ff in the low range
stopped its measurement, because code 1's anodic phase delivered -0.00013 uA
against an ideal -0.047 uA, so none of the linearity rows had a figure, and
asym_balance_low_code_low_range rose from 1.06 to 1.49 LSB at tt (1.45 at ss,
1.32 at ff). At tt on the linearity bench alone, low_code_balance in the low
range was 0.531 LSB against 0.218 LSB with the schematic shifter, and the net
charge of code 1 was 0.320 pC against 0.027 pC. Other rows improved, for
example edge_peak from 1.27 to 1.13 at tt. The steering lines' edges are
slower and less alike on the extracted cell, and at the low range's few
nanoamperes the charge of each phase edge is a large part of a low code's
phase charge. The channel bench at tt also lost a step of the logic bridge
once the edges had moved, until the channel, compliance, linearity and the
model's full-scale decks were given the step guard of section 41.

The drawing was taken out of the channel and of CI again (commit 5d8ab97), so
the channel is as at d4d5757. Drawing the level shifter needs its edges made
fast and alike first, for example a larger VDDL inverter and a shorter inb,
and the low range's edge charge checked on the extraction before the other
blocks are drawn.
