# Ratios 6 and 7 are not reachable

## What failed

The divider gives 8 to 31, but a word of 6 or 7 runs as 14 or 15 in the logic model and in the first transistor
sweep at tt.

## Cause

With range extension a cell is cut from the chain when every higher bit of the word is zero. For ratios 6 and 7
the second static cell (p1) must see its mod input forced high when both p3 and p4 are low, so its extension input
needs p3 OR p4. The cell has one extension input and the parent netlist holds no gates, so that OR cannot be
built. With its extension input tied high, the second static cell always stays in a chain of at least three cells.

## Status

Not fixed. The required range 8 to 16 is not affected. Reaching 6 and 7 would need a two-input extension in
`div23_cell` (one more port and two more devices) or a small leaf block for the OR.
