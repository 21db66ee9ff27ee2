# An ngspice error read as no error

## What failed

The `blocks` bench at ff with every local net at 0.3 fF (`signoff sim`, schematic) failed with "the log holds 5
of 7 points" from its oscillator grid, instead of trying the next convergence aid for the operating point.

## Reading

The log of band 10 held "Error: Transient op failed, timestep too small" and "The operating point could not be
simulated successfully" for points 2 and 4, and empty `stop_2 =` and `stop_4 =` lines. The run had used only the
first set of aids (none), so the aids that exist for this case were never tried.

## Cause

The pattern for an ngspice error began with `^\s*`. In multi-line mode `\s*` also matches newlines, so the match
began on the blank line before the error, and the line taken from the match's start was empty. The oscillator
bench took an empty line as no error, so it did not raise the operating-point failure that would have moved it to
the next aids. The general runner still raised, with an empty line in its message.

## Fix

The pattern now begins with `^[ \t]*`, so a match starts on the error's own line, and `ngspice.failure_line`
returns that line for both the runner and the oscillator bench. A known-answer test has an error after a blank
line. With the first form of the fix the same bench at ff with doubled wires ran through and printed
`phase_margin_double_wire` (58.8 deg), as it did in both CI runs.
