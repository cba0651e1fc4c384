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
              └─────── level_shifter x 16 (VDDL → VDD) ◄── vddl_monitor (safe state) ────┘
                                     ▲
 CLK, RST_N, TRIG, CODE, RANGE, T_* ─►[sequencer]  (SystemVerilog, d_cosim in ngspice)
```

## 2. Results

The following table gives every row of the specification with its latest figure.
All figures are from the schematic (no block is drawn yet) and from the
sign-off run `signoff run signoff/stim.toml` of this commit. A row whose status is open is listed with its reason in
signoff/pending.

| Row | What | Figure (worst) | Limit | Status | View | Run |
| --- | --- | --- | --- | --- | --- | --- |
| pulse_typical | Full-scale cathodic current, high range, tt | 475.3 uA (tt) | 453.5 to 501.3 uA | met | schematic | signoff run |
| pulse_corners | Full-scale cathodic current, every corner | 394.7 uA (ss) to 581.7 uA (ff) | 350 to 650 uA | met | schematic | signoff run |
| pulse_timing | Worst phase-width error | 0.070 us (ss) | at most 1.0 us | met | schematic | signoff run |
| endpoint_linearity | Code 512 against the line through 16 and 1023 | 1.12 LSB (ff, low range), 4 of 6 runs | at most 2.0 LSB | open: 2 runs stop | schematic | signoff run |
| droop | Droop on C2 over 250 us, ff | 0.057 mV (ff) | at most 0.667 mV | met on the schematic; the drawn core is open | schematic | signoff run |
| charge_balance | Anodic-to-cathodic charge mismatch, 10 samples | 0.79 % (ff, low range), 52 of 60 runs | at most 2.0 % | open: 8 runs stop | schematic | signoff run |
| compliance_cathodic | Sink span within 1 %, ss | 2.65 V (ss) | at least 2.2 V | met | schematic | signoff run |
| compliance_anodic | Source span within 1 %, ss | 2.61 V (ss) | at least 2.2 V | met | schematic | signoff run |
| idle_power | Power between pulses, tt | 18.6 uW (tt) | at most 40 uW | met | schematic | signoff run |
| phase_margin | V-to-I loop phase margin | 79.6 deg (ff, code 1023) | at least 55 deg | met | schematic | signoff run |
| power_up | Output current while the supplies ramp | 0.061 uA (ss) | at most 0.47 uA | met | schematic | signoff run |
| settling | Cathodic settling to 0.5 LSB (stretch) | 1.80 us (ss, code 16); the ff run stops | at most 5 us | stretch, printed only | schematic | signoff run |
| inl | INL, model, high range | not built | at most 1.0 LSB | open: model | none | none |
| dnl | DNL, model, high range | not built | at most 0.5 LSB | open: model | none | none |
| inl_stretch | INL (stretch) | not built | at most 0.5 LSB | stretch, printed only | none | none |
| model_agreement | Model against transistors at full scale | not built | at most 1.0 % | open: model | none | none |
| logic_bench | Self-checking RTL bench failures | not built | 0 | open: sequencer bench | none | none |
| logic_reset | Unknown outputs after reset, Icarus | not built | 0 | open: sequencer bench | none | none |
| setup_slack_slow | Routed sequencer setup slack, slow | not built | at least 0 ns | open: flow | none | none |
| setup_slack_fast | Routed sequencer setup slack, fast | not built | at least 0 ns | open: flow | none | none |
| hold_slack_slow | Routed sequencer hold slack, slow | not built | at least 0 ns | open: flow | none | none |
| hold_slack_fast | Routed sequencer hold slack, fast | not built | at least 0 ns | open: flow | none | none |
| route_violations | Routed sequencer route violations | not built | 0 | open: flow | none | none |

## 3. Tools

The project needs `signoff`, the sign-off command installed on this machine.
Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN
means that every failing item is on the pending list. The other tools are
ngspice 45 with XSPICE, Verilator (through ngspice's vlnggen), Icarus Verilog,
Yosys, KLayout with the kit's PCells, Magic and Netgen (which signoff runs for
extraction and LVS), the IHP SG13G2 kit under $PDK_ROOT, GNU make, and Python 3
with numpy, matplotlib and pytest from PyPI.

The channel benches run the sequencer RTL through d_cosim built with Verilator,
not Icarus. The Icarus bridge reports an error each time ngspice rejects a time
step after the logic has advanced, and any error voids a sign-off run. Icarus
runs the RTL tests.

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
| TRIG | logic | a rising edge in IDLE starts one cycle |
| CODE[9:0] | logic | amplitude code, sampled at TRIG |
| RANGE | logic | 0 for x7, 1 for x70, sampled at TRIG |
| T_PHASE[7:0] | logic | cathodic and anodic width in us, sampled at TRIG |
| T_GAP[7:0] | logic | interphase width in us, 5 or more (a smaller value runs 5) |
| T_DIS[7:0] | logic | discharge time in us before BUSY falls |
| BUSY | logic | high from TRIG to the end of DISCHARGE |

## 6. Sequence

One cycle is listed in the following table. Timed states count a 1 MHz tick from
a divide-by-15 prescaler that restarts at every state entry, and the clock is
gated in IDLE.

| State | Length | Action |
| --- | --- | --- |
| RESET | 1 us | C1, C2 and the OTA input reset, source to dump |
| LOAD1 | CODE clocks | source into C1 |
| SPACE | 1 clock | source to dump |
| LOAD2 | CODE clocks | source into C2 |
| SETTLE | 15 us | OTA input released, C1 selected a clock later, V-to-I on, current into the sink diode, sink to its dump |
| CATHODIC | T_PHASE us | sink moved from its dump onto OUT on the second clock |
| GAP | T_GAP us | sink moved back to its dump on the first clock, OTA input reset for a clock, C2 selected |
| ANODIC | T_PHASE us | range mirror moved from its dump onto OUT on the second clock |
| DISCHARGE | T_DIS us (one clock for 0) | V-to-I off, discharge switch closed |
| IDLE | until TRIG | safe state, discharge switch closed |

CODE = 0 or T_PHASE = 0 runs RESET and DISCHARGE only, so no current reaches OUT.
RST_N low at any time returns to IDLE with the discharge switch closed, and a
TRIG held high through reset does not start a cycle.

## 7. Benches and CPU time

Each bench is a plain ngspice deck in benches/, and the whole-channel decks write
their waveforms for scripts/measure.py, which has its own tests. The
whole-channel decks load OUT and RET with the kit's analog pad cell, feed IREF
from a cascoded reference sink through 2 pF, and take steps of up to 100 ns. The
logic bridge gives every control one 60 ns clock-to-output latency and a skew of
20 ps from the next, which removed the stops at control edges (design notes,
sections 15 and 21).

The rated pulse (channel bench, tt, 433 us simulated) was run for this commit
and for the previous one side by side on a loaded machine. It took 160 s of CPU
against 124 s, 0.37 s against 0.29 s a simulated microsecond, with 5834 time
points against 5763, because the pad cells, the extracted core and the dump
stacks add devices. A 1 us step limit took 2016 points and 55 s against 81 s,
with the same figures at tt, but stopped 7 of the 22 balance runs at ss. The
whole sign-off run is timed in section 2.

## 8. Layout

ctdac_core, the charging source and the hold-capacitor pair, is drawn by
scripts/layout_ctdac_core.py from the kit's PCells. C1 and C2 are eight
45.59 um cap_cmim units each, interleaved in a 4 x 4 common-centroid array
(rows ABBA, BAAB, BAAB, ABBA) inside a ring of 20 dummy units whose plates are
tied to VSS. The top plates reach TopMetal2 straps in channels between the rows,
with a VSS shield between the C1 and C2 straps. The reference, source and
cascode-bias PMOS devices share one NWell row with each pair centred on the bias
source. The core measures 309.8 um by 397.8 um. `signoff run
signoff/ctdac_core.toml` finds no DRC error in the kit's KLayout deck (antenna
and density rules are not run) and an LVS match of 42 devices and 20 ports, and
every bench of the channel simulates its C-only extraction (791 fF of wiring,
45 fF from C1 to C2).

![ctdac_core layout](doc/ctdac_core.png)

## 9. Open items

signoff/pending lists every part not built yet: the real-number model and its
bench, the sequencer bench and flow, the logic fault and the second circuit
fault, and the datasheet's supply-current curves. `.ci/run` prints the list.
