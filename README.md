<!-- ------------------------------------------------------------------------
     README.md  elara-stim channel datasheet and set-up
     ------------------------------------------------------------------------ -->

# elara-stim

elara-stim is a single-channel biphasic current stimulator for an implantable
vagus-nerve chip in IHP SG13G2. Its amplitude is set with 10 bits by
capacitor-charge time-to-current conversion. A 250 nA reference charges a 25 pF
hold capacitor for CODE periods of the 15 MHz clock (0.667 mV a code), a feedback
V-to-I converter copies the held voltage across a 100 kOhm rppd resistor, and a
range mirror scales the result by 7 or 70, for full scales of 47.7 uA and 477 uA.
Two hold capacitors set the cathodic and anodic levels before the pulse starts,
and every phase edge moves an already settled current between a dump and the
electrode.

## 1. Block diagram

The blocks and their signal flow are shown below.

```
 IREF ─►[ctdac_core]──vhold──►[vi_converter]──id──►[range_mirror]──┬──► OUT ◄──[output_stage]
         250 nA cascode        OTA + M1 + Rf        x7 / x70        └─► sink_in ─► cascoded 1:1 sink,
         C1, C2 (25 pF)        (100 kOhm rppd)      steering                       dumps, discharge ─► RET
              ▲                      ▲                   ▲                               ▲
              └─────── level_shifter x 17 (VDDL → VDD) ◄── vddl_monitor (safe state) ────┘
                                     ▲
 CLK, RST_N, TRIG, LP, CODE, RANGE, T_*, ASYM, CODE_A, TRIM_* ─►[sequencer]  (SystemVerilog, d_cosim in ngspice)
```

## 2. Results

The datasheet, [doc/datasheet.rst](doc/datasheet.rst), gives every row of the
specification and of the project at tt, ss and ff with the view it comes from,
and the curves of the channel. Its figures come from `bash .ci/run` on a clean
clone of commit 0ce9456. Every row was met but one (46 of 47 items of stim, in
217 bench runs, every run with its figures), every planted fault was caught
(6 of 6), and stim ended SIGNOFF OPEN: the open row, the low range's
asymmetric pulse at the lowest codes, stands in signoff/pending with its
figures after three recorded attempts (section 10). The drawn core's own
configuration, `signoff run signoff/ctdac_core.toml`, ended SIGNOFF PASS in
the same run. The whole `bash .ci/run` took 1154 s on 8 cores and 5682
core-seconds (1.58 core-hours, against a budget of 2.5). The clean-clone CI of
the commit before it, f17968a, which the other sections cite, gave the same
figure for every row, but one run of a stretch row, the settle bench at ss,
gave none there, because the logic bridge cut a step back at its first
ANODIC edge. That bench now places time points around every state change, as
the balance bench does (section 7), and measured 0.0065 us at ss in 0ce9456.
A clean-clone CI of a968fdc, with the same circuits, benches and RTL and the
layout script's helpers moved into scripts/layout_kit.py, gave the same value
in every line of spec/values.csv. It took 1525 s and 7640 core-seconds (2.12
core-hours), each bench about 40 % longer than in the run of 0ce9456, and its
first three minutes ran beside the end of another CI on the same machine. The transistor rows are from the schematic with ctdac_core
simulated from its C-only extraction, the idle bench runs the synthesised
sequencer as kit-cell transistors, the linearity rows come from the real-number
model, and the slack rows from the routed sequencer.

## 3. Tools

The project needs `signoff`, the sign-off command installed on this machine.
Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN
means that every failing item is on the pending list. The other tools are
ngspice 45 with XSPICE, Verilator (through ngspice's vlnggen), Icarus Verilog,
Yosys, KLayout with the kit's PCells, Magic and Netgen (which signoff runs for
extraction and LVS), OpenROAD-flow-scripts under $FLOW_HOME with its
ihp-sg13g2 platform, the IHP SG13G2 kit under $PDK_ROOT, GNU make, and Python 3
with numpy, matplotlib and pytest from PyPI.

The channel benches run the sequencer RTL through d_cosim built with Verilator,
not Icarus. The Icarus bridge reports an error each time ngspice rejects a time
step after the logic has advanced, and any error voids a sign-off run. Icarus
runs the RTL tests and the sequencer bench, and Verilator also runs the model
over every code for the model bench.

## 4. Set-up and use

Two commands do all the set-up. The main job simulates the rated pulse at the
typical corner and writes doc/pulse.png:

```
make pulse
```

The tests install what they use, build everything from source (the sequencer,
its gate-level netlist and the drawn core) and run the test command `make check`
(unit tests, then `signoff run` on signoff/stim.toml and signoff/ctdac_core.toml):

```
bash .ci/run
```

While designing, one bench runs at one corner with
`make bench BENCH=loop CORNER=ss`. `make layout` draws ctdac_core into
build/gds/ctdac_core.gds and doc/ctdac_core.png, and `make crossings` runs the
block benches at the crossings of the ranges (doc/crossings.rst).
`make model-params` runs the model bench at tt and copies its parameter file to
rtl/stim_model_tt.params, which the sequencer bench reads. After `make signoff`,
`python3 scripts/plot_datasheet.py` redraws the datasheet's curves and tables
from build/signoff/stim, and `python3 scripts/cpu_by_bench.py
build/signoff/stim/spec` prints its core-seconds by bench. `make transfer-low`
simulates codes 0 to 32 in both ranges at every corner and draws
doc/transfer_low.png, and `make short-phases` runs the linearity bench at
phases of 1 to 10 us (section 9), and `make trim-ranges` the trim bench in
both ranges with code 16 (section 10). `make pads` writes the merged pad cell of
the benches from the kit's netlist. `make python-packages` installs numpy,
matplotlib and pytest where one is missing, and the main job and the tests
depend on it.

![Rated biphasic pulse at tt](doc/pulse.png)

## 5. Ports

The ports of stim_channel are listed in the following table.

| Port | Domain | Function |
| --- | --- | --- |
| VDD, VSS | analog | 3.0 V to 3.6 V supply and ground |
| VDDL | logic | 1.08 V to 1.32 V supply |
| IREF | analog | 250 nA drawn out of the pin by the reference, one PMOS VGS below VDD |
| OUT | analog | stimulating electrode |
| RET | analog | return electrode, held at VDD/2 |
| CLK | logic | 15 MHz clock |
| RST_N | logic | asynchronous reset, active low |
| TRIG | logic | a rising edge in IDLE starts one cycle, two to three clocks later |
| LP | logic | 1: low-power idle, in which IDLE powers the bias down and the next cycle starts with WAKE; 0: the bias stays on between cycles |
| CODE[9:0] | logic | amplitude code, sampled when BUSY rises |
| RANGE | logic | 0 for x7, 1 for x70, sampled when BUSY rises |
| T_PHASE[7:0] | logic | cathodic and anodic width in us, sampled when BUSY rises |
| T_GAP[7:0] | logic | interphase width in us, 5 or more (a smaller value runs 5) |
| T_DIS[7:0] | logic | discharge time in us before BUSY falls |
| ASYM | logic | 0: CODE sets both phases and T_PHASE both widths; 1: CODE_A sets the anodic level and T_ANODIC its width |
| CODE_A[9:0] | logic | anodic amplitude code with ASYM = 1; 0 leaves out the anodic phase |
| T_ANODIC[7:0] | logic | anodic width in us with ASYM = 1; 0 leaves out the anodic phase |
| TRIM_LOW[5:0], TRIM_HIGH[5:0] | logic | trim word of the low and of the high range, two's complement, -32 to 31: the anodic phase lasts 15 T (1 + TRIM/1024) clocks, to the nearest clock (halves up), TRIM being the word of the range and T being T_ANODIC with ASYM = 1 and T_PHASE otherwise |
| BUSY | logic | high from the start of a cycle to the end of DISCHARGE |

TRIG passes a two-flop synchroniser, and the settings are sampled on the clock
edge at which BUSY rises, so they must be held from TRIG until then. A change
while BUSY is high takes effect in the next cycle.

LP passes its own two-flop synchroniser on the free-running clock, and the
power-down line that it drives is registered on that clock. It rises three
clocks after LP, only in IDLE and never on the clock edge that starts a cycle,
and it falls when the cycle starts. LP may be changed at any time, and a
change during a cycle takes effect in the IDLE that follows it.

With ASYM = 1, CODE_A = 0 or T_ANODIC = 0 gives a cathodic phase with passive
recovery: LOAD1, SETTLE, CATHODIC, GAP and DISCHARGE, with C2 held in reset and
never selected. The trim words are meant to come from fuses and stay static.
Each range has its own, because the words found on the same samples differ
by up to two steps between the ranges (section 10). TRIM moves the
anodic width off its pin by design, by T/1024 a step to the nearest clock, so
its resolution is one anodic clock (0.067 % at 100 us, 0.67 % at 10 us), and
at T = 1 every word gives 15 clocks. The pulse_timing row is judged at TRIM = 0.

## 6. Sequence

One cycle is listed in the following table. Timed states count a 1 MHz tick from
a divide-by-15 prescaler that restarts at every state entry, the phase states
add or drop the one clock given, and the clock is gated in IDLE.

| State | Length | Action |
| --- | --- | --- |
| WAKE | 60 us, only when the awake flag is clear | BUSY high, every other line as in IDLE, bias released from low-power idle |
| RESET | 1 us | C1, C2 and the OTA input reset, source to dump |
| LOAD1 | CODE clocks | source into C1 |
| SPACE | 1 clock | source to dump |
| LOAD2 | CODE clocks, CODE_A with ASYM = 1 | source into C2 |
| SETTLE | 15 us | OTA input released, C1 selected a clock later, V-to-I on, sink to its dump |
| CATHODIC | T_PHASE us and 1 clock | sink moved from its dump onto OUT on the second clock, for exactly 15 T_PHASE clocks |
| GAP | T_GAP us less 1 clock | sink moved back to its dump and the range mirror into its own dump on the first clock, OTA input reset for a clock, C2 selected |
| ANODIC | 15 T (1 + TRIM/1024) clocks and 1 clock | range mirror moved from its dump onto OUT on the second clock |
| DISCHARGE | T_DIS us (one clock for 0) | V-to-I off, range mirror back in its dump, discharge switch closed |
| IDLE | until TRIG | safe state, discharge switch closed; with LP, bias powered down and source stopped |

Each current path reaches OUT on the second clock of its phase state, so
CATHODIC and ANODIC each run one clock past their width and GAP one clock
short of its own. OUT is then driven for exactly 15 T_PHASE clocks, by
neither path for exactly 15 T_GAP clocks, and again for the anodic width,
so an asymmetric pulse keeps its charge ratio. The anodic width is summed one
step a clock from the start of the cycle, T steps of 15 (1024 + TRIM)/1024,
in place of a multiplier.

Outside GAP, ANODIC and DISCHARGE the range mirror runs into the sink diode,
which is also its path in reset and in the safe state. While the V-to-I is off,
the OTA lets go of M1's gate, which then sits on a replica diode of M1 fed from
IREF, so M1 carries a standing current of about 13 nA (2 LSB of I1) whatever
the OTA's offset, and the mirror and the sink diode carry it too. At SETTLE
the OTA takes the gate over from its working level, and every node of the
current path moves from that standing level to the code's level, so every code
from 1 to 1023 has settled by the cathodic edge with SETTLE at 15 us for every
code (design notes, sections 32 and 44).

An awake flag, cleared by reset and by the power-down line and set at the end
of WAKE, decides whether a cycle starts with WAKE. The first cycle after reset
therefore waits 60 us, in which the standing current builds up after power-up,
and so does every cycle after a low-power idle, whatever LP reads at TRIG.
From the rising edge of TRIG to the start of CATHODIC a cycle takes
3 + 15 + CODE + 1 + CODE2 + 225 clocks, CODE2 being the code of LOAD2, and
900 clocks more with WAKE: 2290 and 3190 clocks (152.7 us and 212.7 us) for
the rated pulse.

CODE = 0 or T_PHASE = 0 runs RESET and DISCHARGE only, so no current reaches OUT.
RST_N low at any time returns to IDLE with the discharge switch closed, and a
TRIG held high through reset does not start a cycle.

## 7. Benches

Each bench is a plain ngspice deck in benches/, and the whole-channel decks write
their waveforms for scripts/measure.py, which has its own tests. The
decks built on benches/channel_rig.inc (channel, balance, linearity,
compliance, settle, wake_cycle, reset_discharge and transfer_low) join OUT and
RET each to the pad terminal of the kit's analog pad, sg13g2_IOPadAnalog, not to
padres, whose series resistor would carry the output current and lower the
compliance. The pad's parallel clamp fingers are merged into four devices
(`make pads`, held to the kit's cell by tests/test_pad_merge.py). These decks
feed IREF from a cascoded reference sink through 2 pF; the idle and start-up
decks load OUT and RET with the 1 kOhm alone and feed IREF from a current
source. The logic bridge gives every control one 60 ns clock-to-output
latency and a skew of 20 ps from the next (design notes, sections 15 and 21).
Every phase window is taken from the sequencer's own steering lines (sk_out for
the sink, rm_out for the range mirror), and every deck takes the length of a
cycle from benches/cycle_timing.inc.

The whole-channel decks use trapezoidal integration, with steps of up to 2 us
in the balance bench, 200 ns in the linearity bench, 0.5 us in the settling
bench and 1 us in the channel and compliance benches. At short phases the
balance and linearity benches take steps of T_PHASE/20 and T_PHASE/100, down
to 50 ns. The balance, settle and wake-cycle benches also place time points every 50 ns
around each state change of the sequencer (benches/step_guard.inc), so that the logic
bridge never has to cut a step back and run ahead of the analog time, and the
measurement script fails any run whose log shows that it did (design notes,
sections 40 and 41). Every transient bench uses the KLU solver except the loop
and start-up benches (design notes, section 29).

The linearity bench runs codes 1, 2, 4, 8, 16, 512 and 1023 with T_PHASE = 20
in one run for each range and corner. Besides the endpoint error at code 512,
it gives the low-code rows, which are the project's own. low_code_linearity is
the largest error of codes 1, 2, 4 and 8 against the line through codes 16 and
1023, each averaged over its whole phase, edges included. low_code_balance is
the largest net charge of one cycle at codes 1, 4 and 8 (anodic less
cathodic, each phase with its edges) against one LSB of current for one phase
(0.93 pC in the low range, 9.3 pC in the high range). The enable-step bench
gives the settling after the V-to-I is enabled at codes 1, 16 and 1023 at ss,
and the model bench compares the model with the transistors at codes 1, 4 and
8 (model_low_code). The worst figures of the sign-off run of section 2 are
given in the following table (schematic with the extracted core, and the model
against it).

| Row | Limit | tt | ss | ff |
| --- | --- | --- | --- | --- |
| low_code_linearity | 1 LSB | 0.251 | 0.293 | 0.270 |
| low_code_balance | 1 LSB | 0.232 | 0.330 | 0.076 |
| enable_settling, codes 1, 16, 1023 | 15 us | | 8.44 | |
| model_low_code | 0.5 LSB | 0.045 | 0.058 | 0.040 |

The balance bench prints, beside the mismatch, its sign (anodic less cathodic),
the largest OUT current near any phase edge and the net charge that the edges
of each phase add, in percent of that phase's charge. It takes each phase's
charge at any width from 1 us. The edge charge is taken against the phase's
plateau, which needs a phase longer than 10 us, so a shorter phase leaves it
out and the script says why. At code 16 (rated pulse,
no mismatch, same run) they are listed in the following table. The dumps sit
0.4 V to 1 V from OUT at code 16, so the low range's edges carry up to 1 % of
its phase charge.

| Corner, range | Mismatch, signed | Edge peak | Cathodic edge charge | Anodic edge charge |
| --- | --- | --- | --- | --- |
| tt, low | -0.42 % | 284 uA | 0.84 % | 0.51 % |
| tt, high | -0.51 % | 251 uA | 0.072 % | 0.047 % |
| ss, low | -0.15 % | 152 uA | 0.55 % | 0.15 % |
| ss, high | -0.30 % | 110 uA | 0.029 % | 0.006 % |
| ff, low | -1.07 % | 411 uA | 1.04 % | 0.86 % |
| ff, high | -0.79 % | 394 uA | 0.099 % | 0.085 % |

The asymmetric and trim rows run on the balance bench and on the trim bench
(`trim`, scripts/trim_bench.py), and droop_longest_hold on the droop bench with
C2 left floating for 525 us before its select and held 255 us after it. The
balance bench also splits the signed mismatch of each run into the stages of
the current path. All of them are described with their figures in section 10.

Four benches cover the low-power idle and the standing current, with their
figures in section 11. The enable-step bench prints the standing current before
en beside each settling time (standing_settling, 30 samples at ss), and it
takes a run as settled only when M1's gate also moves by less than 1 mV over
its last 5 us. The wake bench (benches/wake.sp) starts the analog channel from
the DC point of low-power idle, releases the power-down line and times each
bias node to 1 % of its final value. The wake-cycle bench
(benches/wake_cycle.sp) runs a cycle from the DC point of the awake channel,
then 300 us of low-power idle and a cycle with WAKE, and compares their
cathodic currents. The idle bench runs with LP set or not.

The model bench (`model`, scripts/model_bench.py) runs at each corner inside
the sign-off. It simulates the blocks through the configuration's own netlist
(benches/model: charging current, leakage and capacitance, pedestal, the V-to-I
transfer through the select switch at 18 held voltages, codes 0, 1, 2, 4 and 8
among them and every 25 mV up to 0.2 V, and the range, sink and anodic ratios
against current), writes the parameter file of rtl/stim_model.sv, runs the
model with the sequencer RTL over every code from 16 to 1023 at the rated
pulse, and compares the model with whole-channel runs at full scale and at
codes 1, 4 and 8. It runs three ngspice processes at a time.

The sequencer bench (`sequencer`, scripts/sequencer_bench.sh) runs the
self-checking testbench tests/cases/sequencer_tb.sv around the model in Icarus
(141 cases, every state length, steering order, sampled settings and output
level, the time OUT is driven in each phase and between them, ASYM, CODE_A 0
to 1023, T_ANODIC 0 to 255, TRIM -32 to 31 at T of 1, 10, 100 and 255
against round(15 T (1 + TRIM/1024)) computed in the testbench, and LP: raised
at every clock from three before to three after TRIG's synchronised edge,
raised and dropped in IDLE and during a cycle, TRIG 1 us after LP falls, TRIG
and RST_N during WAKE, and LP with ASYM and the extreme trim words). The
testbench keeps its own copy of the awake flag, fails any cycle that skips
WAKE with the flag clear or runs it with the flag set, and fails pd high in a
clock with BUSY. It also runs the reset test tests/cases/sequencer_reset_tb.sv,
in about 7 s. The
flow bench (`sequencer_flow`, scripts/sequencer_flow.sh) places and routes the
sequencer with the stock OpenROAD flow for ihp-sg13g2 (flow/sequencer: 15 MHz
clock, CORNERS = slow fast, a 5 % derate) on four threads, and prints the worst
setup and hold slack at each corner and the count of detailed-route
violations.

## 8. CPU time

`.ci/run` prints the core-seconds of each bench after the sign-off
(scripts/cpu_by_bench.py) and the CPU time of the whole run beside its wall
time, against a budget of 2.5 core-hours, so that CI lands within its
120 minutes on a machine of two cores. The clean-clone CI of commit d363ac0
and that of 2dd32bb ran on the same 8-core machine with nothing beside them.
Their figures are given in the following table.

| Bench | Runs, d363ac0 / 2dd32bb / 995bdd5 / f17968a | d363ac0, core-s | 2dd32bb, core-s | 995bdd5, core-s | f17968a, core-s |
| --- | --- | --- | --- | --- | --- |
| balance | 66 / 66 / 85 / 85 | 2740 | 1186 | 1254 | 1223 |
| trim | - / - / 10 / 10 |  |  | 552 | 555 |
| linearity | 6 / 6 / 6 / 6 | 1411 | 695 | 558 | 462 |
| model | 3 / 3 / 3 / 3 | 1126 | 509 | 383 | 391 |
| idle | 1 / 1 / 1 / 2 | 478 | 311 | 398 | 875 |
| sequencer_flow | 1 / 1 / 1 / 1 | 308 | 196 | 199 | 241 |
| settle | 3 / 3 / 3 / 3 | 372 | 127 | 89 | 94 |
| startup | 3 / 3 / 3 / 3 | 249 | 73 | 50 | 55 |
| channel | 3 / 3 / 3 / 3 | 258 | 77 | 59 | 52 |
| enable_step | 3 / 3 / 3 / 33 | 35 | 28 | 18 | 192 |
| loop | 12 / 22 / 22 / 22 | 21 | 26 | 21 | 22 |
| compliance | 1 / 1 / 1 / 1 | 81 | 18 | 11 | 12 |
| droop | 2 / 2 / 4 / 4 | 31 | 13 | 23 | 16 |
| sequencer | 1 / 1 / 1 / 1 | 5 | 4 | 5 | 10 |
| wake_cycle | - / - / - / 28 | | | | 524 |
| wake | - / - / - / 12 | | | | 55 |
| benches in all | 105 / 115 / 146 / 217 | 7114 | 3264 | 3619 | 4778 |
| whole run, as .ci/run prints it | | 7692 (2.14 core-hours, 1221 s wall) | 4252 (1.18 core-hours, 733 s wall) | 4322 (1.20 core-hours, 765 s wall) | 5574 (1.55 core-hours, 1122 s wall) |

The clean-clone CI of 995bdd5 adds the asymmetric rows, the trim bench and
the longest hold, and ran on the same machine with nothing beside it. That of
f17968a adds the low-power idle and the standing current: the wake and
wake-cycle benches, 30 enable-step samples at ss and a second idle run, and
WAKE at the start of every bench's first cycle. The idle bench now runs 4 us
in both of its runs, and its low-power run, about 440 s of one core, is the
last to finish, which sets the wall time. A first
clean-clone CI of fc846fc, the same benches without the trim word per range,
ran beside other simulations on that machine and took 6085 core-seconds, so
this machine's figure for one run can move by a third with its load. The other
CPU of the run is the unit tests, the builds, the drawn core's
configuration and the planted faults, two of which run the model bench at
every corner. The phase_margin_mismatch row and the sink_cascode_gate fault
are new in this change, and take about 10 and about 500 core-seconds.
Core-seconds by bench are wall times of single-thread runs, except the model
bench, which gives its own CPU (cpu_s). CPU on this machine varies from run to
run: two earlier clean-clone CIs of this change, 3a421ee and 3a0a467, whose
benches differ from 2dd32bb only in the model's V-to-I runs, took 5023 and
5247 core-seconds. Today's rows thus take 0.49 to 0.62 of the CPU of d363ac0 on
this machine, and the whole run 1.18 to 1.46 core-hours, within the aim of
1.5 core-hours for today's rows and the budget of 2.5. The review measured
11202 core-seconds for d363ac0 on another machine.

A whole-channel run costs device evaluations, that is Newton iterations
times devices, and nearly all of its time points come at control edges, not
from its length (design notes, section 40). One run of each bench was
profiled with ngspice's `rusage all`, from the decks of the CI of d363ac0 and
of 3a421ee (the decks of 2dd32bb for every bench listed) at the corner named,
eleven runs eight at a time on the same machine. The results are given in the
following table as before / after. The droop deck runs no control section, so
ngspice prints no counts for it, and the loop bench is an AC analysis.

| Bench | Run | Points | Rejected | Iterations | CPU, s |
| --- | --- | --- | --- | --- | --- |
| balance | tt, code 16, high range | 2368 / 1441 | 456 / 307 | 7627 / 5260 | 33.97 / 18.04 |
| balance | tt, code 1023, high range, sample 1 | 2818 / 1581 | 508 / 314 | 8726 / 5572 | 37.04 / 16.78 |
| channel | tt | 6354 / 1895 | 520 / 343 | 15978 / 6324 | 56.62 / 18.25 |
| compliance | ss | 6048 / 1909 | 529 / 356 | 15216 / 6487 | 55.64 / 19.98 |
| linearity | tt, high range | 17223 / 13062 | 3514 / 2332 | 56854 / 44296 | 183.35 / 114.92 |
| settle | tt | 5863 / 2885 | 874 / 569 | 17364 / 10226 | 59.33 / 33.04 |
| startup | tt | 3263 / 1113 | 91 / 187 | 7765 / 3307 | 50.27 / 19.43 |
| enable_step | ss, code 1023 | 801 / 801 | 110 / 110 | 2290 / 2290 | 9.95 / 9.25 |
| droop | ff, code 1023 | - / - | - / - | - / - | 11.03 / 4.42 |
| idle | tt | 1457 / 1457 | 3 / 3 | 5608 / 5608 | 301.11 / 280.65 |
| loop | tt, code 1023, high range | 0 / 0 | 0 / 0 | 0 / 0 | 1.08 / 1.68 |

Each whole-channel deck holds the MOS instances listed in the following
table. The kit's pad cell loads OUT and RET with 60 clamp fingers each, all
off, and the merged copy writes them as four devices with the same total
size (design notes, section 40). The idle bench adds the synthesised
sequencer, 4992 MOS instances of kit cells, and has no pads or logic buffers.

| Block | Instances | MOS each | MOS, d363ac0 | MOS now |
| --- | --- | --- | --- | --- |
| level_shifter | 16 | 11 | 176 | 176 |
| sg13g2_buf_1, logic outputs | 17 | 4 | 68 | 68 |
| sg13g2_IOPadAnalog, OUT and RET | 2 | 60, merged 4 | 120 | 8 |
| ctdac_core, extracted | 1 | 25 | 25 | 25 |
| range_mirror | 1 | 22 | 22 | 22 |
| output_stage | 1 | 13 | 13 | 13 |
| vi_converter | 1 | 13 | 13 | 13 |
| vddl_monitor | 1 | 7 | 7 | 7 |
| bias_gen | 1 | 2 | 2 | 2 |
| reference sink of the bench | 1 | 3 | 3 | 3 |
| Total | | | 449 | 337 |

CPU is budgeted by cycles, so that a later mode can be priced before it
lands. The budget of the rows is given in the following table, from the
profile above and the CI of 2dd32bb, with the new rows from the CIs of 995bdd5
and f17968a. The points of the new runs are the time points that ngspice
reports in each run's log. A new whole-channel cycle costs about
1500 time points at about 0.011 s a point, about 17 core-seconds on this
machine, for each corner, sample and setting that its row runs.

| Bench | Runs in CI | Cycles a run | Points a cycle | Seconds a point | Core-seconds in CI |
| --- | --- | --- | --- | --- | --- |
| balance | 66: 10 samples and code 16, two ranges, three corners | 1 | 1440 to 1580 | 0.011 to 0.013 | 1186 |
| linearity | 6: two ranges, three corners | 7 | 1870 | 0.0088 | 695 |
| settle | 3 | 2 | 1440 | 0.011 | 127 |
| channel | 3 | 1 | 1900 | 0.0096 | 77 |
| compliance | 1 | 1, with the sweeps of OUT | 1910 | 0.010 | 18 |
| startup | 3 | supply ramps, no cycle | 1110 a run | 0.017 | 73 |
| enable_step | 3 | enable step, no cycle | 800 a run | 0.012 | 28 |
| idle | 1 | idle with the gate-level sequencer | 1460 a run | 0.19 | 311 |
| model | 3, and 6 more in the two faults on the inl row | block benches, a full-scale cycle and three low-code cycles | | | 509 |
| balance, asym_balance rows | 13: three corners, and 10 samples at tt | 1 | 1700 | 0.0089 | 196 (995bdd5) |
| balance, asym_balance_low_code rows | 6: two ranges, three corners | 1 | 1520 | 0.0088 | 80 (995bdd5) |
| trim | 10 samples at tt | 4: a search cycle and three rated cycles | 1820 | 0.0075 | 552 (995bdd5) |
| droop, droop_longest_hold | 2 at ff | C2 held 790 us, no cycle | | | 10 (995bdd5) |
| wake_cycle, wake_error rows | 28: codes 1, 16 and 1023, two ranges, three corners, and 10 samples at ss | 2, with 300 us of low-power idle between | 1400 | 0.0067 | 524 (f17968a) |
| wake, wake_settling rows | 12: ss and ff, and 10 samples at ss | release of the power-down line, no cycle | 680 a run | 0.0067 | 55 (f17968a) |
| enable_step, standing_settling | 30 samples at ss | enable step, no cycle | 640 a run | 0.009 | about 175 (f17968a) |
| idle, idle_lp_power | 1 at tt | 4 us of low-power idle with the gate-level sequencer | 1940 a run | 0.22 | about 440 (f17968a) |

Every row's worst figure in the four CI runs above is given in the following
table, from their spec/values.csv (schematic with the extracted core, and the
model). Between d363ac0 and 2dd32bb no figure moved by more than a tenth of
its margin. Between 2dd32bb and 995bdd5 the phases became whole clocks
(pulse_timing), the hold capacitors lost their coupling (charge_balance and
balance_low_code), and the select dummies and the wiring grid moved the full
scale by -0.6 %. The new rows of 995bdd5 are listed in section 10. Between
995bdd5 and f17968a the disabled V-to-I took its standing current from a
replica of M1, and the devices added before the V-to-I moved the mismatch
draws of every sample. low_code_linearity rose from 0.147 to 0.293 LSB (ss,
low range), and charge_balance's worst sample moved from ss to ff. The rows of
the low-power idle are listed in section 11.

| Row | Limit | d363ac0 | 2dd32bb | 995bdd5 | f17968a |
| --- | --- | --- | --- | --- | --- |
| pulse_typical | 453.5 to 501.3 uA | 469.9 (tt) | 469.8 (tt) | 466.8 (tt) | 466.8 (tt) |
| pulse_corners | 350 to 650 uA | 390.2 (ss) | 390.2 (ss) | 387.8 (ss) | 387.8 (ss) |
| pulse_timing | at most 1.0 us | 0.06925 (ff) | 0.06925 (ff) | 0.002588 (ff) | 0.002588 (ff) |
| endpoint_linearity | at most 2.0 LSB | 0.8841 (ff high_range=0) | 0.8835 (ff high_range=0) | 0.8841 (ff high_range=0) | 0.8838 (ff high_range=0) |
| droop | at most 0.667 mV | 0.05578 (ff) | 0.05504 (ff) | 0.05465 (ff) | 0.0546 (ff) |
| charge_balance | at most 2.0 % | 0.7939 (ff high_range=0 sample 3) | 0.8482 (ff high_range=0 sample 7) | 0.5122 (ss high_range=0 sample 2) | 0.6542 (ff high_range=0 sample 7) |
| compliance_cathodic | at least 2.2 V | 2.651 (ss) | 2.647 (ss) | 2.647 (ss) | 2.647 (ss) |
| compliance_anodic | at least 2.2 V | 2.612 (ss) | 2.615 (ss) | 2.622 (ss) | 2.622 (ss) |
| idle_power | at most 40 uW | 18.7 (tt) | 18.7 (tt) | 18.84 (tt) | 18.53 (tt) |
| phase_margin | at least 55 deg | 61.45 (ff code=1023 high_range=1) | 61.45 (ff code=1023 high_range=1) | 61.45 (ff code=1023 high_range=1) | 61.54 (ff code=1023 high_range=1) |
| power_up | at most 0.47 uA | 0.06302 (ss) | 0.06192 (ss) | 0.06219 (ss) | 0.06227 (ss) |
| settling | at most 5 us | 0.006828 (tt) | 0.007333 (ff) | 0.007483 (ff) | 0.00842 (ff), CI of 0ce9456 (section 2) |
| inl | at most 1.0 LSB | 0.2079 (ff) | 0.2081 (ff) | 0.2129 (ff) | 0.2126 (ff) |
| dnl | at most 0.5 LSB | 0.007 (ff) | 0.007 (ff) | 0.0071 (ff) | 0.0072 (ff) |
| inl_stretch | at most 0.5 LSB | 0.2079 (ff) | 0.2081 (ff) | 0.2129 (ff) | 0.2126 (ff) |
| model_agreement | at most 1.0 % | 0.0013 (ss) | 0.0013 (ff) | 0.001 (ss) | 0.0019 (ss) |
| logic_bench | at most 0 | 0 (tt) | 0 (tt) | 0 (tt) | 0 (tt) |
| logic_reset | at most 0 | 0 (tt) | 0 (tt) | 0 (tt) | 0 (tt) |
| setup_slack_slow | at least 0 ns | 50.27 (tt) | 50.27 (tt) | 50.11 (tt) | 49.59 (tt) |
| setup_slack_fast | at least 0 ns | 51.97 (tt) | 51.97 (tt) | 51.89 (tt) | 51.69 (tt) |
| hold_slack_slow | at least 0 ns | 0.3787 (tt) | 0.3787 (tt) | 0.3636 (tt) | 0.3503 (tt) |
| hold_slack_fast | at least 0 ns | 0.1261 (tt) | 0.1261 (tt) | 0.1201 (tt) | 0.118 (tt) |
| route_violations | at most 0 | 0 (tt) | 0 (tt) | 0 (tt) | 0 (tt) |
| edge_peak, high range, code 1023 | at most 1.5 | 1.272 (tt) | 1.27 (tt) | 1.271 (tt) | 1.268 (tt) |
| edge_charge | at most 0.05 % | 0.002151 (ff) | 0.002178 (ff) | 0.002182 (ff) | 0.002181 (ff) |
| balance_low_code | at most 2.0 % | 1.4 (ff code=16 high_range=0) | 1.415 (ff code=16 high_range=0) | 1.037 (ff code=16 high_range=0) | 1.066 (ff code=16 high_range=0) |
| low_code_linearity | at most 1.0 LSB | 0.1483 (ss high_range=0) | 0.1528 (ss high_range=0) | 0.1469 (ss high_range=0) | 0.2926 (ss high_range=0) |
| low_code_balance | at most 1.0 LSB | 0.2942 (ss high_range=0) | 0.3001 (ss high_range=0) | 0.3173 (ss high_range=0) | 0.3297 (ss high_range=0) |
| droop_low_code | at most 0.667 mV | 0.004044 (ff code=16) | 0.004133 (ff code=16) | 0.003654 (ff code=16) | 0.002958 (ff code=16) |
| enable_overshoot | at most 20 % | 0.1194 (ss code=16) | 0.1194 (ss code=16) | 0.1185 (ss code=16) | 0.1166 (ss code=16) |
| enable_settling | at most 15 us | 8.053 (ss code=1) | 8.053 (ss code=1) | 9.283 (ss code=1) | 8.444 (ss code=1) |
| phase_margin_mismatch | at least 55 deg | - | 61.05 (ff code=1023 high_range=1 sample 9) | 61.09 (ff code=1023 high_range=1 sample 9) | 61.18 (ff code=1023 high_range=1 sample 9) |
| startup_vcasp | at most 100 us | 71.23 (ss) | 71.2 (ss) | 71.19 (ss) | 71.28 (ss) |
| startup_casc | at most 100 us | 50.37 (tt) | 50.38 (tt) | 50.43 (tt) | 50.43 (tt) |
| startup_force | at most 100 us | 49.5 (ss) | 49.5 (ss) | 49.5 (ss) | 49.5 (ss) |
| model_low_code | at most 0.5 LSB | 0.0642 (ff) | 0.0623 (ff) | 0.0668 (ss) | 0.0584 (ss) |

## 9. Short phases

`make short-phases` runs the linearity bench, outside sign-off, at T_PHASE = 1,
2, 5 and 10 with T_GAP = 5, with low codes 1, 2, 4 and 8 and with low codes 3,
5, 6 and 11 beside codes 16, 512 and 1023, in both ranges at tt, ss and ff,
48 runs in all. It was run once on the linearity bench and circuits of commit
b13dcdf. Every run ended at its stop time with no ``Timestep too small``
and no lost step of the logic bridge, including the linearity case that
stopped at review (codes 3, 5, 6 and 11, T_PHASE = 10, high range, tt). The
results are given in the following table, as low_code_lsb / low_code_net_lsb,
with endpoint_error_lsb where the phase is long enough for a plateau
(section 7 defines the three).

| T_PHASE | Range | Low codes | tt | ss | ff |
| --- | --- | --- | --- | --- | --- |
| 1 | low | 1, 2, 4, 8 | no current: 1, 2, 4, 8 | no current: 1, 2, 4, 8 | no current: 1, 2, 4, 8, 16 |
| 2 | low | 1, 2, 4, 8 | no current: 1, 2, 4 | no current: 1, 2, 4 | no current: 1, 2, 4, 8 |
| 5 | low | 1, 2, 4, 8 | no current: 1, 2 | no current: 1 | no current: 1, 2 |
| 10 | low | 1, 2, 4, 8 | 0.16 / 0.45 / 0.53 | 0.24 / 0.63 / 0.06 | no current: 1 |
| 1 | high | 1, 2, 4, 8 | 0.19 / 0.32 | 0.29 / 0.33 | no current: 1 |
| 2 | high | 1, 2, 4, 8 | 0.13 / 0.10 | 0.16 / 0.11 | 0.15 / 0.06 |
| 5 | high | 1, 2, 4, 8 | 0.10 / 0.07 | 0.08 / 0.08 | 0.14 / 0.12 |
| 10 | high | 1, 2, 4, 8 | 0.09 / 0.09 / 0.01 | 0.06 / 0.10 / 0.00 | 0.13 / 0.12 / 0.03 |
| 1 | low | 3, 5, 6, 11 | no current: 3, 5, 6, 11 | no current: 3, 5, 6 | no current: 3, 5, 6, 11, 16 |
| 2 | low | 3, 5, 6, 11 | no current: 3, 5, 6 | no current: 3 | no current: 3, 5, 6 |
| 5 | low | 3, 5, 6, 11 | 0.20 / 0.94 | 0.37 / 1.26 | no current: 3 |
| 10 | low | 3, 5, 6, 11 | 0.14 / 0.46 / 0.53 | 0.22 / 0.64 / 0.06 | 0.14 / 0.15 / 0.88 |
| 1 | high | 3, 5, 6, 11 | 0.19 / 0.33 | 0.26 / 0.34 | 0.16 / 0.09 |
| 2 | high | 3, 5, 6, 11 | 0.13 / 0.11 | 0.15 / 0.12 | 0.14 / 0.04 |
| 5 | high | 3, 5, 6, 11 | 0.10 / 0.02 | 0.08 / 0.01 | 0.13 / 0.09 |
| 10 | high | 3, 5, 6, 11 | 0.08 / 0.06 / 0.01 | 0.06 / 0.03 / 0.00 | 0.13 / 0.11 / 0.03 |

"no current" names the codes whose average over the phase window is under a
quarter of their ideal current or of the wrong sign, which the measurement
refuses, so such a run gives no figure. In the low range, each phase's edges
add a few tenths of a pC of charge against the phase (0.82 % of the charge of
code 16 over 100 us at tt), so phases of 1 to 5 us at the lowest codes
deliver charge of the wrong sign. This is listed in signoff/pending. The
balance case that stopped at review (code 5, low range, T_PHASE = 10, tt)
runs through in the balance bench with a mismatch of 11.13 %, most of it
edge charge.

## 10. Asymmetric pulses and trim

With ASYM = 1 the anodic phase takes its own level and width, CODE_A for
T_ANODIC us, as the second hold capacitor of the time-to-current stimulator
paper allows ("A Multi-Channel Stimulator With High-Resolution
Time-to-Current Conversion for Vagal-Cardiac Neuromodulation", Section III).
The charges balance by design when CODE x T_PHASE equals CODE_A x T_ANODIC,
and the phases are whole clocks on OUT, so no clock is lost between them.
The asymmetric pulse of the rows, CODE 1020 for 50 us against CODE_A 255 for
200 us at the shortest gap, is shown below at tt (balance bench, schematic
with the extracted core, clean-clone CI of f17968a).

![Asymmetric pulse at tt](doc/asym_pulse.png)

The rows of the asymmetric pulse are given in the following table, worst
figure at each corner, from the clean-clone CI of f17968a (schematic with the
extracted core). asym_balance runs without mismatch at each corner and with
10 fixed-seed samples at tt (asym_balance_mismatch). The low-code rows give the
net charge of one cycle against one LSB of current over T_PHASE, the LSB being
the smaller of the ideal one and the cathodic current over CODE.

| Row | Setting | Limit | tt | ss | ff |
| --- | --- | --- | --- | --- | --- |
| asym_balance | CODE 1020, 50 us; CODE_A 255, 200 us; T_GAP 5; high range | 2 % | 0.016 | 0.007 | 0.027 |
| asym_balance_mismatch | as above, 10 samples | 2 % | 1.40 | | |
| asym_balance_low_code | CODE 4, 20 us; CODE_A 1, 80 us; T_GAP 5; high range | 1 LSB | 0.664 | 0.699 | 0.832 |
| asym_balance_low_code_low_range | as above, low range | 1 LSB | 1.062 | 1.150 | 0.976 |
| droop_longest_hold | T_PHASE = T_GAP = T_ANODIC = 255, codes 16 and 1023 | 0.667 mV | | | 0.171 |

The signed mismatch of the 10 samples runs from -1.40 % to +1.27 %. The OTA's
offset and the sink's ratio no longer cancel between a full-scale cathodic
phase and a quarter-scale anodic one, and the balance bench's split puts
about equal parts of the spread on the V-to-I and on the mirror and sink. The
low range misses its low-code row: its phase edges carry 12 % to 15 % of the
charge at codes 1 and 4 and do not cancel between phases of 20 us and 80 us.
Three attempts are recorded in design notes, section 42, and the row stands
in signoff/pending.

The balance bench splits the signed mismatch of every run into the stages of
the current path: C1's rise while C2 loads (coupling), C2's level in ANODIC
against C1's in CATHODIC (hold, which holds the coupling), the V-to-I's own
part, the range mirror and sink (path), and the edges and widths. At the rated
pulse without mismatch the split is given in the following table, in percent
of the cathodic charge, before and after the hold capacitors' coupling was
removed from the drawn core. Before is the sequencer of this change with the
core as drawn at d7e1a89, after is the working tree of 995bdd5 (balance bench,
schematic with the extracted core).

| Corner | Mismatch | Coupling | Hold | V-to-I | Path | Edges |
| --- | --- | --- | --- | --- | --- | --- |
| tt, before | -0.353 | -0.184 | -0.335 | 0.000 | -0.017 | -0.001 |
| ss, before | -0.319 | -0.168 | -0.307 | 0.000 | -0.011 | -0.001 |
| ff, before | -0.402 | -0.203 | -0.375 | 0.000 | -0.026 | -0.000 |
| tt, after | +0.001 | -0.005 | +0.019 | 0.000 | -0.017 | -0.001 |
| ss, after | +0.003 | -0.004 | +0.015 | 0.000 | -0.011 | -0.001 |
| ff, after | -0.008 | -0.004 | +0.019 | 0.000 | -0.026 | -0.000 |

Before, the 45 fF between C1 and C2 lifted C1 while C2 loaded, and C1's reset
at the start of GAP pulled the floating C2 down by as much again, so the hold
stage lost twice the coupling (design notes, section 17). What is left after
the change, under 0.03 %, is left to the trim: the sink's 1:1 ratio and the
mirror's output voltage, which differ between the phases, and the two
capacitors' pedestals.

The trim lengthens or shortens the anodic phase by TRIM/1024 of its width, so
it trims the gain part of the balance and leaves offsets, such as the edge
charge, as they are. The trim bench (`trim`) finds the word of each sample at
test, from a full-scale cycle with 20 us phases and the shortest gap, sets it
and measures the rated pulse on the same sample at 27 C and 3.3 V, at 0 C and
3.0 V, and at 70 C and 3.6 V. It runs on 10 fixed-seed samples at tt in the
high range inside CI, and prints the word, the untrimmed and trimmed mismatch
with their signs and the trimmed anodic width against 15 T (1 + TRIM/1024)
clocks. The samples of the clean-clone CI of f17968a are shown below. The
words run from -2 to +2, the trimmed mismatch is at most 0.041 % against the
row's 0.15 % (trimmed_balance), the worst of the two temperature and supply
points 0.053 % against 0.3 % (trimmed_balance_tv), and every trimmed anodic
width lies within 0.16 ns of its computed value. The CI of 995bdd5, with other
mismatch draws, gave words of -3 to +1 and 0.073 % and 0.074 %.

![Untrimmed and trimmed mismatch](doc/trim.png)

`make trim-ranges` runs the trim bench outside sign-off on the same 10
samples in each range, each sample also running code 16 at the rated pulse
untrimmed and with its word. It was run once on the benches and circuits of
995bdd5 (schematic with the extracted core). Its results are given in the
following table, signed, anodic less cathodic, in %. In the low range four of
the ten samples stopped with ``Timestep too small`` and gave no figures:
samples 5 and 10 at the end of CATHODIC of the trimmed rated pulse at 0 C and
3.0 V (255.76 us, the same instant without the step guard), and samples 4 and
9 in their untrimmed code-16 runs, in SETTLE (7.85 us) and at the end of
CATHODIC (121.5 us). They stand in signoff/pending. What moved at each stop,
and three changes tried against them, none kept, are in design notes,
section 43.

| Range | Sample | Word | Untrimmed, 20 us | Trimmed | 0 C, 3.0 V | 70 C, 3.6 V | Code 16 untrimmed | Code 16 trimmed |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| low | 1 | +0 | -0.013 | -0.021 | +0.025 | -0.191 | -0.132 | -0.132 |
| low | 2 | -5 | +0.444 | -0.036 | +0.022 | -0.228 | +0.720 | +0.247 |
| low | 3 | +2 | -0.150 | +0.041 | +0.072 | -0.107 | -0.333 | -0.132 |
| low | 6 | +1 | -0.063 | -0.003 | +0.027 | -0.155 | -0.501 | -0.435 |
| low | 7 | +3 | -0.296 | -0.038 | -0.010 | -0.182 | -0.950 | -0.685 |
| low | 8 | +0 | +0.009 | -0.001 | +0.033 | -0.156 | -0.213 | -0.213 |
| high | 1 | +0 | -0.014 | -0.011 | -0.004 | -0.021 | -0.259 | -0.259 |
| high | 2 | -3 | +0.258 | -0.008 | +0.009 | -0.030 | +0.347 | +0.079 |
| high | 3 | +1 | -0.066 | +0.003 | +0.007 | +0.001 | -0.407 | -0.341 |
| high | 4 | +0 | -0.032 | -0.030 | -0.026 | -0.035 | -0.728 | -0.728 |
| high | 5 | +0 | -0.011 | -0.008 | -0.003 | -0.015 | -0.296 | -0.296 |
| high | 6 | +0 | +0.017 | +0.020 | +0.023 | +0.013 | -0.484 | -0.484 |
| high | 7 | +1 | -0.142 | -0.073 | -0.071 | -0.074 | -0.953 | -0.887 |
| high | 8 | +0 | +0.008 | +0.010 | +0.016 | +0.003 | -0.327 | -0.327 |
| high | 9 | +1 | -0.090 | -0.020 | -0.013 | -0.031 | -0.447 | -0.381 |
| high | 10 | +1 | -0.101 | -0.032 | -0.031 | -0.034 | -0.927 | -0.860 |

On the same sample the two ranges' words differ by up to two steps (sample 2:
-5 against -3, sample 7: +3 against +1), 0.2 % of the anodic charge, more
than the trimmed row allows, so each range has its own word (TRIM_LOW and
TRIM_HIGH). In the low range the trimmed mismatch stays within 0.041 % at
test and 0.072 % at 0 C and 3.0 V, but moves by -0.11 % to -0.23 % at 70 C
and 3.6 V. Code 16 keeps its offset part, because the edge charge does not
scale with width: after the trim it lies between -0.89 % and +0.25 %, most
often negative, against -0.95 % to +0.72 % untrimmed.

## 11. Low-power idle and the standing current

While the V-to-I is off, the OTA lets go of M1's gate and a switch holds it on
a replica diode of three of M1's fingers, fed by about 8 nA from a copy of
IREF. M1 then carries about 13 nA whatever the OTA's offset, and the range
mirror's x7 group and the sink diode carry seven times as much, so every part
starts SETTLE from a biased path (design notes, section 44). The standing
current of the 30 fixed-seed samples of the standing_settling row is 13.6 to
17.4 nA at ss.

With LP set, IDLE powers down the OTA (its tail and second-stage sources cut
in their own branches), bias_gen and the range mirror's cascode bias, and
holds each node at the rail at which its devices stay on. vbnc is held at VDD,
vcasp and M1's gate at VSS. cs_run rises with the power-down line, so with
both charge switches open the charging source has no path and stops. The
reference diode, the charging source's cascode bias, the supply monitor and
the replica with its bleed stay on, and the bleed keeps the mirror and sink
diodes biased. A cycle that starts with the awake flag clear runs WAKE for
60 us first, which the wake bench sets from the DC point of low-power idle
(design notes, section 46). The nodes' times to 1 % of their final values are
given in the following table, from the clean-clone CI of commit f17968a. The
ss column is the worst of the nominal run and 10 fixed-seed samples.

| Node | Floor of the band | ss, us | ff, us |
| --- | --- | --- | --- |
| vbnc, sink cascode bias | 10 mV | 34.22 | 33.43 |
| vcasp, mirror cascode bias | 10 mV | 16.01 | 4.44 |
| M1's gate | 10 mV | 6.92 | 9.24 |
| M1's standing current, on Rf | 0.1 mV | 13.25 | 14.73 |
| sink diode | 1 mV | 29.46 | 38.42 |
| mirror diode | 1 mV | 6.42 | 7.20 |
| charging source output | 10 mV | 0.03 | 0.03 |

The rows of this section are given in the following table, with their worst
figures from the same run (schematic with the extracted core, and the
gate-level sequencer for the idle rows).

| Row | Limit | tt | ss | ff |
| --- | --- | --- | --- | --- |
| standing_settling, code 4, low range, 30 samples | 15 us | | 14.91 | |
| wake_settling | 60 us | | 33.97 | 38.42 |
| wake_settling_mismatch, 10 samples | 60 us | | 34.22 | |
| wake_error, codes 1, 16, 1023, both ranges | 0.5 LSB | 0.0004 | 0.0002 | 0.0002 |
| wake_error_mismatch, code 1, low range, 10 samples | 0.5 LSB | | 0.0003 | |
| idle_lp_power | 6 uW | 5.54 | | |
| idle_power | 40 uW | 18.53 | | |

In low-power idle the channel draws 2.84 uW from VDD (0.86 uA: the reference
diode 250 nA, the charging source's cascode bias 250 nA, the monitor about
250 nA, the replica, the bleed and its copies about 60 nA) and 2.70 uW from
VDDL. The logic's part is the free-running clock of seven flops (the TRIG and
LP synchronisers, the edge detector, the power-down line and the awake flag),
after the reset synchroniser was given its own clock gate (design notes,
section 49). At 20 Hz the rated pulse itself averages about 9 uW (the supply
currents of the datasheet, section 10, over one cycle), so low-power idle takes
such a channel from about 28 uW to about 15 uW. WAKE adds 60 us of awake idle
a cycle, under 0.03 uW at 20 Hz.

The OTA's offset is not cancelled. Its sigma, from the loop error at code 4 in
the low range over 30 fixed-seed samples (enable-step bench, commit ec2c2d4),
is 1.368 mV at tt, 1.354 mV at ss and 1.381 mV at ff. A code's held voltage is
0.667 mV, so a part at minus three sigma delivers no current below code 7, and
a part at minus four sigma none below code 9, at every corner.

## 12. Layout

ctdac_core, the charging source and the hold-capacitor pair, is drawn by
scripts/layout_ctdac_core.py from the kit's PCells. C1 and C2 are eight
45.59 um cap_cmim units each, interleaved in a 4 x 4 common-centroid array
(rows ABBA, BAAB, BAAB, ABBA) inside a ring of 20 dummy units whose plates are
tied to VSS. The top plates reach TopMetal2 straps in channels between the rows.
A VSS grid on TopMetal1 fills the gaps between the columns and the channels,
with windows for the tabs, and VSS covers on TopMetal2 lie over the top and
bottom edges of every row, so no field line joins a C1 unit or strap to a C2
one (design notes, section 17). The reference, source and cascode-bias PMOS
devices share one NWell row with each pair centred on the bias source. The
core measures 321.8 um by 397.8 um. `signoff run signoff/ctdac_core.toml`
finds no DRC error in the kit's KLayout deck (antenna and density rules are
not run) and an LVS match of 42 devices and 20 ports, and every bench of the
channel simulates its C-only extraction (1065 fF of wiring, 436.5 fF on c1
and 431.4 fF on c2, none between them in Magic's model).

![ctdac_core layout](doc/ctdac_core.png)

## 13. Open items

`.ci/run` prints signoff/pending, the list of open items. It holds three
rows. In the low range, phases of 1 to 5 us at the lowest codes carry under a
quarter of their current, or current of the wrong sign, because each phase's
edges add a few tenths of a pC against it (section 9). This is outside every
row of the specification and of the project, which set T_PHASE = 20 or 100.
The same edges keep the low range's asymmetric pulse at the lowest codes
above its limit (asym_balance_low_code_low_range, 1.15 LSB at ss against 1,
section 10), after three recorded attempts. Both need a dump held at OUT's
voltage, which is not designed yet. Four of the ten samples of `make
trim-ranges` in the low range stopped with ``Timestep too small``, two at the
end of CATHODIC at 0 C and 3.0 V and two in their code-16 runs (section 10);
their common trigger is not found (design notes, section 43).

`make transfer-low` (codes 0 to 32, both ranges, every corner) ran all of its
30 runs to their end on commit 3a421ee, where two runs at tt in the low range
had stopped on earlier commits, and doc/transfer_low.png holds every code. The
linearity run with T_PHASE = 10 and codes 4, 512 and 1023 that stopped on
commit 275d0d6 is not run again as such. Its T_PHASE, range and corner are in
`make short-phases`, whose runs all ended (section 9).

A reset in the middle of CATHODIC with a series capacitor on the electrode is
simulated outside CI by `make reset-discharge` (design review, R11).

The output path is not drawn yet. A first drawing of the level shifter, with
its own configuration at SIGNOFF PASS, moved the low range's lowest codes when
the channel ran on its extraction, so it is not in the channel or in CI
(design notes, section 50).

The low-power idle has no open row. In the idle bench, the gate-level
sequencer raises its power-down line 0.86 us after the reset release, where
the RTL and the same netlist simulated alone take five clocks, and the cause
is not found (design notes, section 47). A stop of the wake-cycle bench at ff
on one mismatch sample, at the release of the power-down line, went away with
a change that does not touch the OTA, so it is not shown to be fixed (design
notes, section 48).
