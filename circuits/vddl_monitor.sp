* ----------------------------------------------------------------------------
* vddl_monitor.sp  holds the level shifters safe until VDDL is valid
* ----------------------------------------------------------------------------
.subckt vddl_monitor VDD VDDL VSS force

* VDDL detector
* The pull-up is on from the first volt of VDD with no bias, so force is high before
* any latch can settle on mismatch.  The sense device trips near 0.75 V of VDDL.
xpu1 pu  VSS VDD VDD sg13_hv_pmos w=0.3u l=50u as=0.15p ad=0.15p ps=1.6u pd=1.6u   ; two long devices, ~0.25 uA
xpu2 det VSS pu  VDD sg13_hv_pmos w=0.3u l=50u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xsn  det VDDL VSS VSS sg13_hv_nmos w=0.3u l=1u as=0.15p ad=0.15p ps=1.6u pd=1.6u   ; trips near 0.7 V

* Output buffer
xp1 detb det VDD VDD sg13_hv_pmos w=0.5u l=0.45u as=0.25p ad=0.25p ps=2u pd=2u
xn1 detb det VSS VSS sg13_hv_nmos w=0.3u l=0.45u as=0.15p ad=0.15p ps=1.6u pd=1.6u
xp2 force detb VDD VDD sg13_hv_pmos w=4u l=0.45u as=2p ad=2p ps=9u pd=9u           ; drives 15 force gates
xn2 force detb VSS VSS sg13_hv_nmos w=2u l=0.45u as=1p ad=1p ps=5u pd=5u

* Power-on kick
* The pull-up is in weak inversion below about 1 V of VDD, so a capacitor from VDD
* carries det up with the ramp and force leads the latches.
xkick det VDD cap_cmim w=12u l=12u $ about 0.2 pF, 13 nA at a 50 us ramp

xcw1 det   VSS cparasitic c=2f
xcw2 force VSS cparasitic c=40f

.ends vddl_monitor
