# OPEN during wake-up and the EN_D release

The plan released the comparator (EN_D) about 1 us after EN, while VTH settles from its clamp in about 3 us (bias testbench: 2.8 us at sf_cold, 3.6 us at fs_hot). A wake with SENSE ahead of VTH would then flag a good sensor as open, and the first function testbench could not see it, because it woke the channel only at 30 kOhm and 3 kOhm.

We checked the race with gs_bias patched to the plan's early release (EN_D capacitor cut from 35 x 35 um to 5 x 5 um, in a copy of the project), which puts EN_D 1.7 us after EN and 1.2 to 1.9 us before VTH has settled (bias testbench at tt, sf_cold and fs_hot). The function testbench, which now also wakes at 60 kOhm in the 10 uA range and at 6 kOhm in the 100 uA range, still read OPEN below 0.3 mV through every wake at those three corners. In this design SENSE rises only as fast as VBP comes up, and VTH takes its current from a U line that starts with VBP, so SENSE did not overtake VTH. That is a property of the present sizes, not a guarantee.

EN_D is therefore released from a ramp that the same kind of U current charges into several times the VTH filter capacitance (three times at first, five times since the restart on EN pulses), so it trips after VTH at every corner whatever the current. The row open_valid holds EN_D after VTH within 5 mV at every corner, and open_valid_time bounds EN to EN_D at 6 us, the time after which OPEN is valid.
