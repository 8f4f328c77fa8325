# gs_buf layout DRC failures

Three DRC failures were met while drawing gs_buf. All were found by `signoff run signoff/gs_buf.toml --only drc` in the kit's KLayout deck, and Magic's full rules had nothing further to report once they were fixed.

## Implant spacing between neighbouring devices

The first build had 70 nsdm.1 and 33 psdm.1 errors (implant spacing under 0.38 um). Every device carried its own nsdm or psdm box, 0.125 um beyond its diffusion, and neighbouring diffusions are 0.27 um apart. The boxes of two neighbours were therefore only 0.02 um apart.

One box over a whole row would have closed the gaps, but it would also have covered the gate contacts of the shorter devices in a row of mixed widths (a 0.42 um bleed device next to a 4.4 um output unit). The gap between two neighbours is now filled with implant up to the top of the lower of the two diffusions. Neighbours that share a diffusion need no fill. The row implant then becomes one polygon with steps, and each notch above a short device is wider than 1 um.

## Via spacing in the shared pair channel

When pair rows 1 and 2 were first made to face one channel, one via.2 error (via spacing under 0.17 um) appeared in that channel. The sideways shift of the mirrored row was chosen so that no stub could cross the track of another net, but stubs of the same net were allowed at any distance. Two of them then landed on one track with their vias closer than 0.17 um. The shift search now accepts two stubs closer than the stub spacing only if they belong to the same net and lie on exactly the same x, where the two vias coincide.

## MIM clearance to the risers

The first build with the MIM capacitors had four capm.2b_a errors (bottom plate to other met3 under 1.2 um), at the lower corners of CC1 and CD2 next to the INP and INN risers. The script kept each capm 1.34 um from the risers, measured as a straight line between corners. The deck instead grows the capm by 0.14 um with square corners before it measures, so a diagonal gap of 1.34 um from the capm is only about 1.14 um from the grown plate.

The clearance is now taken on the x or the y axis alone, which also covers Magic's 1.34 um capm.11. Both decks then reported no error, and CC1 and CD2 moved 0.5 um and 0.14 um away from the risers.
