# Drawing the Ck trim in the front-end core

Each section's Ck is a fixed 2.01 um square and three 1 um unit squares. Every top plate sits on the mirror input. The fixed part has its bottom plate on the opposite follower, and each unit has its bottom plate on its own switch node (b0, or b1 for the weight-2 pair), which a pfet_01v8_lvt switch joins to the opposite follower. Two minimum inverters per section turn ck_trim0 and ck_trim1 into the low-active switch gates. All figures come from `signoff run signoff/frontend.toml --only drc,lvs` and `signoff extract signoff/frontend.toml pecwin_frontend` on the script as committed.

The first drawing of the trim put two nfet switches on the mirror input, and all four squares on one bottom plate. That schematic was dropped because an nfet on the mirror input does not turn on at ss and -40 C, so the core was drawn again for the switches on the opposite-phase side.

## Floorplan

- The mirror input carries no switch, so the source row sits right above the mirror-input channel again, with the drain jog 0.6 um above the top vssa track, as before the trim.
- Ck and its units form one column over their own source. Ck is at the foot, beside the stack that takes the mirror input down to the drain. The weight-2 pair sits above it on one bottom plate, and the weight-1 unit on top. One metal-4 spine along the inner edge of the column joins every top plate to Ck.
- The trim row lies above the source row, in the source row's n-well. From the inside it holds the inverter of bit 1, the inverter of bit 0, the weight-1 switch and the weight-2 switch. Each inverter has its pfet in the row and its nfet above the well, on one gate poly, and drives its switch gate on local interconnect.
- The bottom plates reach their switches from below. The weight-1 plate goes straight up on metal 3. The weight-1 unit turns its contact inwards, so the weight-2 contact runs straight up past it on metal 4.
- fp and fn come from the bus on metal 3 to the outer strips of both switches, and down the outer side of the units to the Ck contact.
- The inverter pfets take vdda from the source ring and the nfets take vssa from the screen plate, which also reaches the top channel track. The source and its ring reach the vdda track on metal 1 at the outer edge of the group.
- The trim lines run under the vdda track, so vdda lies between them and vbp_sec. Next to vbp_sec, ck_trim0 coupled 12.6 fF onto it, against 2.0 fF now.
- The row ends keep a dummy source under the n-well, but no dummy switch or inverter. Neither is matched: the switch only sets a pole above 2 GHz (Ron Cu under 70 ps), so an edge effect on its on-resistance does not move the response, and the inverters are static.

The core is 132.0 by 63.2 um (8,342 um2), against 62.0 um (8,181 um2) for the first trim drawing.

## The unit square is below the generator's minimum

The kit's defaults for sky130_fd_pr__cap_mim_m3_1 hold wmin and lmin of 2 um, which its dialog enforces. The script calls `sky130::sky130_fd_pr__cap_mim_m3_1_draw` itself, which does not look at them, and the 1 um square is at the capm.1 minimum of 1.0 um. Both decks pass it, and LVS reads it as w=1 l=1. The 2.01 um square is on the 5 nm grid (a half width of 1.005 um), so no size was rounded.

## The bottom-plate contact takes 1.66 um beside every square

The generator draws every MIM with its bottom-plate contact on one side: metal 3 reaches 1.66 um past capm, with a via3 row and a metal-4 tab on it, so the cell of a 1 um square is 2.86 um wide. Squares side by side do not fit the 7.75 um half of a group, which is why the squares form one column with their contacts on the outer side.

## Spacing of the bottom plates

Two plates of one net closer than 1.2 um need metal 3 over all the space between them (KLayout's capm.2b). In the first trim drawing a fill over the width of a unit only gave 14 errors of capm.2b and 42 of capm.11 in Magic, because the unit's contact tab faced the wider Ck across 0.44 um. The weight-2 pair still shares one plate, so its fill spans the whole width of the cells, tabs included.

Plates of different nets are now 1.55 um apart (capm to capm). Magic keeps capm 1.34 um from any metal 3 that does not surround it (capm.11), and the generator's metal 3 reaches 0.2 um past capm.

## What failed in the new drawing

### fp and fn side by side at the group edges

The first drop of fp or fn to the Ck contact ran just outside that contact, 0.4 um from the drop of the other follower in the next group. fp to fn rose to 13.2 fF, against 7.9 fF in the first trim drawing. We turned the weight-1 unit, so that the weight-2 route no longer needs the outer side, and moved the drop in to 0.3 um from the unit contacts, 1.8 um from the next group's. fp to fn fell to 8.8 fF. Moving the drop another 0.2 um out would take 0.14 fF off the coupling from the follower onto b1 and add 0.44 fF between fp and fn, so we kept 0.3 um.

### The weight-2 stack next to the weight-1 unit

With the weight-1 unit turned, the stack at the foot of the weight-2 switch stood 1.28 um from the capm corner of the weight-1 unit: 14 errors of capm.11 in Magic, and 28 of capm.2b_a in KLayout (1.1 um from the plate grown by 0.14 um, against 1.2 um). The weight-1 unit now sits 0.2 um further in than the column.

### First DRC of the trim row

| Rule | Errors, Magic and KLayout | Cause | Fix |
|---|---|---|---|
| met2.2, m2.2 | 56, 14 | The screen plate ended 0.11 um from the metal 2 of via2 in the plate stacks, which the kit's via2 procedure paints 0.05 um past its box | Column top 1.1 um under the trim row |
| met1.2, m1.2 | 56, 14 | The via1 that tied the source ring to its metal-2 vdda wire stood 0.12 um from the weight-2 stack, because via1 paints metal 1 0.05 um past its box on both sides | Source and ring reach vdda on metal 1 at the outer edge of the group |
| met1.6, m1.6 | 84, 28 | The switch gates are joined on local interconnect only, which leaves the generator's 0.07 um2 metal-1 pad | Pad extended to 0.13 um2 |
| met3.2, m3.2 | 42, 14 | A 0.2 um notch between the follower's link from the weight-1 switch and the stack on the weight-2 switch | One metal-3 block over both |
| met3.6, m3.6 | 42, 14 | A 0.4 um metal-3 pad in the weight-2 stack (0.16 um2) | 0.5 um pad |
| nwell.2a, hvi.5 | 6 and 12, 6 | The switch cells' own n-wells reach 0.5 um above their diffusion, 0.57 um from the next group's across the group edge | The row's n-well covers them, and the nfets sit 0.42 um above it |

## What the drawing adds to the nets

| Net | This drawing | First trim drawing (3cecf77) | Before the trim (a6cb772) |
|---|---|---|---|
| fp, fn | 132.9 and 133.2 fF | 135 fF each | 119 fF each |
| fp to fn | 8.8 fF | 7.9 fF | 6.5 fF |
| fp, fn onto vbp_sec | 1.9 and 1.3 fF | 3.3 and 2.4 fF | 4.8 and 3.6 fF |
| Mirror inputs | 11.97 to 12.49 fF | 11.8 to 12.3 fF | 11.4 to 11.8 fF |
| Opposite follower onto a mirror input | 0.68 to 0.70 fF | 0.74 fF | 0.82 fF |
| Same-phase follower onto a mirror input | 0.024 to 0.046 fF | 0.011 fF at most | under 0.01 fF |
| Bottom plates b0, b1 | 1.93 and 3.98 fF | | |
| Opposite follower onto b0, b1 | 0.15 to 0.19 and 1.07 fF | | |
| b0, b1 onto the mirror input, beside the units | 0.27 and 0.70 fF | | |
| ck_trim0, ck_trim1 | 35.9 and 30.9 fF | 23 and 27 fF | |

- fp and fn lost the shared plate and its fill, and gained the switch sources, the link between them and the drop to Ck. The screen stays under the column. Without it the plates would couple fp and fn onto vbp_sec, which the g reading of frontend_ac already has to avoid (doc/notes/frontend_extracted_bandwidth.md).
- The mirror input lost its jog to the switches and now holds every top plate and the spine. About 0.5 fF of the opposite follower's coupling lies between the plates of the kit's Ck cell itself.
- Ck now sits at the foot of the column, its capm 0.7 um above the top vssa track, so the other section's Ck plate reaches the mirror-input tracks of the group. The nearer track (the B section's) takes 0.046 fF of the same-phase follower, and the farther one 0.024 fF. A screen reaching under the Ck contacts took 0.01 fF off and added 4.5 fF to each follower, so we left it out.
- With a switch open, the opposite follower still reaches the mirror input through its coupling onto the open plate, in series with the unit: about 0.1 fF for weight 1 and 0.6 fF for weight 2. The plates' own coupling onto the mirror input adds to the units while the switch is closed. On the extracted core trim_search at tt gives a mean g of 0.396, 0.555, 0.693 and 0.842 for codes 0 to 3, steps of 0.159, 0.138 and 0.149 for one unit each.
