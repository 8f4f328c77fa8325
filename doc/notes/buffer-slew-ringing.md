# gs_buf ringing after a large step

The first version of the slew deck, run with a scratch bias at every corner, measured the falling edge at about 0.06 V/us. The waveform showed why. After the rising step OUT overshoots to about 1.0 V and rings below 0.5 V within 150 ns, so the first falling crossings of 0.5 and 0.2 V were found inside that ringing and not on the falling edge.

During the rise, A2 follows the pair's common source up to about 0.9 V, because INN is still low. When OUT passes INP, A2 has to come down through M12A and M12B from D2 (about 1 uA from M1B), while A1 has to be charged by M1A from the tail current. Both nodes carry well over 100 fF once M5, M6, M7 and M8 are in strong inversion, so the output runs on for tens of ns. The ring period is about 180 ns. Smaller M3 and M4, or K1 down to 0.5, cut the overshoot by less than a quarter in scratch decks.

The slew bench now searches each crossing from its own input edge (td of 10 and 16 us), fails the run if OUT is not within 50 mV of 0.6 V just before the falling edge, and prints the rising overshoot as overshoot_rise_mv. The overshoot is 391 to 453 mV at the five corners. It does not fail a row of the buffer, but it lengthens settling after large steps, and the wake rows should be read with it in mind.

The margin against this behaviour is small. In scratch decks, pairs of 2/5 and 1.7/5 units (instead of 1.25/4) did not settle after the rising step at fs_hot or ff_hot and sat near 1 V or near VSS until the next edge. With the kept sizes the slew bench finds OUT within 7 mV of 0.6 V before the falling edge at all five corners.

The overshoot is the damped form of a large-signal limit cycle, which several sizings of the second design attempt entered outright ("gs_buf limit cycle after large steps"). The third design attempt bounded the node-A swing, and the overshoot fell to 59 to 127 mV on the rising edge and at most 91 mV on the falling edge (slew, samples 0, five corners). Two caps from OUT into D2 and C1 now damp both edges ("gs_buf overshoot on large steps at light load"). Into 20 pF the rising overshoot is 0 to 40 mV and the falling one at most 82 mV (slew, samples 0, five corners). The slew bench now requires OUT to be within 20 mV of its final level and to move by less than 2 mV in the last 0.9 us before each edge and at the end.
