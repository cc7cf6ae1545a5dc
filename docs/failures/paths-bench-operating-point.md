# The supply-path shares did not add up at ss_cold, code 0

Seen: the first psrr_paths bench (benches/psrr_paths.py) solved the whole circuit and then ran
one AC sweep for each path on the copy whose supply is cut into paths. At every corner and
code its shares added up to the whole circuit's figure within a few parts in a million, but at
ss_cold, code 0, they missed by 2% (77.42 against 77.59 dB at DC, and the same 2% at 100 kHz
and 1 MHz), and the bench stopped. A first attempt at ngspice's DC tolerances of the fixture
(reltol 1e-5, vntol 1 nV) could not solve the operating point there at all (gmin and source
stepping failed, transient fallback), as the tc bench had found before
(docs/failures/dc-operating-point-tolerance.md).

Cause: each AC analysis solves its own operating point. At ss_cold, code 0, that point needs
gmin or source stepping, and each analysis stopped at a different place within ngspice's
default tolerance (reltol 1e-3): a few microvolts of Vout, enough to move the small-signal
figures by 2%. The copy itself was the same circuit: in one analysis, the whole circuit and the
copy gave the same vdb(vout) to six digits.

Fix: one deck, one operating point and one sweep. The whole circuit is solved first, as the
psrr deck solves it; then the whole circuit, a quiet twin of it (no AC source; its buffered
supply node feeds every path its DC level) and one copy a path, each with its own AC source on
one path, are solved together, every node started at the first solution. The shares now add up
to the whole within 5e-4 of the largest term (the whole or a share) at the five corners, codes
0, 16 and 31 (psrr_paths bench); measured against the whole alone that is up to 3e-3 where the
paths nearly cancel (at ss_cold, code 0, 100 kHz the tail's and the stage-2 source's shares are
each about seven times the whole). The bench fails when the sum misses by more than 1e-3 of the
largest term, or when a copy's Vout is more than 1 uV from the whole circuit's.
