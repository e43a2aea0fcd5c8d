# Metal 3 near the MIM capacitors

## What failed

Magic reported 112 errors of capm.11, "MiM cap spacing to unrelated metal3 < 1.34um", on the stack that brings the Ck top plate down to the mirror-input drain. Its metal 3 sat 0.58 um below the capm edge.

## Cause

Any metal 3 that is not the bottom plate must stay 1.34 um from capm, so a via stack cannot sit beside the capacitor.

## Fix

- The stack sits on the drain route at the jog under the source, at least 1.64 um below capm. Metal 4 runs from the top plate down to it over the vssa shield.
- The two output lanes that pass between the Ck of a group are also metal 3. They sit 0.55 um either side of the group centre, which keeps the group at least 4 (capm half width + 1.34 + 0.7) um wide, 12.5 um for the current Ck.
