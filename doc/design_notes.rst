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

The rated pulse at tt (doc/pulse.png, ``make pulse``) shows spikes of up to about
1.3 mA lasting tens of nanoseconds at each phase edge, from switch charge and the
steering nodes settling onto OUT. Their net charge is inside the balance figure
of 0.79 %, but they are not yet reduced. Dummy half-switches on the steering
switches and slower steering edges are the next step.

14. Operating point by transient fallback
=========================================

The sign-off run notes that the balance and loop benches reach their operating
point only through ngspice's transient fallback. Gmin and source stepping fail,
and ngspice names the OTA's compensation node (between Rz and Cc) as singular.
That node has a DC path only through the rppd Rz, and M1's gate is clamped in the
safe state, so the OTA output sits at a rail. The loop figures agree with the
helper's block runs, which converged directly, but a clean operating point is not
reached yet. A .nodeset on the OTA output and the compensation node is the next
step.
