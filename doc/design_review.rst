.. --------------------------------------------------------------------------
.. design_review.rst  findings against the channel plan and their cover
.. --------------------------------------------------------------------------

===========================
Channel design review table
===========================

The plan was worked through by reviewers who had only the specification and the
plan, and each fault was shown with a failing case. The table below keeps each
finding, its severity, the fix taken or the reason for none, and the test or run
that covers it. Figures name their run; all are from the schematic.

1. First review
===============

The findings of the first review are listed in the following table.

+-----+------------------------------------------+----------+-------------------------------------------+------------------------------------------------+
| Id  | Failing case                             | Severity | Fix                                       | Covered by                                     |
+=====+==========================================+==========+===========================================+================================================+
| R1  | Idle at 15 MHz: about 50 flip-flops add  | serious  | Clock gated in IDLE with sg13g2_lgcp_1;   | idle bench, idle_power row at tt (signoff sim  |
|     | 19 to 28 uW, invisible through d_cosim   |          | idle bench runs the synthesised sequencer | idle, see the README for the figure)           |
|     |                                          |          | as kit-cell transistors                   |                                                |
+-----+------------------------------------------+----------+-------------------------------------------+------------------------------------------------+
| R2  | A 15 MHz analog clock costs about 400    | serious  | Clock generated in the event domain;      | CI wall time printed by .ci/run; channel deck  |
|     | time points a microsecond                |          | balance ends with ANODIC; linearity with  | CPU per simulated us in the README             |
|     |                                          |          | T_PHASE = 20                              |                                                |
+-----+------------------------------------------+----------+-------------------------------------------+------------------------------------------------+
| R3  | Code 16 after code 1023: the OTA input   | serious  | Reset switch on the OTA input, released   | linearity bench at tt, high range, in both     |
|     | node carries the last level onto C1      |          | only to select, reset again between C1    | code orders: 0.038 LSB (16, 512, 1023, sign-off|
|     |                                          |          | and C2; one dump clock between the loads  | run) and 0.0054 LSB (1023, 512, 16, run once by|
|     |                                          |          |                                           | hand); the reverse low-range run stopped       |
+-----+------------------------------------------+----------+-------------------------------------------+------------------------------------------------+
| R4  | VDD up before VDDL: latches settle on    | serious  | vddl_monitor forces every shifter safe    | startup bench, both ramp orders: 0.042 uA and  |
|     | mismatch and switches turn on            |          | until VDDL is valid; kick capacitor so it | 0.022 uA at tt against 0.47 uA                 |
|     |                                          |          | leads the latches from low VDD            |                                                |
+-----+------------------------------------------+----------+-------------------------------------------+------------------------------------------------+
| R5  | Each phase starts by slewing M1's gate,  | serious  | Every phase edge is a steering edge after | channel bench, pulse_timing: 0.070 us at tt    |
|     | phases about 2.8 us short at ss          |          | SETTLE and GAP                            | (one clock of break-before-make)               |
+-----+------------------------------------------+----------+-------------------------------------------+------------------------------------------------+
| R6  | Budget arithmetic for the source and the | moderate | Budgets restated (1.3 GOhm, 0.5 LSB)      | ctdac_core DC check at ff: 45 GOhm; droop      |
|     | droop                                    |          |                                           | bench at ff: 0.057 mV                          |
+-----+------------------------------------------+----------+-------------------------------------------+------------------------------------------------+
| R7  | Sink cascode gates charged from zero at  | moderate | Sink cascodes biased at all times, output | channel and balance benches                    |
|     | the cathodic edge                        |          | steered to a dump                         |                                                |
+-----+------------------------------------------+----------+-------------------------------------------+------------------------------------------------+
| R8  | Free-running prescaler makes CATHODIC    | moderate | Prescaler restarts at every state entry   | sequencer bench: every state length in clocks  |
|     | and ANODIC differ by up to 0.4 us        |          |                                           | over 43 cases; the planted fault               |
|     |                                          |          |                                           | tests/faults/prescaler_no_restart.patch is     |
|     |                                          |          |                                           | caught (logic_bench row)                       |
+-----+------------------------------------------+----------+-------------------------------------------+------------------------------------------------+
| R9  | Sink sigma 0.7 % at the low full scale   | moderate | Sink sized for 0.35 % at both scales      | balance bench, 10 mismatch samples per range   |
+-----+------------------------------------------+----------+-------------------------------------------+------------------------------------------------+
| R10 | Compliance at ff, 70 C and 3.0 V         | moderate | Headroom budget 0.8 V at 585 uA           | block check at that crossing: 0.49 V source,   |
|     |                                          |          |                                           | 0.41 V sink; compliance bench at ss            |
+-----+------------------------------------------+----------+-------------------------------------------+------------------------------------------------+
| R11 | Reset at the end of CATHODIC leaves the  | moderate | Discharge switch closed in IDLE and under | make reset-discharge                           |
|     | charge on the electrode                  |          | reset                                     | (benches/reset_discharge.sp, outside CI):      |
|     |                                          |          |                                           | RST_N low 50 us into a low-range full-scale    |
|     |                                          |          |                                           | CATHODIC, electrode of 1 kOhm and 10 nF; 50 us |
|     |                                          |          |                                           | later the capacitor holds 2.1 %, 2.9 % and 1.8 |
|     |                                          |          |                                           | % of its 235, 195 and 288 mV at tt, ss and ff. |
|     |                                          |          |                                           | Sequencer bench: safe state 1 ns after RST_N   |
|     |                                          |          |                                           | falls, in every state                          |
+-----+------------------------------------------+----------+-------------------------------------------+------------------------------------------------+
| R12 | LOAD2 right after LOAD1 carries C1's     | moderate | One dump clock (SPACE) between the loads  | linearity and balance benches                  |
|     | level onto C2                            |          |                                           |                                                |
+-----+------------------------------------------+----------+-------------------------------------------+------------------------------------------------+

2. Second review
================

The cases of the second review are listed in the following table. Each was
checked against the design as built.

+-----+------------------------------------------+----------+-------------------------------------------+------------------------------------------------+
| Id  | Failing case                             | Severity | Fix                                       | Covered by                                     |
+=====+==========================================+==========+===========================================+================================================+
| S1  | Code 16 after a long idle: the range     | serious  | SETTLE lengthened from 5 us to 15 us;     | settle bench at tt, code 16 first after power- |
|     | mirror needs 8 to 9 us, so CATHODIC      |          | the hold grows by 10 us, inside the droop | up: 0.008 us; linearity high range at tt       |
|     | starts about 16 LSB low                  |          | budget                                    |                                                |
+-----+------------------------------------------+----------+-------------------------------------------+------------------------------------------------+
| S2  | T_PHASE or T_GAP of 0 has no meaning;    | moderate | T_PHASE = 0 (and CODE = 0) runs RESET and | sequencer bench: T_PHASE, T_GAP and T_DIS of   |
|     | T_GAP = 0 skips the change to C2         |          | DISCHARGE only; T_GAP below 5 runs 5;     | 0, 1, 4, 5 and 255, and CODE of 0, 1, 16, 512  |
|     |                                          |          | T_DIS = 0 runs one DISCHARGE clock        | and 1023 in both ranges                        |
+-----+------------------------------------------+----------+-------------------------------------------+------------------------------------------------+
| S3  | Droop judged without the extracted core  | moderate | Droop bench prints the largest absolute   | droop rows at ff on the extracted core: code   |
|     | and without upward drift                 |          | change, on the extracted core             | 1023 (droop) and code 16 (droop_low_code), in  |
|     |                                          |          |                                           | both configurations                            |
+-----+------------------------------------------+----------+-------------------------------------------+------------------------------------------------+
| S4  | Reset released with TRIG high starts a   | moderate | Edge detector resets high, so a level     | smoke bench case of TRIG held through reset    |
|     | cycle                                    |          | held through reset is not an edge         |                                                |
+-----+------------------------------------------+----------+-------------------------------------------+------------------------------------------------+

3. Review of the first channel and of the steering change
=========================================================

The first channel was read as built, and the steering change that followed was
worked through by a further reviewer with the specification and the plan. The
findings are listed in the following table. Figures are from the schematic, with
ctdac_core simulated from its C-only extraction.

+-----+------------------------------------------+----------+-------------------------------------------+------------------------------------------------+
| Id  | Failing case                             | Severity | Fix                                       | Covered by                                     |
+=====+==========================================+==========+===========================================+================================================+
| F1  | Sign-off run of the first channel: 8 of  | serious  | OUT and RET loaded with the kit's analog  | Sign-off run of this commit: every run         |
|     | 60 balance runs, 2 of 6 linearity runs   |          | pad cell, IREF with a cascoded reference  | finishes (section 2 of the README gives the    |
|     | and the ff settle run stopped with       |          | sink and 2 pF; the bridge gives every     | counts). The stops were reproduced on the 7    |
|     | 'timestep too small' at control edges    |          | control a 60 ns latency, and each control | balance runs and two short cases that had      |
|     |                                          |          | a 20 ps skew from the next, because       | stopped; all finish with the skew              |
|     |                                          |          | coincident bridge breakpoints forced      |                                                |
|     |                                          |          | minimum-size steps (design notes,         |                                                |
|     |                                          |          | sections 15, 16 and 21). The edge-warning |                                                |
|     |                                          |          | bridges and the 1 nA leakage were removed |                                                |
+-----+------------------------------------------+----------+-------------------------------------------+------------------------------------------------+
| F2  | Rated pulse at tt: 1.3 mA spikes at      | serious  | Each path swaps between OUT and a dump    | channel bench, code 1023, high range: peak     |
|     | every edge; the sink output floated and  |          | near mid-supply on one clock edge (design | 1.28, 1.28 and 1.23 times the phase current    |
|     | the mirror output joined OUT from VSS    |          | notes, section 13)                        | and net edge charge at most 0.0022 % of the    |
|     |                                          |          |                                           | phase charge at tt, ss and ff (edge_peak and   |
|     |                                          |          |                                           | edge_charge rows)                              |
+-----+------------------------------------------+----------+-------------------------------------------+------------------------------------------------+
| F3  | Balance and loop benches reached their   | moderate | d63 tied while the x63 group is off; the  | Every whole-channel run log of this commit;    |
|     | operating point only by transient        |          | disabled V-to-I has a defined first stage | the operating point is reached by dynamic gmin |
|     | fallback                                 |          | and a 3 nA bleed (design notes, section   | stepping, never by the transient fallback      |
|     |                                          |          | 14). The plain first Newton attempt still |                                                |
|     |                                          |          | fails at the rppd Rz, so the point is     |                                                |
|     |                                          |          | reached by gmin stepping                  |                                                |
+-----+------------------------------------------+----------+-------------------------------------------+------------------------------------------------+
| F4  | Loop gain from one voltage injection     | moderate | Middlebrook's two injections at the M1    | loop bench, 12 cases at each corner: worst     |
|     | rose again above 30 MHz                  |          | gate (design notes, section 19)           | phase margin 77.3 deg (ff, code 1023, low      |
|     |                                          |          |                                           | range); a 1 mV step at tt rose in 257.4 ns     |
|     |                                          |          |                                           | against 257.7 ns predicted                     |
+-----+------------------------------------------+----------+-------------------------------------------+------------------------------------------------+
| F5  | ss, code 1023, high range: an NMOS dump  | serious  | Every dump switch is a transmission gate  | channel and balance benches at ss: 390.2 uA    |
|     | switch near 1.9 V keeps 1.1 V of drive   |          |                                           | cathodic, 0.066 us phase error, edge peak 1.28 |
|     | and the mirror output rises to VDD in    |          |                                           |                                                |
|     | GAP                                      |          |                                           |                                                |
+-----+------------------------------------------+----------+-------------------------------------------+------------------------------------------------+
| F6  | End of CATHODIC: the idle PMOS stack     | serious  | A bleed into each stack while en is high  | balance_low_code row, code 16 in both ranges:  |
|     | drifts about 1 V during the phase, so    |          | (one mirror unit, a 1/54 sink finger)     | 0.72 %, 0.89 % and 1.41 % at tt, ss and ff     |
|     | start and end edges differ, about 1 % of |          |                                           |                                                |
|     | a code-16 low-range phase                |          |                                           |                                                |
+-----+------------------------------------------+----------+-------------------------------------------+------------------------------------------------+
| F7  | CPU: a global step limit under the       | serious  | Steps of up to 100 ns with the bridge     | channel bench at tt, run beside the previous   |
|     | bridge delay adds plateau steps, and the |          | latency of 60 ns, chosen by measured CPU  | commit: 160 s against 124 s of CPU; CI wall    |
|     | added runs pass the 30-minute CI budget  |          | and by the runs that finish (design       | time in the README                             |
|     |                                          |          | notes, sections 15 and 21)                |                                                |
+-----+------------------------------------------+----------+-------------------------------------------+------------------------------------------------+
| F8  | 47 nA to 585 uA over the corners moves   | moderate | Window restated; the stacks sit 0.4 V to  | balance_low_code row as for F6; channel bench  |
|     | two stacked diodes by about 1 V, so the  |          | 1 V from OUT at code 16, and that edge    | at code 16 during design: 37.7 times the phase |
|     | plan's dump window cannot hold           |          | charge is judged inside the code-16       | current at tt in the high range                |
|     |                                          |          | balance row                               |                                                |
+-----+------------------------------------------+----------+-------------------------------------------+------------------------------------------------+
| F9  | SETTLE draws about 960 uA at tt full     | moderate | Budget restated; the supply current is    | channel bench prints the mean VDD current of   |
|     | scale, twice the budgeted pulse current  |          | given in the datasheet                    | SETTLE and each phase at every corner          |
|     |                                          |          |                                           | (datasheet, section 10)                        |
+-----+------------------------------------------+----------+-------------------------------------------+------------------------------------------------+

4. Review of the signed-off channel and of the low-code change
==============================================================

The signed-off channel was read as built, with two review cases run at codes
below 16, which gave H1 to H6. The change that answers H6, a standing current
through the disabled current path (design notes, section 32), was then given to
one further reviewer with the specification and the plan, who worked start-up
from the disabled state at every code, headroom, the loop's stability in both
states and the logic's sequence through it, which gave K1 to K7. The reviewer
also found no fault in the standing current's presence in every state before
SETTLE, the headroom of the first-stage output, the sink input and the mirror
diode node, the stability of the loop closed on the standing current (feedback
factor about 0.04, crossover near 90 kHz), the swap of the range mirror's
output node on one edge in every state, CODE = 0 and the reset and safe states.
The findings are listed in the following table.

+-----+------------------------------------------+----------+-------------------------------------------+------------------------------------------------+
| Id  | Failing case                             | Severity | Fix                                       | Covered by                                     |
+=====+==========================================+==========+===========================================+================================================+
| H1  | INL at ff from the model: 0.64 LSB       | moderate | V-to-I table of 18 points (codes 0, 1, 2, | model bench at ff: 0.21 LSB against 0.68 LSB   |
|     | against the 0.5 LSB stretch row. The     |          | 4 and 8 from idle, every 25 mV to 0.2 V). | before the cascode (design notes, section 37); |
|     | six-point V-to-I table drew the curve as |          | The bend is M1's impact-ionization        | inl_stretch row in the sign-off run named in   |
|     | straight segments and could not show the |          | current, which bypasses Rf; M1 is         | the README                                     |
|     | bend near 0.15 V                         |          | cascoded (design notes, section 37)       |                                                |
+-----+------------------------------------------+----------+-------------------------------------------+------------------------------------------------+
| H2  | Code 16: the phase edges carry 0.8 to    | moderate | The balance bench prints the edge peak,   | balance_low_code runs; figures at code 16 in   |
|     | 1.5 % of the phase charge, and no bench  |          | each phase's edge charge and the signed   | the README, section 7                          |
|     | printed them                             |          | mismatch. A dump held at OUT's level is   |                                                |
|     |                                          |          | left for later                            |                                                |
+-----+------------------------------------------+----------+-------------------------------------------+------------------------------------------------+
| H3  | Shortest gap at code 16: does the V-to-I | none     | None needed                               | the asymmetric row of a later change runs at   |
|     | settle on C2 after the OTA input reset?  |          |                                           | T_GAP = 5                                      |
+-----+------------------------------------------+----------+-------------------------------------------+------------------------------------------------+
| H4  | bias_gen's comments named a 4u/8u        | minor    | Comments give the 3u/10u reference and    | reading                                        |
|     | reference and 0.5 uA                     |          | about 0.8 uA                              |                                                |
+-----+------------------------------------------+----------+-------------------------------------------+------------------------------------------------+
| H5  | make pulse on a Python without           | moderate | make python-packages installs numpy,      | make python-packages with a virtual            |
|     | matplotlib stopped in its plot           |          | matplotlib and pytest when one is         | environment holding only numpy installed       |
|     |                                          |          | missing; pulse and unit depend on it      | matplotlib 3.11.2 and pytest                   |
+-----+------------------------------------------+----------+-------------------------------------------+------------------------------------------------+
| H6  | Codes below 16 late into CATHODIC: code  | serious  | Standing current through the disabled     | low_code_linearity, low_code_balance,          |
|     | 8 about 8 us, code 4 never at T_PHASE =  |          | path (design notes, section 32): loop     | enable_settling at code 1 and model_low_code   |
|     | 20, tt, high range; the model put 0.5 uA |          | closed on a built-in OTA offset, x63      | rows at tt, ss and ff                          |
|     | at code 1                                |          | gates on the diode node, mirror parked in |                                                |
|     |                                          |          | the sink diode                            |                                                |
+-----+------------------------------------------+----------+-------------------------------------------+------------------------------------------------+
| K1  | With the OTA's offset below the 1.3 mV   | serious  | OTA loads 8 um x 8 um, which halves the   | enable-step bench with 10 fixed-seed samples   |
|     | built-in offset, M1 stays off between    |          | offset (design notes, section 38). Parts  | at ss, code 16, low range, run during design:  |
|     | cycles: 2 of 10 samples at ss, code 16,  |          | beyond about 3 sigma of the new offset    | every sample keeps a standing current of 1.9   |
|     | low range settled in 16.7 and 21.6 us    |          | still start slowly                        | to 22.7 nA and settles in 5.4 to 8.0 us        |
+-----+------------------------------------------+----------+-------------------------------------------+------------------------------------------------+
| K2  | Low-power idle powers the OTA down, so   | serious  | Left to the low-power idle, which must    | Built with the low-power idle (section 7)      |
|     | the standing current is lost and WAKE    |          | hold or rebuild the standing current      |                                                |
|     | must rebuild it                          |          | within WAKE                               |                                                |
+-----+------------------------------------------+----------+-------------------------------------------+------------------------------------------------+
| K3  | Code 1 still falls through a 20 us       | moderate | The net-charge row is set at one LSB over | low_code_balance and model_low_code rows       |
|     | cathodic phase (tt, high range: 1.60 LSB |          | one phase; the model is judged against    |                                                |
|     | at the edge, 1.38 at the end)            |          | the phase average                         |                                                |
+-----+------------------------------------------+----------+-------------------------------------------+------------------------------------------------+
| K4  | Idle power would rise by up to 8 uW if   | minor    | None needed: hi = en and the sampled      | the sequencer's decode (hi is en and the       |
|     | hi stayed high between cycles            |          | RANGE, so it is low outside SETTLE to     | sampled RANGE), read; idle bench at tt, 18.7   |
|     |                                          |          | ANODIC                                    | uW                                             |
+-----+------------------------------------------+----------+-------------------------------------------+------------------------------------------------+
| K5  | T_DIS = 0 could skip DISCHARGE and land  | minor    | None needed: T_DIS = 0 runs one clock of  | sequencer bench, T_DIS = 0 case                |
|     | the end of ANODIC on the sink input      |          | DISCHARGE, with the mirror in its dump    |                                                |
+-----+------------------------------------------+----------+-------------------------------------------+------------------------------------------------+
| K6  | First pulse after power-up: the standing | minor    | The datasheet gives the wait before the   | start-up bench, startup_sink_us: 52, 82 and 52 |
|     | current takes tens of microseconds to    |          | first TRIG                                | us at tt, ss and ff; datasheet, section 5      |
|     | build                                    |          |                                           |                                                |
+-----+------------------------------------------+----------+-------------------------------------------+------------------------------------------------+
| K7  | The anodic swaps use two lines, rm_dump  | minor    | None needed: the same two-line swap as    | edge_peak row at full scale, every corner      |
|     | and rm_out, through separate shifters    |          | before, with a few nanoseconds of overlap |                                                |
|     |                                          |          | that only splits the current              |                                                |
+-----+------------------------------------------+----------+-------------------------------------------+------------------------------------------------+

5. Review of the low-code change as landed
==========================================

The low-code change was read as landed and run against cases that no row
names. The findings that concern CI's CPU, the stops, the faults and the loop
are listed in the following table. L4, L7, W1 and W3 belong to the low-power
idle and are in section 7. W4 and W5 belong to the array, which is not built
yet.

+-----+------------------------------------------+----------+-------------------------------------------+------------------------------------------------+
| Id  | Failing case                             | Severity | Fix                                       | Covered by                                     |
+=====+==========================================+==========+===========================================+================================================+
| L1  | CI on a clean clone of d363ac0: 11202    | serious  | Pads' parallel clamp fingers merged into  | Clean-clone CI of d363ac0 and of 2dd32bb on    |
|     | core-seconds (3.11 core-hours), over the |          | four devices, trapezoidal integration and | one 8-core machine: 7692 and 4252              |
|     | 2.5 core-hour budget before any mode is  |          | longer step limits in the whole-channel   | core-seconds; README, section 8                |
|     | added; a code-16 balance run took 2368   |          | benches, shorter steps only where they    |                                                |
|     | time points and 53 s in a deck of about  |          | measured a difference (design notes,      |                                                |
|     | 450 MOS instances                        |          | section 40); CPU budgeted by cycles in    |                                                |
|     |                                          |          | the README                                |                                                |
+-----+------------------------------------------+----------+-------------------------------------------+------------------------------------------------+
| L2  | T_PHASE = 10, T_GAP = 5, tt: a linearity | serious  | Both stops reproduced with the kit's pad  | make short-phases: 48 runs at T_PHASE = 1, 2,  |
|     | run (codes 3, 5, 6, 11, high range)      |          | and with the merged pad. Newton fails     | 5 and 10, both ranges, tt, ss and ff, every    |
|     | stopped at 29.70 us and a balance run    |          | from one accepted point at every step     | run ended (README, section 9); the balance     |
|     | (code 5, low range) at 29.96 us with     |          | size under gear integration; every        | case at tt, 11.13 % at 0.5 us steps            |
|     | 'Timestep too small'                     |          | whole-channel bench and the model's       |                                                |
|     |                                          |          | V-to-I runs now take trapezoidal          |                                                |
|     |                                          |          | integration, which finishes both (design  |                                                |
|     |                                          |          | notes, section 40). Why gear cannot leave |                                                |
|     |                                          |          | that point is not found                   |                                                |
+-----+------------------------------------------+----------+-------------------------------------------+------------------------------------------------+
| L3  | The planted fault ota_pair_bulk is no    | serious  | A second circuit fault, sink_cascode_gate | [[fault]] entries against the inl row in CI:   |
|     | longer caught (0.898 and 0.681 LSB       |          | (the sink's output cascode gate on the    | sink_cascode_gate 21.6, 24.5 and 19.3 LSB,     |
|     | against the 1 LSB INL row at tt and ss,  |          | diode node), moves the model's INL past   | ota_pair_bulk 0.898, 0.682 and 1.113 LSB at    |
|     | its ff run stopped)                      |          | its row. ota_pair_bulk stays; with the    | tt, ss and ff (clean-clone CI of 2dd32bb)      |
|     |                                          |          | V-to-I runs of the model bench taken by   |                                                |
|     |                                          |          | the trapezoidal rule and ended at their   |                                                |
|     |                                          |          | last window, its copy runs at every       |                                                |
|     |                                          |          | corner and is caught at ff (1.113 LSB).   |                                                |
+-----+------------------------------------------+----------+-------------------------------------------+------------------------------------------------+
| L5  | The loop's worst phase margin fell from  | moderate | Project row phase_margin_mismatch at ff,  | phase_margin_mismatch row: 61.05 degrees worst |
|     | 77.3 to 61.5 degrees at ff with the      |          | code 1023, high range, 10 fixed-seed      | of 10 samples                                  |
|     | larger OTA loads, judged without         |          | samples, at least 55 degrees              |                                                |
|     | mismatch                                 |          |                                           |                                                |
+-----+------------------------------------------+----------+-------------------------------------------+------------------------------------------------+
| L6  | The balance bench refused phases of 10   | minor    | Phase charges taken at any width; the     | tests/test_measure.py at T_PHASE = 1, 2, 5, 10 |
|     | us (cathodic window too short to         |          | edge-charge figures, which need a         | and 11; the code-5 case at T_PHASE = 10 gives  |
|     | average)                                 |          | plateau, are left out with the reason     | its charges (11.13 %)                          |
|     |                                          |          | printed                                   |                                                |
+-----+------------------------------------------+----------+-------------------------------------------+------------------------------------------------+
| W2  | Of a code-16 balance run's 2368 points,  | serious  | Points a cycle and seconds a point by     | README, section 8, budget by cycles            |
|     | the 500 ns step limit accounts for about |          | bench in the README's budget. The points  |                                                |
|     | 550 and each of about 20 control edges   |          | of an edge are set by the truncation      |                                                |
|     | for about 90                             |          | error, which ngspice holds at trtol = 1   |                                                |
|     |                                          |          | with XSPICE devices; loosening it moved   |                                                |
|     |                                          |          | the code-16 balance by up to 0.27 %, so   |                                                |
|     |                                          |          | it is kept                                |                                                |
+-----+------------------------------------------+----------+-------------------------------------------+------------------------------------------------+

6. Review of the signed-off channel and of the plan for modes and trim
======================================================================

Section 10 of the plan (modes, trim, drawn output path, CPU) was given to a
reviewer with the specification and the whole plan, and the signed-off
channel was read and run against two review cases (H1 to H7 and G1 to G5).
The findings that concern whole-clock phases, asymmetric pulses, the trim and
its CPU are listed in the following table. H1 to H6 were answered by earlier
changes. G2 and G4 belong to the low-power idle and are in section 7.

+------+------------------------------------------+----------+-------------------------------------------+------------------------------------------------+
| Id   | Failing case                             | Severity | Fix                                       | Covered by                                     |
+======+==========================================+==========+===========================================+================================================+
| G1   | The trim search as first planned (10     | serious  | Trim search in CI on the high range at tt | Clean-clone CI of 995bdd5: 4322 core-seconds   |
|      | samples, two ranges, four runs of about  |          | only, its untrimmed run with 20 us        | (1.20 core-hours), of which the trim bench 552 |
|      | 410 us each) and 30 asymmetric runs add  |          | phases; the asymmetric row with mismatch  | and the asymmetric rows 276; README, section 8 |
|      | more whole-channel transient than the    |          | samples at tt only and without them at    |                                                |
|      | specification's rows, 2.5 to 4 core-     |          | tt, ss and ff; the low range's trim and   |                                                |
|      | hours, past CI's 120 minutes on two      |          | code 16 as make trim-ranges; the new runs |                                                |
|      | cores                                    |          | priced by cycles in the README's budget   |                                                |
+------+------------------------------------------+----------+-------------------------------------------+------------------------------------------------+
| G2   | LP sampled in IDLE while the clock is    | serious  | Built with the low-power idle (section 7) | Section 7                                      |
|      | gated there, so no register sees it      |          |                                           |                                                |
|      | until the next TRIG                      |          |                                           |                                                |
+------+------------------------------------------+----------+-------------------------------------------+------------------------------------------------+
| G3   | Each phase drove OUT for 15 N - 1        | moderate | CATHODIC and ANODIC each one clock longer | Sequencer bench: drive times checked in all    |
|      | clocks. Symmetric pulses cancel the lost |          | and GAP one clock shorter, so OUT is      | 106 cases; pulse_timing 0.0026 us worst (ff,   |
|      | clock, asymmetric ones do not (CODE 1020 |          | driven for exactly 15 N clocks in each    | 0.069 us before); asym_balance 0.026 % worst   |
|      | for 2 us against CODE_A 255 for 8 us     |          | phase and left for exactly 15 T_GAP       |                                                |
|      | gives 2.6 % more anodic charge)          |          | clocks between them                       |                                                |
+------+------------------------------------------+----------+-------------------------------------------+------------------------------------------------+
| G4   | WAKE of about 20 us is too short for     | moderate | Built with the low-power idle (section 7) | Section 7                                      |
|      | vbnc and casc                            |          |                                           |                                                |
+------+------------------------------------------+----------+-------------------------------------------+------------------------------------------------+
| G5   | TRIM moves the anodic width off its pin  | moderate | The anodic width is defined as 15 T (1 +  | Sequencer bench: TRIM -32, -1, 0, 1 and 31 at  |
|      | (TRIM = -10 at the rated pulse gives     |          | TRIM/1024) clocks to the nearest clock in | T of 1, 10, 100 and 255 in both modes, and     |
|      | 1.07 us against the 1.0 us pulse_timing  |          | the README and datasheet; pulse_timing is | each range's own word; trim bench: every       |
|      | row)                                     |          | judged at TRIM = 0; each trimmed rated    | trimmed width within 0.16 ns of its computed   |
|      |                                          |          | run is checked against the computed width | value                                          |
+------+------------------------------------------+----------+-------------------------------------------+------------------------------------------------+
| H7   | Systematic balance at full scale, no     | moderate | Mismatch split by stage in the balance    | Balance bench at the rated pulse without       |
|      | mismatch, tt: anodic charge 0.353 %      |          | bench (coupling, held levels, V-to-I,     | mismatch: +0.001 %, +0.003 % and -0.008 % at   |
|      | below the cathodic. The 45 fF between C1 |          | path, edges); the coupling removed in the | tt, ss and ff, against -0.353 %, -0.319 % and  |
|      | and C2 lifted C1 by 0.184 % while C2     |          | drawn core by a VSS grid between the      | -0.402 % before; README, section 10            |
|      | loaded, and C1's reset in GAP pulled the |          | units and VSS covers over the row edges;  |                                                |
|      | floating C2 down by about as much again; |          | note 17 corrected. What is left (path     |                                                |
|      | design note 17 called the coupling a     |          | -0.011 % to -0.026 %, held levels +0.015  |                                                |
|      | common gain term                         |          | % to +0.019 %) goes to the trim           |                                                |
+------+------------------------------------------+----------+-------------------------------------------+------------------------------------------------+

7. Low-power idle and the standing current
==========================================

The low-power idle and the standing current that every part keeps were built
against the findings of sections 4 to 6 that concern them. They are listed in
the following table with the runs that cover them. The figures are from the
clean-clone CI of commit f17968a (schematic with the extracted core), except
where a row names another run.

+------+------------------------------------------+----------+-------------------------------------------+------------------------------------------------+
| Id   | Failing case                             | Severity | Fix                                       | Covered by                                     |
+======+==========================================+==========+===========================================+================================================+
| G2   | LP sampled in IDLE while the clock is    | serious  | LP through a two-flop synchroniser on the | Sequencer bench: LP raised and dropped in IDLE |
|      | gated there, so no register sees it      |          | free-running clock, the power-down line   | and during a cycle, and TRIG 1 us after LP     |
|      | until the next TRIG; decoded directly,   |          | registered on that clock and asserted     | falls, where WAKE runs (141 cases, no failure) |
|      | LP falling 1 us before TRIG would skip   |          | only in IDLE, and an awake flag, cleared  |                                                |
|      | WAKE                                     |          | by reset and by the power-down line, that |                                                |
|      |                                          |          | decides WAKE                              |                                                |
+------+------------------------------------------+----------+-------------------------------------------+------------------------------------------------+
| G4   | WAKE of about 20 us is too short for     | moderate | vbnc held at VDD, from which its diode    | wake_settling rows: slowest node 34.0 us at ss |
|      | vbnc and casc                            |          | brings it down faster; the charging       | and 38.4 us at ff, 34.2 us over 10 samples at  |
|      |                                          |          | source's cascode bias stays on; WAKE set  | ss                                             |
|      |                                          |          | to 60 us from the wake bench (design      |                                                |
|      |                                          |          | notes, section 46)                        |                                                |
+------+------------------------------------------+----------+-------------------------------------------+------------------------------------------------+
| K2   | Low-power idle powers the OTA down, so   | serious  | M1's gate is held at VSS in low-power     | wake_settling rows (the standing current read  |
|      | the standing current is lost and WAKE    |          | idle and taken back to the replica of M1  | on M1's source among the nodes); wake_error    |
|      | must rebuild it                          |          | at WAKE, which rebuilds the standing      | rows                                           |
|      |                                          |          | current in about 13 us (design notes,     |                                                |
|      |                                          |          | sections 44 and 46)                       |                                                |
+------+------------------------------------------+----------+-------------------------------------------+------------------------------------------------+
| L4   | The filed low-power idle turned the OTA  | serious  | WAKE before RESET in every cycle from     | wake_error rows at tt, ss and ff, a cycle from |
|      | off, so a cycle from it would start      |          | low-power idle; the wake row at codes 1,  | 300 us of low-power idle against one from the  |
|      | unbiased, and a wake row at codes 16 and |          | 16 and 1023 in both ranges                | awake DC point: at most 0.0004 LSB; code 1,    |
|      | 1023 would not see it                    |          |                                           | low range, 10 samples at ss: at most 0.0003    |
|      |                                          |          |                                           | LSB                                            |
+------+------------------------------------------+----------+-------------------------------------------+------------------------------------------------+
| L7   | Enable step at ss, code 4, low range, 30 | serious  | While disabled the OTA lets go of M1's    | standing_settling row, 30 samples at ss: at    |
|      | fixed-seed samples: 5 settled in 16.2 to |          | gate, which sits on a replica diode of M1 | most 14.91 us, on a part whose offset holds M1 |
|      | 26.0 us and 2 gave about 10.6 nA,        |          | fed from IREF, so the standing current no | off at code 4; standing current 13.6 to 17.4   |
|      | because 7 of 30 lost the standing        |          | longer rests on the offset. A larger      | nA                                             |
|      | current that the built-in offset should  |          | built-in offset was tried and not kept    |                                                |
|      | hold                                     |          | (design notes, section 44)                |                                                |
+------+------------------------------------------+----------+-------------------------------------------+------------------------------------------------+
| W1   | Low-power idle, then code 1 on a part    | serious  | The bleed into the mirror diode comes     | wake bench from that DC point (wake_settling   |
|      | with 1.9 nA of standing current, ss, 0   |          | from the replica and stays on through     | rows); wake_error_mismatch row, code 1, low    |
|      | C: the mirror and sink diodes drift      |          | low-power idle, and the standing current  | range, 10 samples at ss                        |
|      | about 0.3 V and WAKE recharges them at   |          | no longer depends on the part; WAKE set   |                                                |
|      | the part's own current, about 120 us     |          | with samples from the DC point of low-    |                                                |
|      |                                          |          | power idle                                |                                                |
+------+------------------------------------------+----------+-------------------------------------------+------------------------------------------------+
| W3   | LP and TRIG raised on one clock on an    | moderate | The power-down line is registered from    | Sequencer bench: LP raised from three clocks   |
|      | awake channel: the cycle skips WAKE      |          | LP, IDLE and not start, and the awake     | before to three after TRIG's synchronised      |
|      | while the power-down line pulses for one |          | flag is cleared on the edge at which it   | edge; planted fault awake_flag_late.patch      |
|      | clock                                    |          | rises                                     | (flag cleared a clock late) caught by the      |
|      |                                          |          |                                           | logic_bench row                                |
+------+------------------------------------------+----------+-------------------------------------------+------------------------------------------------+
