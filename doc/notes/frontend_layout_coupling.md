# Coupling between the halves in the drawn core

## What failed

The first extraction of the drawn core put 12.7 fF between fp and fn and 2.17 fF between sp[k] and sn[k] of every comparator. Both act twice over on a differential signal.

## Cause

- The fp and fn buses were 1.0 um of metal 3, 0.6 um apart, along the whole 105 um row.
- The two output tracks of a group ran 0.44 um apart over the mirror row, and the two output lanes 0.6 um apart down the group centre.

## Fix

- The buses are 0.6 um wide and 3 um apart. fp to fn fell to 7.1 fF. With 8 um between the buses it was still 5.2 fF, so the rest is spread over the followers, the Ck jumpers and the strip drops, and we kept 3 um.
- The output tracks lie at opposite edges of the mirror row and the lanes 1.1 um apart, which took sp[k] to sn[k] to 1.40 fF.
- A vssa lane of metal 3 between the two output lanes took that coupling to 0.62 fF but added 1.3 fF to ground on each section node (9.27 fF in all against 8.79 fF), so it gained nothing on the differential load and was left out.

All figures come from `signoff extract signoff/frontend.toml pecwin_frontend` on the current sizes.
