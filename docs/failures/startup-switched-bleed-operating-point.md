# Bleeds switched off with the kick: a start-up with two states, and operating points that fail

Seen: a version of the start-up whose two bleeds were switched off once the kick let go (the
sense-1 pfet bleed gated by kn; the cell of docs/failures/startup-settle-at-125c.md) latched, so
the hold bench's DC sweep read its release level on the wrong branch
(docs/failures/startup-release-measure-hysteresis.md). The scratch records of the start-up's
work then show the tc and model benches at ss_cold exiting 1 on eight sizing variants of that
line of cells (tc: "'op': Newton iteration, gmin and source stepping failed"; signoff sim on
copies, schematic).

Cause, as far as the scratch records go (the work was handed over before its note was written,
so this note is written from those records, not from a run made for it): a cell with a latch
has two DC states, and a bench that solves the whole circuit's operating point from zero may
fail to find the released one, or land on the wrong one.

Fix: neither bleed is switched (ip/vintor_startup.sp): sense 1's four long pfets have their
gates at vss and sense 2's resistor chain runs from vdd, always on. Once released the cell draws
0.57 to 1.23 uA (the cell alone at the corners and crossings, vout at 1.117 V) and puts at most
0.05 nA into node a and 0.08 nA into vout and pbias (startup bench at ff_hot; rows
startup_off_a, startup_off_vp). The tc and model benches pass at tt, ss_cold and ff_hot in the
whole run (`signoff run signoff/vintor.toml`), and the hold bench's release level reads 0.959 to
0.987 V at the five corners.
