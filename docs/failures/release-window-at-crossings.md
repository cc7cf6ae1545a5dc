# The start-up's release level over 1.05 V at fs, -40 C, 1.98 V

Seen: the crossings scan's hold bench gave a DC release level of 1.0511 V at fs, -40 C, 1.98 V,
over the plan's 1.05 V (architecture, Start-up), while ss_cold (1.62 V) sat at 0.957 V, just over
the window's lower edge of 0.95 V.

Cause: the bleed (two long pfets, gates at vss) is the only current that the sense stack must
beat, and it runs from 0.38 uA (ss_cold) to 1.18 uA (fs, -40 C, 1.98 V): fast pfets and the
higher supply. Through two weak-inversion gate drops that spread is about 95 mV of release
level, nearly the whole window of 100 mV.

Fix: the sense devices at W = 29 um (from 27), which lowers every level by about 4 mV: 0.952 V
at ss_cold and 1.046 V at fs, -40 C, 1.98 V (hold bench), inside the window at both ends. The
margin is 2 and 4 mV. A bleed whose current does not follow the supply (a res_high_po of about
1.3 Mohm) would leave far more, but takes some 4,000 squares; not tried. The case is a corner of
signoff/vintor_cross.toml (fs_cold_high) with the row release_max, so that it cannot come back.
