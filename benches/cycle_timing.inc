* ----------------------------------------------------------------------------
* cycle_timing.inc  length of one stimulation cycle for deck timing
* ----------------------------------------------------------------------------
* Times in seconds from the trigger, for code c and the settings in us. The
* measurements take every phase window from the steering lines, so these only
* size runs and place triggers.

* SETTLE
.func settle_us(c) {15}

* Start of CATHODIC
* The trigger synchroniser takes up to three clocks (0.2 us), then RESET, LOAD1,
* SPACE and LOAD2 follow.
.func cathodic_s(c) {(0.2 + 1 + settle_us(c))*1u + (2*c + 1)/15e6}

* End of ANODIC
* The sequencer lengthens a gap shorter than 5 us to 5 us.
.func anodic_end_s(c, phase_us, gap_us) {cathodic_s(c) + (2*phase_us + max(gap_us, 5))*1u}

* Whole cycle and the pause before the next trigger
* The 5 us pause covers a phase a few clocks longer than its pin, and the CODE
* change 2 us before the next trigger.
.func cycle_s(c, phase_us, gap_us, discharge_us) {anodic_end_s(c, phase_us, gap_us) + (discharge_us + 5)*1u}
