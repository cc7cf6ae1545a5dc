# The hold bench's DC sweep reads a start-up with hysteresis wrong

Seen: with the start-up whose bleeds switch off with the kick, the hold bench's release level
came out at 0.53 to 0.72 V at the five corners (rows release_ss_cold and hold_margin missed),
while the same cell, its vout ramped in a transient, let go at 0.96 to 0.99 V (hold bench,
signoff sim, schematic).

Cause: the cell latches: while the kick is on its bleeds are on, once it lets go they are off. A
DC sweep solves each point from the last one but is free to land on the released branch early,
and it did.

Fix: the hold bench ramps the cell's vout at 1 mV/us in a transient and reads vout where k falls
through half the supply: 0.960 to 0.988 V at the five corners, 0.908 to 1.046 V at the
crossings. A bench that solves the whole circuit's operating point is not affected: above its
release level the kick-on state has no solution (that level is measured with the kick on), and
every working Vout is above 1.05 V.

Later: the bleeds are no longer switched (docs/failures/startup-switched-bleed-operating-point.md),
so the cell has no latch of this kind, and the hold bench reads the release level from its DC
sweep of the cell's vout (benches/hold.sp): 0.959 to 0.987 V at the five corners.
