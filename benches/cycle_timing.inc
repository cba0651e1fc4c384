* ----------------------------------------------------------------------------
* cycle_timing.inc  length of one stimulation cycle for deck timing
* ----------------------------------------------------------------------------
* Times in seconds from the trigger, for code c and the settings in us. The
* measurements take every phase window from the steering lines, so these only
* size runs and place triggers.

* WAKE
* The first cycle after reset, and every cycle from low-power idle, runs WAKE
* between the trigger and RESET. wake_us must equal the sequencer's WAKE_US.
.param wake_us = 60

* SETTLE
.func settle_us(c) {15}

* Start of CATHODIC
* The trigger synchroniser takes up to three clocks (0.2 us), then RESET, LOAD1,
* SPACE and LOAD2 follow. The times leave out WAKE. LOAD2 lasts c2 clocks (CODE_A of an asymmetric pulse).
.func cathodic2_s(c, c2) {(0.2 + 1 + settle_us(c))*1u + (c + c2 + 1)/15e6}
.func cathodic_s(c) {cathodic2_s(c, c)}

* End of ANODIC
* The sequencer lengthens a gap shorter than 5 us to 5 us. anodic_us is the
* anodic width with its trim.
.func anodic_end2_s(c, c2, phase_us, gap_us, anodic_us) {cathodic2_s(c, c2) + (phase_us + max(gap_us, 5) + anodic_us)*1u}
.func anodic_end_s(c, phase_us, gap_us) {anodic_end2_s(c, c, phase_us, gap_us, phase_us)}

* Whole cycle and the pause before the next trigger
* The 5 us pause covers a phase a few clocks longer than its pin, and the CODE
* change 2 us before the next trigger.
.func cycle_s(c, phase_us, gap_us, discharge_us) {anodic_end_s(c, phase_us, gap_us) + (discharge_us + 5)*1u}
