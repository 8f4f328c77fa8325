# gs_comp: OPEN pulse when EN_D releases the clamps

The first clamp scheme tied the mirror diode hard, clamped its gate to VDD and clamped the OTA output to VSS. Between EN and EN_D both gates of the pair are up, so the pair conducted from the mirror clamp through the SENSE side, then backwards through the VTH side into the output clamp. The weak lvt clamp lost that fight and the mirror gate fell to 0.43 V. When EN_D rose the mirror was already fully on, the output overshot the first inverter, and OPEN pulsed high for about 90 ns.

The comp bench showed it at the sf_cold corner run at 85 C instead of -40 C (`--at temp=85`, samples 0), with open_wake_v = 1.64 V and 8.8 uA through gs_comp during the wait for EN_D. The five signoff corners did not show it.

We put a transmission gate in the diode connection, opened while EN_D is low. The SENSE side then has no drain path during the wait, and after the release the mirror gate falls from VDD to its working level, so the mirror current rises from zero. The gate carries no DC current and does not move the trip point. The same run now gives open_wake_v = 0.1 mV and 1.4 nA during the wait. No signoff row covers this case, so it is only kept as this crossing run.

The clamps and the transmission gate now follow EN_I rather than EN_D, and OPEN is gated by EN_D after the inverter (see the comparator design note). There is then no wait with both clamps on, so the fight described here cannot start. The crossing run at sf_cold and 85 C was repeated on the new scheme and is given in the comparator design note.
