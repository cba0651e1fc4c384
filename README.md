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

The following table gives the worst figure of every built row at each corner
where it is set. All figures come from `signoff run signoff/stim.toml` of
commit 4a37edd on a clean clone (99 runs, none of them stopped). They are
from the schematic, with ctdac_core simulated from its C-only extraction, and
the idle bench runs the synthesised sequencer as kit-cell transistors. Rows
marked as project rows are the project's own, not the specification's. A corner
marked "not set" is one where the row is not judged.

| Row | What | tt | ss | ff | Limit |
| --- | --- | --- | --- | --- | --- |
| pulse_typical | Full-scale cathodic current, high range | 469.8 uA | not set | not set | 453.5 to 501.3 uA |
| pulse_corners | Full-scale cathodic current, every corner | 469.8 uA | 390.2 uA | 575 uA | 350 to 650 uA |
| pulse_timing | Worst phase-width error | 0.06782 us | 0.06628 us | 0.06928 us | at most 1.0 us |
| endpoint_linearity | Code 512 against the line through 16 and 1023, both ranges | 0.577 LSB | 0.07229 LSB | 1.114 LSB | at most 2.0 LSB |
| droop | Droop on C2 over 250 us, code 1023 | not set | not set | 0.05517 mV | at most 0.667 mV |
| droop_low_code | Droop on C2 over 250 us, code 16 (project row) | not set | not set | 0.01145 mV | at most 0.667 mV |
| charge_balance | Anodic-to-cathodic charge mismatch, 10 samples a range | 0.4673 % | 0.4044 % | 0.6908 % | at most 2.0 % |
| balance_low_code | Charge mismatch at code 16, both ranges (project row) | 0.8028 % | 0.8935 % | 1.413 % | at most 2.0 % |
| compliance_cathodic | Sink span within 1 % | not set | 2.651 V | not set | at least 2.2 V |
| compliance_anodic | Source span within 1 % | not set | 2.608 V | not set | at least 2.2 V |
| idle_power | Power between pulses | 18 uW | not set | not set | at most 40 uW |
| phase_margin | V-to-I loop phase margin, codes 16 and 1023, both ranges | 81.12 deg | 84.56 deg | 77.28 deg | at least 55 deg |
| power_up | Output current while the supplies ramp | 0.05418 uA | 0.08266 uA | 0.0287 uA | at most 0.47 uA |
| settling | Cathodic settling to 0.5 LSB (stretch) | 0.006814 us | 1.982 us | 0.006616 us | at most 5 us |
| edge_peak | Largest edge current over the phase current (project row) | 1.28 | 1.283 | 1.233 | at most 1.5 |
| edge_charge | Net edge charge over the phase charge (project row) | 0.001349 % | 0.0007478 % | 0.002224 % | at most 0.05 % |
| enable_overshoot | V-to-I enable step overshoot, codes 16 and 1023 (project row) | not set | 0.0106 % | not set | at most 20 % |
| enable_settling | V-to-I enable step settling to 0.5 LSB (project row) | not set | 10.72 us | not set | at most 15 us |
| startup_vcasp | Range-mirror cascode bias start-up (project row) | 54.22 us | 71.22 us | 50.37 us | at most 100 us |
| startup_casc | Charging-source cascode bias start-up (project row) | 50.14 us | 49.98 us | 49.97 us | at most 100 us |
| startup_force | Supply monitor start-up (project row) | 49.5 us | 49.5 us | 49.5 us | at most 100 us |

The drawn core's own configuration, `signoff run signoff/ctdac_core.toml` of
the same run, ends SIGNOFF PASS: no DRC error, an LVS match, and droop on C2
over 250 us at ff from the extraction of 0.0552 mV at code 1023 and 0.0114 mV
at code 16 against 0.667 mV. Every whole-channel run reached its operating
point by dynamic gmin stepping, never by the transient fallback.

The rows of the real-number model (inl, dnl, inl_stretch, model_agreement), of
the sequencer bench (logic_bench, logic_reset) and of the sequencer flow (the
four slack rows and route_violations) have no bench yet and stand in
signoff/pending. The whole `bash .ci/run` of that commit took 1831 s on 8 cores,
31 s over the 30 minutes that CI aims at.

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
