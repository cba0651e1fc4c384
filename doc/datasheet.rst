.. --------------------------------------------------------------------------
.. datasheet.rst  elara-stim stimulator channel datasheet
.. --------------------------------------------------------------------------

==========================================
elara-stim biphasic current stimulator IP
==========================================

1. Description
==============

elara-stim is one channel of biphasic constant-current stimulation for an
implantable vagus-nerve chip in IHP SG13G2. The amplitude is a 10-bit code,
turned into a current by capacitor-charge time-to-current conversion. A 250 nA
reference charges a 25 pF hold capacitor for CODE periods of the 15 MHz clock,
so the held voltage rises by 0.667 mV a code. A feedback V-to-I converter copies
the held voltage across a 100 kOhm rppd resistor, and a range mirror scales that
current by 7 or 70. The full scales are 47.7 uA and 477 uA at the typical
corner.

Both phase levels are set before the pulse starts, C1 for the cathodic level
and C2 for the anodic level. The OTA, M1, Rf and the range mirror are common to
both phases, so their offsets and gain errors cancel in the charge balance.
Every phase edge moves an already settled current between a mid-supply dump and
the electrode, so the phase widths and charges do not depend on slewing.

The blocks and their signal flow are shown below.

.. code-block:: text

    IREF ─►[ctdac_core]──vhold──►[vi_converter]──id──►[range_mirror]──┬──► OUT ◄──[output_stage]
            250 nA cascode        OTA + M1 + Rf        x7 / x70        └─► sink_in ─► cascoded 1:1 sink,
            C1, C2 (25 pF)        (100 kOhm rppd)      steering                       dumps, discharge ─► RET
                 ▲                      ▲                   ▲                               ▲
                 └─────── level_shifter x 17 (VDDL → VDD) ◄── vddl_monitor (safe state) ────┘
                                        ▲
    CLK, RST_N, TRIG, LP, CODE, RANGE, T_*, ASYM, CODE_A, TRIM_* ─►[sequencer]

The analog blocks use sg13_hv devices on VDD. The sequencer is synthesisable
SystemVerilog on sg13g2_stdcell at VDDL, and every control reaches its switch
through a cross-coupled level shifter. A VDD-domain monitor holds every shifter
in the safe state until VDDL is valid.

2. Ports
========

The ports of stim_channel are listed in the following table.

==============  =======  ==========================================================
Port            Domain   Function
==============  =======  ==========================================================
VDD, VSS        analog   3.0 V to 3.6 V supply and ground
VDDL            logic    1.08 V to 1.32 V supply
IREF            analog   250 nA drawn out of the pin, one PMOS VGS below VDD
OUT             analog   stimulating electrode
RET             analog   return electrode, held at VDD/2 outside the IP
CLK             logic    15 MHz clock
RST_N           logic    asynchronous reset, active low
TRIG            logic    a rising edge in IDLE starts one cycle
LP              logic    1: low-power idle, in which IDLE powers the bias down and the
                         next cycle starts with WAKE; 0: the bias stays on between
                         cycles
CODE[9:0]       logic    amplitude code
RANGE           logic    0 for x7, 1 for x70
T_PHASE[7:0]    logic    cathodic and anodic width in us
T_GAP[7:0]      logic    interphase width in us, 5 or more (a smaller value runs 5)
T_DIS[7:0]      logic    discharge time in us before BUSY falls
ASYM            logic    0: CODE and T_PHASE set both phases; 1: CODE_A and T_ANODIC
                         set the anodic phase
CODE_A[9:0]     logic    anodic amplitude code with ASYM = 1; 0 leaves out the anodic
                         phase
T_ANODIC[7:0]   logic    anodic width in us with ASYM = 1; 0 leaves out the anodic phase
TRIM_LOW[5:0]   logic    trim word of the low range, two's complement, -32 to 31;
                         the anodic width is 15 T (1 + TRIM/1024) clocks to the
                         nearest clock, halves up, T being T_ANODIC with ASYM = 1
                         and T_PHASE otherwise
TRIM_HIGH[5:0]  logic    trim word of the high range, as TRIM_LOW
BUSY            logic    high from the start of a cycle to the end of DISCHARGE
==============  =======  ==========================================================

TRIG passes a two-flop synchroniser, so a cycle starts two to three clocks after
the rising edge of TRIG. Every setting is sampled on the clock edge at which
BUSY rises and must be held from TRIG until then. A change while BUSY is high
takes effect in the next cycle. LP passes its own synchroniser on the
free-running clock and may change at any time. The power-down line it drives
rises three clocks after LP, only in IDLE and never on the edge that starts a
cycle, and a change of LP during a cycle takes effect in the IDLE after it.

With ASYM = 1, CODE_A = 0 or T_ANODIC = 0 gives a cathodic phase with passive
recovery (LOAD1, SETTLE, CATHODIC, GAP and DISCHARGE), with C2 held in reset and
never selected and the OTA input held in reset through GAP. The trim words
are meant to come from fuses, one for each range, and the sequencer takes the
word of the range it samples. TRIM moves the anodic width off its pin by design, by T/1024 a
step to the nearest clock, so its resolution is one anodic clock (0.067 % at
100 us, 0.67 % at 10 us), and at T = 1 every word gives 15 clocks. The
phase-width row (pulse_timing) is judged at TRIM = 0.

3. Operating conditions
=======================

The conditions under which the characteristics of section 4 hold are listed in
the following table. The three corners of the table in section 4 are the
extremes of these conditions.

=====================  =====================================  =====================
Condition              Range                                  Corners (tt, ss, ff)
=====================  =====================================  =====================
VDD                    3.0 V to 3.6 V                         3.3, 3.0, 3.6 V
VDDL                   1.08 V to 1.32 V                       1.20, 1.08, 1.32 V
Temperature            0 C to 70 C                            27, 0, 70 C
Process                MOS tt, ss, ff                         tt, ss, ff
Resistors, capacitors  typical, worst and best case           typ, wcs, bcs
CLK                    15 MHz                                 15 MHz
IREF                   250 nA                                 250 nA
Electrode load         1 kOhm from OUT to RET, RET at VDD/2,  the same at every
                       OUT and RET on the pad terminal of     corner
                       sg13g2_IOPadAnalog, not on padres
=====================  =====================================  =====================

Every bench that runs a pulse on the whole channel (in sign-off the channel,
balance, linearity, compliance, settle and wake_cycle benches) feeds IREF from a
cascoded NMOS sink with 2 pF on the pin, holds RET at VDD/2 through 100 Ohm, and
joins OUT and RET each to the pad terminal of the kit's sg13g2_IOPadAnalog, its
parallel clamp fingers merged into four devices of the same total size, with
padres left open. padres is the core side of the cell's secondary protection,
behind a 2 um by 1 um rppd resistor in series: OUT or RET joined there would
pass the whole output current through that resistor, and the compliance would be
lower than the figures of section 4. The idle and start-up benches load OUT and
RET with the 1 kOhm alone and feed IREF from a current source.

4. Electrical characteristics
=============================

The following table gives the worst figure of each row at each corner where it
is set, with the view it comes from and its bench. The figures come from the
sign-off run named in the README (section 2). "schematic, extracted core" means
the schematic of every block with ctdac_core simulated from its C-only
extraction; the idle bench runs the synthesised sequencer as kit-cell
transistors. The model rows come from the real-number model whose parameters the
model bench fits at the same corner from block benches on that same view.
Stretch rows are printed and gate nothing.

.. The table below is written by scripts/plot_datasheet.py from the run named above.
.. begin characteristics

===============================  ===================================================================================================================================================================================  ==============  ====  =========  =========  =========  =========================================  ==============
Row                              Parameter                                                                                                                                                                            Limit           Unit  tt         ss         ff         View                                       Bench
===============================  ===================================================================================================================================================================================  ==============  ====  =========  =========  =========  =========================================  ==============
pulse_typical                    Full-scale cathodic current, high range, code 1023 (477.4 uA +-5%)                                                                                                                   453.5 to 501.3  uA    466.8                            schematic, extracted core                  channel
pulse_corners                    Full-scale cathodic current, high range, code 1023, untrimmed                                                                                                                        350 to 650      uA    466.8      387.8      570.8      schematic, extracted core                  channel
pulse_timing                     Largest error of cathodic, interphase and anodic widths against their pins                                                                                                           at most 1.0     us    0.001132   0.001659   0.002588   schematic, extracted core                  channel
endpoint_linearity               Code 512 against the line through codes 16 and 1023                                                                                                                                  at most 2.0     LSB   0.5473     0.06341    0.8838     schematic, extracted core                  linearity
droop                            Droop on C2 over 250 us, extracted core                                                                                                                                              at most 0.667   mV                          0.0546     schematic, extracted core                  droop
charge_balance                   Anodic-to-cathodic charge mismatch at full scale, before discharge, untrimmed                                                                                                        at most 2.0     %     0.5152     0.5136     0.6542     schematic, extracted core                  balance
compliance_cathodic              Output span holding full-scale high-range sink current within 1%                                                                                                                     at least 2.2    V                2.647                 schematic, extracted core                  compliance
compliance_anodic                Output span holding full-scale high-range source current within 1%                                                                                                                   at least 2.2    V                2.622                 schematic, extracted core                  compliance
idle_power                       Power between pulses, from a transient                                                                                                                                               at most 40      uW    18.53                            schematic, extracted core, kit-cell logic  idle
phase_margin                     V-to-I loop phase margin                                                                                                                                                             at least 55     deg   66.06      70.18      61.54      schematic, extracted core                  loop
power_up                         Largest output current while the supplies ramp, reset held                                                                                                                           at most 0.47    uA    0.04225    0.06227    0.02314    schematic, extracted core                  startup
settling                         Cathodic current within 0.5 LSB of its final value (stretch)                                                                                                                         at most 5       us    0.006712   0.006483   0.00842    schematic, extracted core                  settle
inl                              INL over codes 16 to 1023, high range, endpoint line                                                                                                                                 at most 1.0     LSB   0.0559     0.0332     0.2126     model                                      model
dnl                              DNL over codes 16 to 1023, high range                                                                                                                                                at most 0.5     LSB   0.0038     0.0012     0.0072     model                                      model
inl_stretch                      INL over codes 16 to 1023, high range (stretch)                                                                                                                                      at most 0.5     LSB   0.0559     0.0332     0.2126     model                                      model
model_agreement                  Model against transistors, full-scale cathodic current                                                                                                                               at most 1.0     %     0.0003     0.0019     0.0006     model                                      model
logic_bench                      Self-checking RTL bench around the model                                                                                                                                             at most 0             0                                RTL                                        sequencer
logic_reset                      Outputs unknown after reset, Icarus                                                                                                                                                  at most 0             0                                RTL                                        sequencer
setup_slack_slow                 Routed sequencer, slow corner, 5% derate                                                                                                                                             at least 0      ns    49.59                            routed layout                              sequencer_flow
setup_slack_fast                 Routed sequencer, fast corner, 5% derate                                                                                                                                             at least 0      ns    51.69                            routed layout                              sequencer_flow
hold_slack_slow                  Routed sequencer, slow corner, 5% derate                                                                                                                                             at least 0      ns    0.3503                           routed layout                              sequencer_flow
hold_slack_fast                  Routed sequencer, fast corner, 5% derate                                                                                                                                             at least 0      ns    0.118                            routed layout                              sequencer_flow
route_violations                 Routed sequencer, detailed-route violations                                                                                                                                          at most 0             0                                routed layout                              sequencer_flow
edge_peak                        Largest OUT current near a phase edge, over the phase current, high range, code 1023                                                                                                 at most 1.5           1.268      1.261      1.215      schematic, extracted core                  channel
edge_charge                      Net edge charge of each phase, over the phase charge                                                                                                                                 at most 0.05    %     0.001267   0.0007476  0.002181   schematic, extracted core                  channel
balance_low_code                 Anodic-to-cathodic charge mismatch at code 16, before discharge                                                                                                                      at most 2.0     %     0.5097     0.2956     1.066      schematic, extracted core                  balance
low_code_linearity               Cathodic current over the phase at codes 1, 2, 4 and 8, against the line through codes 16 and 1023, T_PHASE = 20                                                                     at most 1.0     LSB   0.2506     0.2926     0.2695     schematic, extracted core                  linearity
low_code_balance                 Net charge of one cycle at codes 1, 4 and 8, T_PHASE = 20 and T_GAP = 5, over one LSB of current for one phase                                                                       at most 1.0     LSB   0.2321     0.3297     0.07573    schematic, extracted core                  linearity
droop_low_code                   Droop on C2 over 250 us at code 16, extracted core                                                                                                                                   at most 0.667   mV                          0.002958   schematic, extracted core                  droop
asym_balance                     Asymmetric pulse, CODE 1020 for T_PHASE 50 against CODE_A 255 for T_ANODIC 200, T_GAP 5, high range, before discharge                                                                at most 2.0     %     0.01564    0.007208   0.02676    schematic, extracted core                  balance
asym_balance_mismatch            As asym_balance, with fixed-seed mismatch                                                                                                                                            at most 2.0     %     1.396                            schematic, extracted core                  balance
asym_balance_low_code            Net charge of CODE 4 for T_PHASE 20 against CODE_A 1 for T_ANODIC 80, T_GAP 5, high range, over one LSB of current for T_PHASE                                                       at most 1.0     LSB   0.6637     0.6989     0.8316     schematic, extracted core                  balance
asym_balance_low_code_low_range  As asym_balance_low_code, low range                                                                                                                                                  at most 1.0     LSB   1.062      1.15       0.9758     schematic, extracted core                  balance
droop_longest_hold               Droop on C2 floating 525 us (SETTLE, T_PHASE 255, T_GAP 255) and selected 255 us (T_ANODIC 255), extracted core                                                                      at most 0.667   mV                          0.1707     schematic, extracted core                  droop
trimmed_balance                  Mismatch of the rated pulse at full scale, high range, with the sample's trim word                                                                                                   at most 0.15    %     0.04051                          schematic, extracted core                  trim
trimmed_balance_tv               As trimmed_balance, worst of 0 C and 3.0 V and of 70 C and 3.6 V, same word                                                                                                          at most 0.3     %     0.05346                          schematic, extracted core                  trim
enable_overshoot                 Output current overshoot after the V-to-I is enabled, high range                                                                                                                     at most 20      %                0.1166                schematic, extracted core                  enable_step
enable_settling                  Output current within 0.5 LSB after the V-to-I is enabled, within the 15 us SETTLE state                                                                                             at most 15      us               8.444                 schematic, extracted core                  enable_step
standing_settling                As enable_settling at code 4 in the low range, on fixed-seed mismatch samples, so that the parts with the least standing current and the largest offset against the code are judged  at most 15      us               14.91                 schematic, extracted core                  enable_step
phase_margin_mismatch            V-to-I loop phase margin with fixed-seed mismatch, code 1023, high range                                                                                                             at least 55     deg                         61.18      schematic, extracted core                  loop
startup_vcasp                    Range mirror cascode bias within 1 % of its final value, from the start of the VDD ramp                                                                                              at most 100     us    54.26      71.28      50.4       schematic, extracted core                  startup
startup_casc                     Charging source cascode bias within 1 % of its final value, from the start of the VDD ramp                                                                                           at most 100     us    50.43      50.04      49.99      schematic, extracted core                  startup
startup_force                    Monitor output forcing the safe state within 1 % of VDD, from the start of the VDD ramp                                                                                              at most 100     us    49.5       49.5       49.5       schematic, extracted core                  startup
wake_settling                    Slowest of the bias nodes and the standing current within 1 % after power-down is released, within WAKE                                                                              at most 60      us               33.97      38.42      schematic, extracted core                  wake
wake_settling_mismatch           As wake_settling, with fixed-seed mismatch                                                                                                                                           at most 60      us               34.22                 schematic, extracted core                  wake
wake_error                       Cathodic current of a cycle from low-power idle against the next cycle, awake, T_PHASE 20                                                                                            at most 0.5     LSB   0.0003959  0.0002391  0.0002428  schematic, extracted core                  wake_cycle
wake_error_mismatch              As wake_error at code 1, low range, with fixed-seed mismatch                                                                                                                         at most 0.5     LSB              0.0003143             schematic, extracted core                  wake_cycle
idle_lp_power                    Power between pulses in low-power idle, from a transient with the gate-level sequencer                                                                                               at most 6       uW    5.535                            schematic, extracted core, kit-cell logic  idle
model_low_code                   Model against transistors, cathodic current over the phase at codes 1, 4 and 8, high range, T_PHASE = 20                                                                             at most 0.5     LSB   0.0451     0.0584     0.0395     model                                      model
===============================  ===================================================================================================================================================================================  ==============  ====  =========  =========  =========  =========================================  ==============

.. end characteristics

Offsets and mismatch are quoted untrimmed. The charge balance is taken over 10
fixed-seed mismatch samples in each range at each corner, before discharge.

5. Sequence and timing
======================

One cycle is listed in the following table. Timed states count a 1 MHz tick
from a divide-by-15 prescaler that restarts at every state entry, so a state of
N us is exactly 15 N clock periods, and the phase states add or drop the one
clock given. Every control output is registered.

===========  ==========================  ========================================================
State        Length                      Action
===========  ==========================  ========================================================
WAKE         60 us, only with the awake  BUSY high, every other line as in IDLE, bias released
             flag clear                  from low-power idle
RESET        1 us                        C1, C2 and the OTA input reset, source to dump
LOAD1        CODE clocks                 source into C1
SPACE        1 clock                     source to dump
LOAD2        CODE clocks, CODE_A with    source into C2
             ASYM = 1
SETTLE       15 us                       OTA input released, C1 selected a clock later, V-to-I on,
                                         sink to its dump
CATHODIC     T_PHASE us and 1 clock      sink moved from its dump onto OUT on the second clock
GAP          T_GAP us less 1 clock, at   sink back to its dump and range mirror into its own dump
             least 5 us                  on the first clock, OTA input reset for one clock, C2
                                         selected a clock later
ANODIC       the anodic width and        range mirror moved from its dump onto OUT on the second
             1 clock                     clock
DISCHARGE    T_DIS us, one clock for 0   V-to-I off, range mirror in its dump, discharge switch
                                         closed
IDLE         until TRIG                  safe state, discharge switch closed, clock gated; with
                                         LP, bias powered down and source stopped
===========  ==========================  ========================================================

Each current path swaps between OUT and its dump on one clock edge, on the
second clock of its phase, so CATHODIC and ANODIC run one clock past their
widths and GAP one clock short of its own. OUT is driven for exactly 15 T_PHASE
clocks, by neither path for exactly 15 T_GAP clocks, and then for the anodic
width, so an asymmetric pulse keeps the charge ratio of its settings. CODE = 0
or T_PHASE = 0 runs RESET and DISCHARGE only, so no current reaches OUT. A TRIG
during a cycle is ignored. RST_N low at any time returns the logic to IDLE at
once, with the discharge switch closed, and a TRIG held high through the
release of RST_N does not start a cycle. C2 holds from the end of LOAD2 to the
end of ANODIC, which is 265 us at the rated pulse (T_PHASE = 100, T_GAP = 50).

Outside GAP, ANODIC and DISCHARGE the range mirror runs into the sink diode,
which is also its path in reset and in the safe state. While the V-to-I is off,
the OTA lets go of M1's gate, which sits on a replica diode of M1 fed from
IREF, so M1 carries a standing current of about 13 nA (2 LSB of I1) whatever
the OTA's offset, and the mirror and the sink diode carry it too. At SETTLE the
current path moves from that level to the code's, so SETTLE is 15 us for every
code.

A cycle starts with WAKE when the awake flag is clear. Reset clears the flag,
and so does every clock with the power-down line high, and the end of WAKE
sets it. The latency from the rising edge of TRIG to the start of CATHODIC is

    two to three clock periods + 16 us + (CODE + CODE_A + 1) clock periods,

with CODE_A = CODE when ASYM = 0, and 60 us more with WAKE. It depends on the
codes only through the two loads (16.2 us at code 1 and 152.7 us at code 1023
awake, 212.7 us at code 1023 with WAKE). The first cycle after reset runs
WAKE, in which the standing current builds up after power-up. After VDD
rises, that takes 62 us at tt, 83 us at ss and 56 us at ff (start-up bench,
sink diode within 10 mV of its final level, from the start of the 50 us VDD
ramp, commit ec2c2d4), so a first TRIG 22 us or more after the start of the
ramp delivers a low code on time at every corner.

6. Transfer curve
=================

The cathodic current against CODE in the high range is shown below at each
corner. The curves come from the real-number model, run with the sequencer RTL
at the rated pulse for every code from 16 to 1023. The low range is a tenth of
the high range within the ratio error of the range mirror.

.. image:: transfer.png

The transfer at codes 0 to 32 is shown below in both ranges at each corner,
from the transistors (`make transfer-low`, schematic with the extracted core,
T_PHASE = 20, five runs of seven codes a range and corner). Each point is the
cathodic current averaged over its whole phase, edges included, in LSB of the
range's typical step. CODE = 0 runs no phase and delivers no current.

.. image:: transfer_low.png

The currents at some of these codes, in LSB of each range's typical step, are
given in the following table.

====  ======  ======  ======  =======  =======  =======
Code  Low tt  Low ss  Low ff  High tt  High ss  High ff
====  ======  ======  ======  =======  =======  =======
1     1.023   0.898   1.314   1.367    1.114    1.739
2     1.899   1.599   2.407   2.311    1.885    2.907
4     3.902   3.262   4.859   4.294    3.526    5.341
8     7.881   6.577   9.732   8.257    6.810    10.205
16    15.806  13.165  19.452  16.168   13.361   19.919
32    31.642  26.309  38.872  31.952   26.438   39.296
====  ======  ======  ======  =======  =======  =======

The slopes at ss and ff are the untrimmed spread of full scale, and the high
range sits about 0.3 LSB above the low range at every code, an intercept from
the range mirror at low current. All 30 runs ended (commit 3a421ee, with the
trapezoidal integration of this release), where two runs at tt in the low
range had stopped with ``Timestep too small`` on earlier commits. Code 0 runs
no phase. Its mean current is under 0.003 LSB, and its
largest current is a spike of about 2.8 uA for under 1 ns at the end of the
cycle, when the range mirror moves from its dump back to the sink diode, which
carries about 1 fC.

7. Linearity
============

INL and DNL against the line through codes 16 and 1023 are shown below at each
corner, from the same model runs. The worst INL is 0.053, 0.036 and 0.21 LSB
at tt, ss and ff, and the worst DNL 0.007 LSB. The V-to-I table has 18 points,
every 25 mV or closer below 0.2 V, so the curves follow the transfer there. At
ff M1 was cascoded to remove a bow of about 0.6 LSB near 0.15 V, which came
from its impact-ionization current to the substrate bypassing Rf (design
notes, section 37). Most of the rest is the current dependence of the
range-mirror and sink ratios at a few microamperes. The charging source changes
by less than 0.01 % over the hold range, and the pedestal and droop change the
INL by under 0.02 LSB.

.. image:: linearity.png

8. Rated pulse
==============

The output current of the rated pulse at tt (code 1023, high range) is shown
below, from the channel bench on the schematic with the extracted core. The
cathodic phase is positive.

.. image:: pulse.png

9. Output compliance
====================

The phase current at code 1023 in the high range against the OUT voltage is
shown below at the slow corner (3.0 V, 0 C), from the compliance bench on the
schematic with the extracted core. OUT is driven through 10 Ohm in each phase.

.. image:: compliance.png

10. Supply current
==================

The VDD current over the rated pulse at code 1023 in the high range is shown
below at each corner, from the channel bench on the schematic with the extracted
core. During SETTLE the range-mirror current runs into the sink diode while the
sink output runs into its dump, so the supply carries about twice the pulse
current for 15 us.

.. image:: supply.png

The mean VDD current in each state of the rated pulse, and the idle power
between pulses, are given in the following table. The idle figure comes from the
idle bench at tt, with the synthesised sequencer as kit-cell transistors and the
clock gated.

.. The table below is written by scripts/plot_datasheet.py from the run named in section 4.
.. begin supply

============================  ====  =====  =====  ======
Quantity                      Unit  tt     ss     ff
============================  ====  =====  =====  ======
VDD current in SETTLE         uA    960.2  798.2  1173.8
VDD current in CATHODIC       uA    493.4  410.4  602.9
VDD current in GAP            uA    484.7  403.2  592.2
VDD current in ANODIC         uA    484.7  403.2  592.2
Idle power, VDD and VDDL      uW    18.53
Idle power, VDDL (logic)      uW    2.69
Low-power idle, VDD and VDDL  uW    5.54
Low-power idle, VDDL (logic)  uW    2.70
============================  ====  =====  =====  ======

.. end supply

11. Asymmetric pulse and trim
=============================

With ASYM = 1 the anodic phase takes its own level and width (CODE_A for
T_ANODIC us), and the charges balance by design when CODE x T_PHASE equals
CODE_A x T_ANODIC. The pulse of the asymmetric rows is shown below at tt
(balance bench, schematic with the extracted core, from the run named in
section 4). Its mismatch is 0.007 % to 0.027 % over the corners without
mismatch, and at most 1.40 % over 10 fixed-seed samples at tt, because the
OTA's offset and the sink's ratio no longer cancel between a full-scale and a
quarter-scale phase.

.. image:: asym_pulse.png

The trim words of each sample are found at test from a full-scale cycle with
20 us phases and checked at the rated pulse, at 27 C and 3.3 V, at 0 C and
3.0 V, and at 70 C and 3.6 V, on 10 fixed-seed samples at tt in the high
range. The untrimmed and trimmed mismatch of each sample is shown below. The
words run from -2 to +2, and the trimmed mismatch is at most 0.041 % (0.053 %
over the two temperature and supply points). Without mismatch the rated pulse
is balanced within 0.01 % at every corner (balance bench run on its own at
tt, ss and ff, README section 10), so the trim takes out the mismatch of the
sink and of the hold capacitors. Offsets such as the edge
charge are not trimmed.

.. image:: trim.png

12. Low-power idle and offset
=============================

While the V-to-I is off, M1's gate sits on a replica diode of M1 fed from
IREF, so M1 carries a standing current of about 13 nA whatever the OTA's
offset (13.6 to 17.4 nA over 30 fixed-seed samples at ss). With LP = 1, IDLE
powers down the OTA, the sink cascode bias and the range mirror's cascode
bias, holds each of their nodes at a rail, and stops the charging source. The
reference diode, the charging source's cascode bias, the supply monitor and
the replica stay on, and a bleed from the replica keeps the mirror and sink
diodes biased. The next cycle starts with 60 us of WAKE.

The figures of the low-power idle are given in the following table, from the
clean-clone CI named in the README (section 2), on the schematic with the
extracted core. The idle figures come from the idle bench at tt with the
gate-level sequencer.

=================================================  =======  ======  ======  ======
Quantity                                           Limit    tt      ss      ff
=================================================  =======  ======  ======  ======
Enable settling, code 4, low range, 30 samples     15 us            14.91
Slowest bias node after WAKE starts                60 us            34.22   38.42
Cycle from low-power idle against one awake        0.5 LSB  0.0004  0.0003  0.0002
Idle power with LP = 1, VDD and VDDL               6 uW     5.54
Idle power with LP = 0, VDD and VDDL               40 uW    18.53
=================================================  =======  ======  ======  ======

The ss figures of the first three lines include fixed-seed samples (30, 10 and
10). In low-power idle the channel draws 0.86 uA from VDD and 2.70 uW from
VDDL, where the free-running clock still reaches seven flops.

The OTA's offset adds to the held voltage of every code and is not trimmed.
Its sigma is 1.37 mV at tt, 1.35 mV at ss and 1.38 mV at ff (loop error at
code 4 over 30 fixed-seed samples, enable-step bench, commit ec2c2d4). The
smallest code that delivers current on a part is given in the following table
for parts at the tail of that spread, at every corner.

=========================  ===================
Part's offset              Smallest usable code
=========================  ===================
minus three sigma          7
minus four sigma           9
=========================  ===================

13. Layout
==========

The drawn core is ctdac_core, the charging source and the hold-capacitor pair.
C1 and C2 are eight 45.59 um cap_cmim units each, interleaved in a 4 x 4
common-centroid array inside a ring of 20 dummy units, with a VSS grid between
the units and VSS covers over the row edges, so the extraction finds no
capacitance between C1 and C2. The source devices share one NWell row in
common centroid. The core measures 321.8 um by 397.8 um, passes the kit's DRC
deck (antenna and density rules are not run) and matches its schematic in
LVS. Every bench simulates its C-only extraction. The other blocks are not
drawn.

.. image:: ctdac_core.png

14. Limitations
===============

A reset in the middle of CATHODIC is simulated outside sign-off by `make
reset-discharge`, into 1 kOhm in series with 10 nF at the low full scale. 50 us
after RST_N falls the capacitor holds 2.1 %, 2.9 % and 1.8 % of its voltage at
tt, ss and ff, a time constant of 12 to 14 us through the discharge switch.

The smallest usable code of a part is set by the OTA's untrimmed offset, which
adds to the held voltage of every code (section 12). Every code from 1 up
delivers its current on the schematic without mismatch (section 4, rows
low_code_linearity and low_code_balance). Code 1 still falls towards its final
value through a short phase, by about 0.2 LSB over a 20 us phase.

Phases shorter than the rated 100 us are simulated outside sign-off by `make
short-phases` at T_PHASE = 1, 2, 5 and 10 (README, section 9), where every run
ends. In the low range, phases of 1 to 5 us at the lowest codes carry charge
of the wrong sign, because each phase's edges add a few tenths of a pC
against it. The code at which a short low-range phase delivers its charge
can be read from that table, and in the high range every code from 1 does so
from T_PHASE = 2 at every corner.

In the low range the asymmetric pulse at the lowest codes (CODE 4 for 20 us
against CODE_A 1 for 80 us) leaves a net charge of up to 1.15 LSB of one
phase (ss), against 1 LSB, because the phase edges carry 12 % to 15 % of its
charge and do not cancel between phases of different widths; the high range
gives at most 0.83 LSB. Outside sign-off, four of ten mismatch samples of the
low range's trim search stopped with ``Timestep too small`` (README, section
10).

The following are not run in sign-off: droop at tt and ss (the row is set at ff and 70 C,
where leakage is greatest), the antenna and density rules on the drawn core,
and noise. Only ctdac_core is drawn, and the other blocks are simulated from
their schematics with estimated wire loads. The model's V-to-I table is taken
through the select switch of C1 and serves C2 as well, and the model is not
used in the low range for linearity.
