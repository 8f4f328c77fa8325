# gs_comp: tail copied a stale VBN unit

The tail of the OTA must be the same device as the VBN unit of gs_bias. Any other W/L scales its current by the ratio of W/L at best. The unit first read nfet_01v8 W = 5 um and L = 15 um, and the tail was drawn to match. gs_bias then moved its unit to W = 4 um and L = 20 um.

The comp bench at fs_hot with VDD at 1.98 V (samples 0) showed it with i_en_ua = 1.57 instead of about 0.95. The tail carried 1.56 uA at the V_GS that gives the diode 1 uA, close to the W/L ratio of 1.67. The trip point moved by less than 1 mV, because the pair still balances, so the current figure is what catches this fault.

The tail now copies the unit in the `* VBN unit:` comment of gs_bias (W = 4 um, L = 20 um), and the same run gives i_en_ua = 0.95. The tail must follow that comment whenever it changes.
