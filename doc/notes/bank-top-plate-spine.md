# A bank row whose top plates reached no spine

## Failure

In the whole sign-off with every leaf drawn, the planted fault bank_branch (integrator_2's
largest branch typed as 16 units in place of 32) was not judged: its build stopped in
layout/integrator_2.py with "top plate row 1 columns 4-9 reaches no spine". With 25 fixed units
the patched bank holds 96 units in its 10 x 12 inner sites, and the centring code gives the 24
spare sites to dummies at the array's edges. Row 1 then holds units only in columns 4 to 9,
between the two metal 5 spines (in the gaps right of columns 3 and 9), so the row's metal 4
strip of top plates touched neither, and layout/bank.py stopped.

## Cause

draw_array split each row's top-plate strip where a dummy sits and asked every piece to cross a
spine. A dummy's top and bottom plates are both on agnd, like every top plate of the array, so
the split was never needed for the nets; it only made a piece between the spines unreachable.

## Fix

A piece that crosses no spine runs on over the dummy sites beside it, toward the nearer spine,
until it crosses one; the script still stops if it would have to cross a unit that is not a
dummy, or leave the array. No drawn bank had such a piece, so the three integrators' GDS are
unchanged (KLayout's LayoutDiff against the layouts before the change found no difference). The
patched integrator_2 now draws and matches its patched netlist (`signoff extract
signoff/integrator_2.toml integrator_2` on a patched copy of the tree).

In that patched copy the trim bench (`signoff sim signoff/hammer_pole.toml trim --samples 0`)
missed cutoff_trimmed at slow_cold, 6.17 % (picked code 7 from a mid-code cutoff of 38.80 kHz),
and met it at typical, 0.30 %: there the picker chose code 16, where the wrong branch is on in
both the mid-code reading and the pick. The fault's header says so.
