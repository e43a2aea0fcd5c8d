# Abutted guard rings in the drawn core

## What failed

The first placement abutted the generator's guard rings of the mirror units at a 2.13 um pitch, so that neighbours shared one ring. Magic's full rules on the written GDS reported 1,792 errors of "This layer can't abut or partially overlap between subcells" along the mirror row. When the units lost their rings the row narrowed, and the sources followed it to a 5.35 um pitch, where their 5.96 um n-wells overlapped: 780 more errors of the same kind and 1,425 of diffusion spacing.

## Cause

Magic accepts a layer drawn by two subcells only where the shapes coincide or stay apart. The rings of two units overlap by their contact width, and the wells and implants around them overlap only partly.

## Fix

- The mirror units are drawn without rings, on one substrate tap line under the row, at 1.78 um or more a unit.
- The sources and the strips keep their own rings, with at least 0.3 um between the wells of neighbours. The n-well of the source row is filled across those gaps in the top cell.
- The group width is the largest of the three rows and of the Ck clearance (see the MIM note). It is 12.6 um at the current sizes, set by the sources, with mirror units at 2.1 um, sources at 6.3 um and strips at 3.15 um.
