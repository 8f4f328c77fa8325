# gs_buf layout

The buffer core is drawn by layout/gs_buf.py with gdstk into build/gds/gs_buf.gds, top cell gs_buf:

```
build/venv/bin/python layout/gs_buf.py
```

The script reads every device of spice/gs_buf.spice with its nets, W and L, and draws one nf=1 transistor for each, so that LVS and mismatch see the same devices as the schematic. Each MIM capacitor becomes one capm rectangle of exactly its w and l, because Magic takes both from that rectangle. Devices are placed by their name group (xm11a, xm5, ...), so a change of unit size or of the number of units in a group needs no edit. Only a new group needs a place in one of the row lists, and the script stops with a message when a group has none. The split pair is the exception: its pattern holds exactly six M1A and M2A units and three M1B and M2B units, and another count stops the script until the pattern is redrawn.

## Floorplan

The core is 44.2 by 186.5 um (signoff gives 8247 um2; 44.2 by 175.9 um and 7780 um2 without the R_PR bypass, commit 2c1424c). The first release, without V_PR, was 50.0 by 88.3 um (4414 um2). Every row is followed by its own wiring channel. From the bottom up there are three regions: an n-well with the PMOS rows of V_PR, the p-substrate with every NMOS row, and the main n-well. The damping capacitors stand above the pair rows, over the tail row, and the R_PR bypass capacitors in a row of their own above the block.

| Region | Row, bottom up | Devices, left to right |
|---|---|---|
| n-well (V_PR) | push | PUSH1, PUSH2 |
| n-well (V_PR) | ptat_diode | PD, MFC |
| n-well (V_PR) | ptat_mirror | MF, MPA, MPB, MPC, then SPX, SPP |
| p-substrate | resistors | R_P units 1 and 2, R_PR1, R_PR2, R_P units 3 and 4, each as six strips in series |
| p-substrate | ptat | SPA, ND, then MB/MA/MB with a dummy at each end, then SPN, KPA |
| p-substrate | pull_mirror | NP (two units), then KPN |
| p-substrate | pull1, pull2 | PULL1 and PULL2, cross-coupled (below) |
| p-substrate | output | MBN, MBA, MBB, SBL, then M5/M6 interdigitated with a dummy at each end, then DA2, MC6, SOUT, SCS |
| p-substrate | ncm1, ncm2 | both NL-NCM halves, cross-coupled (below) |
| n-well | pair, rows 1 and 2 | split pair, two rows facing one channel |
| n-well | pair, row 3 | split pair |
| n-well | tail | six MT units, then MTS |
| met3 and capm, over the tail row | MIM | CC1, CS riser, CD2 |
| n-well | mirror | M3/M4 interdigitated with a dummy at each end, then MBP, SG |
| met3 and capm, above the block | bypass MIM | CB1, CB2 |

Interdigitated rows are mirror-symmetric. Half of each group's units are spread evenly over the left half of the row, and the right half is the mirror image, so every group has its centroid at the row centre. A group with an odd count puts one unit in the middle.

### Cross-coupled NL-NCM rows

In the first release the left half (M9B, M9A, M7, M11A, M11B) had a row of its own and the right half another, so M7 and M8, M9 and M10, and M11 and M12 shared no centroid and a gradient across the rows became offset (design review, DR27). Now each of the two rows holds half of every group of both halves, the left half on one side and the right half on the other, and the second row swaps the sides. Read with 7 = M7, 9a = M9A, 9b = M9B, 11a and 11b = M11A and M11B (the right half likewise with 8, 10 and 12) and x = dummy:

```
SD1 x 11a 11b 9b 9a 7 11b 11a | 12a 12b 8 10a 10b 12b 12a x SD2
SA2 x 12a 12b 10b 10a 8 12b 12a | 11a 11b 7 9a 9b 11b 11a x SA1
```

Every left device and its right twin therefore have their centroid at the middle of the two rows. The clamps at the row ends are all of one size, so both rows have the same width and the same centre. The two pull copies of V_PR (two units each) are drawn in the same way in the rows pull1 and pull2, without dummies.

### V_PR

The V_PR devices sit below the output row so that the node-A risers do not cross them. Their PMOS rows have an n-well of their own at the bottom of the core, next to their NMOS rows, because the lines of V_PR carry tens of nA and their wiring slows the start ("Start of V_PR at wake"). A met3 strap up the right ring bar joins the ring of that n-well to the ring of the main n-well. The long V_PR devices (0.42/15 and 0.42/20) are drawn like every other device, with the gate across the row, so they take three PMOS rows and three NMOS rows.

Each res_high_po is drawn as straight strips of the kit's 0.35 um resistor (poly with a 2.08 um head at each end, a 0.19 by 2 um licon slot in each head, li1 over the heads, psdm, npc and one rpm over the whole row). A resistor longer than 40 um becomes an even number of equal strips, joined by li1 at alternate ends, so that both terminals come out at the top. LVS adds series strips back into one device, and signoff accepts the extracted sky130_fd_pr__res_high_po_0p35 against the schematic's res_high_po of w = 0.35. The row starts 0.75 um above the ring bar to keep psdm.1 to the ring's own psdm.

### Split pair

The 18 pair units stand on a 3 by 7 grid with three fill cells (x), which are shorted dummies. The table reads a = M1A (drain A1), b = M2A (A2), c = M1B (D2) and d = M2B (D1).

| Row | Columns 1 to 7 |
|---|---|
| 3 | x c d a b a b |
| 2 | a b d x c b a |
| 1 | b a b a c d x |

The a and b sets are point-symmetric about the centre cell, and the d set is the point image of the c set. All four devices therefore have their centroid on the centre cell, so A1 against A2, D1 against D2 and both 2:1 ratios share one centroid. Every device has a third of its units in each row.

Rows 1 and 2 face one shared channel, with row 2 mirrored. Row 2 is shifted sideways by the smallest step that keeps its met1 stubs clear of the stubs of row 1 (1.0 um with today's sizes). The shift moves a third of every device, so the centroids stay common. Short pair units can leave no such shift, and the script then gives each pair row its own channel.

### MIM capacitors

The edge-damping capacitors CC1 (9 by 9 um, C1 to OUT) and CD2 (6.4 by 6.4 um, D2 to OUT) stand side by side in the one place that the risers leave free. Above pair row 3 only the CS riser still runs between the BL and G34 risers, and it ends in the tail channel. Both capm bottoms sit 0.14 um above the lower edge of the ring bar over pair row 3, so the plates cover the tail row and not the pair channels, where A1, A2 and D2 run.

Each capm keeps 1.34 um from the met3 of every riser, measured on the x or the y axis alone (gs_buf layout DRC failures, "MIM clearance to the risers"). The script places each capacitor as near as that allows to centred on the point where its top plate drops. CC1 is held right of the INP riser and CD2 left of the INN riser, which puts the CD2 drop 1.8 um inside its right edge.

The R_PR bypass capacitors CB1 (G1 to D1) and CB2 (G2 to D2), 16 by 9.4 um each, did not fit beside them. They stand in a row 0.6 um above the top ring bar, where no riser runs, each centred as near as the row allows on the midpoint of its two drops.

The first build of the new netlist stopped on the MIM lines, because the reader took W and L from the token positions of a transistor line. The reader now parses MIM lines on their own.

### Rings

The NMOS rows sit in a p+ tap ring (VSS) with a tap bar between rows, and the PMOS rows in an n+ tap ring (VDD) inside the n-well, built the same way. Each ring carries li1 and met1 with contacts every 0.51 um. The p+ ring is the only substrate tap, so VSS is the one ground.

## Wiring

Every source, drain and gate contact has a met1 stub that runs up (down in the mirrored pair row) into the channel of its row, where a via1 lands it on the met2 track of its net. Each row has a fixed list of tracks in layout/gs_buf.py, and the supply tracks end on the ring bars. Nets that appear in more than one channel are joined by vertical met3 risers at fixed fractions of the core width. The ports are labelled on met3 (VBT, EN_I, EN_N, INP, INN, OUT) and met1 (VDD and VSS on the rings) with text on the kit's label layers and pin shapes on its pin layers.

Node A needed the most care (next section). A1 and A2 have the lowest track in their rows, so their stubs are short, and they keep 0.8 um of extra clearance to the next track. They never run beside each other: VDD lies between them in the pair channels and VSS in the output channel. Diffusion contacts on A1 and A2 carry three cuts at the head end of the device instead of a column along its whole width. These drains carry under 1 uA, and the shorter li1 strip takes about 4 fF off each node. Every other diffusion has a full column of cuts. Gate poly runs across the full gate length only for the 0.13 um endcap, then narrows to 0.37 um under the gate contact, which keeps the long gates (the pair, DA2) from carrying a wide poly head.

Both MIM bottom plates are OUT, so they form one met3 shape. Each plate encloses its capm by 0.14 um, a 1 um bar joins their tops above the end of the CS riser, and a 0.6 um strap runs up over the mirror row to a via2 on the OUT track of the mirror channel. Each top plate has one via3 at its bottom edge and drops in met4 to its net. One via is enough for a capacitor, and it keeps met4 off the capm, which Magic would extract as coupling to the bottom plate.

- D2 lands on the top of its own riser, on a via3 stacked over the via2 of the pair-3 channel. It gains 2.7 um of met4, which crosses the CS, INP and INN tracks of that channel.
- C1 now spans both NL-NCM rows and has a riser, so its met4 drops onto the top of that riser. The 167 fF of CC1 itself sits on C1, so this wire matters little.

Each bypass capacitor has a via3 at the bottom edge of its capm for the top plate (G1, G2) and one on a 0.6 um met3 lip below the capm for the bottom plate (D1, D2), and both drop in met4 onto the tops of their risers, the G drops about 54 um and the D drops about 29 um. The G1 and D1 drops cross CC1, and the G2 and D2 drops cross CD2, whose own D2 drop they share. The script checks that drops of different nets keep the met4 spacing.

## Extracted capacitance

The wiring capacitance below is the sum of every capacitor that Magic extracts on the node (to the substrate, the supplies and other nets). It comes from the extraction of the whole `signoff run signoff/gs_buf.toml` described under Results. Device capacitance (gates and junctions) is in the models and not in this table.

| Node | First release | Redrawn with V_PR | With the R_PR bypass | Largest parts now |
|---|---|---|---|---|
| A1 | 36.5 fF | 36.0 fF | 36.1 fF | VSS 10.7, VDD 5.5, G1 2.4 |
| A2 | 41.0 fF | 43.5 fF | 43.6 fF | VSS 12.5, VDD 5.7, G2 3.6 |
| D1 | 48.6 fF | 48.9 fF | 58.7 fF | VSS 18.3, G1 8.9, D2 6.2 |
| D2 | 49.6 fF | 49.9 fF | 59.3 fF | VSS 15.3, G2 8.8, D1 6.2 |
| G1 | (D1) | 39.8 fF | 48.1 fF | VSS 10.6, D1 8.9, C1 7.0 |
| G2 | (D2) | 42.6 fF | 49.5 fF | VSS 11.6, D2 8.8, C2 4.6 |
| G34 | 33.6 fF | 35.1 fF | 36.2 fF | VDD 14.0, OUT 7.0, VBT 2.9 |
| CS | 38.2 fF | 40.5 fF | 40.6 fF | INP 7.7, VDD 6.1, D2 3.3 |
| OUT | 46.9 fF | 48.5 fF | 53.2 fF | VDD 9.6, VSS 9.5, EN_N 8.5 |
| C1 | 26.6 fF | 22.7 fF | 24.1 fF | G1 7.0, VSS 5.3, C2 3.4 |
| PN | | 61.4 fF | 61.4 fF | VSS 32.9, PP 6.3, PX 5.5 |
| PP | | 37.6 fF | 37.6 fF | VDD 17.5, PN 6.3, VSS 5.7 |
| PS | | 14.8 fF | 14.8 fF | VSS 4.7, PN 2.7, PA 2.1 |

The bypass column comes from `signoff extract signoff/goldcrest.toml gs_buf` on the layout of 9f4b48d. The bottom plates of CB1 and CB2 add about 4 fF to VSS on D1 and D2. Where the met4 drops cross CC1 and CD2, each of D1, D2, G1 and G2 gains 1.0 to 1.3 fF to OUT, and G1 gains 2.4 fF to C1.

The redrawn column comes from `signoff extract signoff/goldcrest.toml gs_buf` on commit 2d34392 (circuits of 2c1424c, with the start kick of V_PR), the first from the first release's run. PN carries 8 fF more wiring than without the kick (eb594a3), because the NP row now also holds the kick device KPN. In the first release the M11 and M12 gates were D1 and D2 themselves. A2 carries 7 fF more than A1, mostly the ceiling diode DA2 and its wiring in the output row and the E6 track beside it. The first drawing of the cross-coupled rows put the PA and PX risers beside the A1 and A2 risers, which added 3.8 fF to each node; the B1 and B2 risers now stand there instead, because B1 and B2 are low-impedance nodes and their risers are short.

The MIM capacitance itself is a device (two sky130_fd_pr__cap_mim_m3_1 in the extracted netlist) and is not in the table. The node-A wiring is about four times its 10 fF estimate. A1 lost 4.7 fF with DA1, while A2, which kept its diode, is unchanged. OUT carries 14 fF more than on the earlier layout, from the plates, the bar and the strap, mostly to VDD and to G34 under the strap. Each shared M11 and M12 drain gives its two devices 1.11 um2 and 6.37 um of junction each, against 1.74 um2 and 12.58 um in the schematic, which pays back part of the wiring.

The devices on node A are larger still. On the earlier netlist (pair units of 1.75/5.6 and a diode on each node) an operating point of the tt deck (5 pF, 0.6 V) gave about 205 fF on A1 and 180 fF on A2, which was the gate capacitance (cgg) of M5, M7 and DA1 (M6, M8 and DA2) plus the junction and overlap capacitance of the drains of M11, the pair, the bleed sink, the ceiling diode and the clamp. Node A then totalled about 245 fF and 220 fF. The 70 fF node-A budget of the plan was therefore already exceeded by the devices, before any wiring. We did not repeat that sum on today's netlist. The phase margin is what judges it, and it holds at every corner (Results).

To see which wiring matters, we reran the pm deck of that run at ff_hot, 5 pF and 0.6 V with the wiring capacitors of one group of nets removed from its extracted netlist.

| Capacitors removed | pm_deg |
|---|---|
| none | 67.0 |
| A1 and A2 | 69.6 |
| D1 and D2 | 67.9 |
| C1 and C2 | 67.1 |
| B1 and B2 | 66.7 |
| CS, G34, E6, OUT, INP and INN | 67.8 |

Node-A wiring costs about 0.034 deg per fF (2.6 deg for 77.5 fF), half of the 0.07 deg per fF measured on the earlier netlist, and it is still the wiring most worth more effort. The D wiring is worth about 1 deg. The OUT wiring, plates included, is worth less than 0.1 deg (67.0 with OUT alone removed). For comparison the schematic, which no longer carries wire estimates, gives 69.3 deg at that point (`signoff sim signoff/gs_buf.toml pm --schematic`).

## Node-A attempts

Once the first cut passed DRC and LVS, node A carried 77 fF of wiring and the phase margin had almost no room. Each step below was extracted with `signoff extract` and checked with the pm bench at 5 pF and 0.6 V, the worst condition at every corner. All of them were made on the earlier netlist.

| Layout | A1 wiring | A2 wiring | pm_deg, ff_hot | pm_deg, tt |
|---|---|---|---|---|
| first cut: met1 stubs along the whole device, no shared diffusion | 76.9 fF | 76.0 fF | not run | not run |
| one mcon at the head end of each contact column | 61.9 fF | 61.0 fF | 60.3 | 61.5 |
| shared diffusions, A1 and A2 tracks apart with 0.3 um of clearance | 49.5 fF | 49.4 fF | 62.2 | 63.4 |
| pair rows 1 and 2 facing one channel | 47.7 fF | 46.8 fF | 62.3 | 63.5 |
| three cuts on node-A contacts, 0.8 um clearance | 41.7 fF | 41.3 fF | 62.7 | 63.9 |
| narrow gate heads, matching order in the left and right rows (final) | 41.2 fF | 40.9 fF | 62.9 | 64.1 |

In the first cut the three met1 stubs of each device ran side by side down its full width, 0.3 to 0.4 um apart, and the node-A stubs coupled to the gate and source stubs next to them. The largest single gain came from sharing the M11 and M12 drains. Moving the bleed sinks MBA and MBB from the output row into the left and right rows took only 1 fF off A1 and nothing off A2, so they stayed in the output row.

On today's netlist the final layout, with the MIM capacitors added, gives 36.5 fF on A1 and 41.0 fF on A2, and the phase margin has 7 deg of room at ff_hot (Results). No further node-A step was needed.

## Results

The whole `signoff run signoff/gs_buf.toml` of CI on commit 9f4b48d (drc, lvs, pex and the pm bench at five corners, on the extracted netlist) ended in SIGNOFF PASS, as it did on 2c1424c without the R_PR bypass.

| Check | Result |
|---|---|
| drc | no violation in the kit's KLayout deck or in Magic's full rules |
| lvs | match in netgen, 119 devices and 8 ports (117 without the R_PR bypass) |
| phase_margin | at least 66.6 deg, worst at ff_hot, 5 pF, 0.6 V |
| faults | pair_fill_live caught by lvs |

| pm_deg at 5 pF and 0.6 V | tt | ss_cold | ff_hot | fs_hot | sf_cold |
|---|---|---|---|---|---|
| with the R_PR bypass, extracted (9f4b48d) | 68.6 | 70.8 | 66.6 | 69.2 | 68.0 |
| redrawn with V_PR and the start kick, extracted (2c1424c) | 68.9 | 71.1 | 66.9 | 69.5 | 68.4 |
| redrawn with V_PR, extracted (eb594a3) | 68.9 | 71.1 | 66.9 | 69.5 | 68.4 |
| first release, extracted (872e243) | 69.0 | 71.3 | 67.0 | 69.7 | 69.3 |
| first release, schematic | 71.3 | 73.4 | 69.3 | 71.6 | 71.9 |

With V_PR and x = 2 the schematic gains about 1 deg at four corners ("gs_buf floating source V_PR"), and the redrawn layout gives it back, mostly through the G1 and G2 nodes and the R_PR pole. At 20 and 50 pF and at 0.05 V every margin of the extracted layout is above 73 deg. Above 90 degrees these figures show the low loop gain at 0.05 V, not extra margin.

## Limits of this layout

- The extraction is capacitance only, so the resistance of the three-cut contacts on node A is not simulated. Those drains carry under 1 uA, so we expect no measurable effect.
- The pair pattern is fixed to the 6:6:3:3 unit count.
- Rows list their device groups by name. A group that the netlist leaves out is skipped, and a track left without a terminal is not drawn, so a netlist with a device missing still draws and LVS compares it. The planted fault without the PTAT part of V_PR relies on this.
- Other sizes were drawn from two scratch netlists before the MIM capacitors were added, and both passed drc and lvs (`signoff run --only drc,lvs` on a copy of the project). One had pair units of 3/0.35 (which drop the facing channel), NL-NCM units of 4/0.5, output units of 6/0.5 and mirror units of 8/2. The other had six M11A and M12A units, six M5 units and nine tail units.
- The damping capacitors must have their bottom plates on one net and fit in one row above the pair rows, clear of the risers. A capacitor named in TOP_MIMS goes to the row above the block, and both of its nets need a riser. The script stops with a message otherwise. A top-plate net with no riser needs its drop in MIM_DROPS of layout/gs_buf.py.
- Only gs_buf is drawn, and this configuration covers the phase margin of the buffer alone. Wake-up, slew and every other row of the channel run on this extracted netlist in signoff/goldcrest.toml, where gs_buf has its layout key.

## Layout fault

tests/faults/pair_fill_live.patch draws the three fill cells of the pair array as the template M1A unit itself instead of a shorted copy of it. M1A then has nine live units, so LVS fails on its width (19.8 um in the layout against 13.2 um in the schematic) while DRC stays clean. It is listed as a fault in signoff/gs_buf.toml. On a copy of the project, LVS passed before the patch was applied and failed after it. A first candidate reversed the track-order test of the facing pair rows, but the search then found the same shift as before, so nothing shorted and LVS passed. It was not kept.
