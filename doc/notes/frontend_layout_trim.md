# Drawing the Ck trim in the front-end core

The trim gives each section a Ck of a fixed 2.01 um square and three 1 um unit squares, two nfet switches on the mirror-input side, and two new ports, ck_trim0 and ck_trim1. The section sources became pfet_01v8_lvt at the same size. All figures come from `signoff run signoff/frontend.toml --only drc,lvs` and `signoff extract signoff/frontend.toml pecwin_frontend` on the script as committed.

## The unit square is below the generator's minimum

The kit's defaults for sky130_fd_pr__cap_mim_m3_1 hold wmin and lmin of 2 um, which its dialog enforces. The script calls `sky130::sky130_fd_pr__cap_mim_m3_1_draw` itself, which does not look at them, and the 1 um square is at the capm.1 minimum of 1.0 um. Both decks pass it, and LVS reads it as w=1 l=1. The 2.01 um square is on the 5 nm grid (a half width of 1.005 um), so no size was rounded.

## The bottom-plate contact takes 1.66 um beside every square

### What we met

The generator draws every MIM with its bottom-plate contact on one side: metal 3 reaches 1.66 um past capm, with a via3 row and a metal-4 tab on it, so the cell of a 1 um square is 2.86 um wide. Units side by side, or beside Ck, do not fit the 7.75 um half of a group with the output lanes at its centre.

### Fix

- Ck and its units form one column over their own source, units below Ck, capm 0.84 um apart (capm.2a), 7.53 um tall in all, with every contact on the outer side. The outer tabs of two neighbouring groups stay 1.4 um apart on metal 3.
- The units keep the inner side free for the metal-4 routes from their top plates down to the switches, and Ck keeps it free for its top plate's route to the source drain, which now sits on the inner side of the source.

## One bottom plate for the column

### What failed

A first metal-3 fill that joined the plates only over the width of a unit (capm plus 0.2 um) gave 14 errors of capm.2b in KLayout ("min. spacing between met3_bot_plate : 1.2um") and 42 of capm.11 in Magic ("MiM cap spacing to unrelated metal3 < 1.34um"), all between Ck and the unit below it.

### Cause

KLayout takes each capm grown by 0.14 um as a bottom plate, and two such plates closer than 1.2 um must have metal 3 over all the space between them. Ck is wider than a unit, so the part of its plate beyond the fill faced the unit's own contact tab across 0.44 um without common metal. Magic counts that tab as unrelated metal 3, since it does not surround Ck.

### Fix

The fill spans the whole width of the unit cells, tabs included, from the lowest unit to the middle of Ck, so the column has one bottom plate of metal 3.

## Metal 4 where a route meets a top plate

### What failed

The first drawing gave 56 errors of m4.1 and 14 of m4.2 in KLayout, and 28 of met4.1 and 70 of met4.2 in Magic, at the joints of the unit routes.

### Cause

The 0.3 um routes met at their centre lines, which left notches narrower than 0.3 um at each corner. The weight-1 route also ran down 0.17 um beside its own unit's top plate, which is a notch of the same net.

### Fix

Each unit's stub is as tall as its top plate (0.61 um) and reaches the far edge of its route, and the route ends at the stub's centre line.

## Clearance of capm from the via stacks

capm.11 keeps capm 1.34 um from every metal 3 that is not its bottom plate, and KLayout's capm.2b_a keeps such metal 1.2 um from capm grown by 0.14 um. This sets the floorplan rather than failing:

- The lowest unit sits 1.65 um above the centre line of the switch row, where the 0.5 um metal 3 of the two unit stacks lies.
- Ck starts 1.65 um from the drain, where its top plate comes down to the mirror input on a stack beside it.
- The switch row, the two trim lines and the jog need 2.8 um more between the mirror-input channel and the source row. The core grew from 59.5 to 62.0 um high (signoff's area figure, 7,854 to 8,181 um2).

## What the kit's cells add to fp and fn

### What we met

fp and fn each carry 135 fF of wiring on extraction, against 119 fF on the previous core. The coupling between fp and fn rose from 6.5 to 7.9 fF, while their coupling onto vbp_sec fell from 4.8 and 3.6 fF to 3.3 and 2.4 fF. The previous core was extracted at commit a6cb772 in the same way.

### Cause

Four squares with their own contact tabs, and the fill between them, make each section's bottom plate about twice the area of the old single Ck plate. It lies on the vssa plate of metal 2 that screens it from the source below, whose gate is vbp_sec, and its tabs reach past that plate over the source's vdda strip: each follower has 6.3 fF more to vssa and 2.8 fF more to vdda. The unit routes on metal 4 over the plate, and the plates of the kit's cells themselves, couple 0.31 fF to each weight-1 top plate and 0.73 fF to each weight-2 one (7.3 fF on each follower). Alone, a 1 um cell holds 0.14 fF between its plates and the 2.01 um cell 0.51 fF.

### What we kept

- The screen stays. Without it the plate would couple fp and fn onto vbp_sec, which the g reading of frontend_ac already has to avoid (doc/notes/frontend_extracted_bandwidth.md).
- The coupling onto the unit top plates is in parallel with the units, so it adds about 12% to the weight-1 step and 14% to the weight-2 step, and keeps their ratio near 2.
