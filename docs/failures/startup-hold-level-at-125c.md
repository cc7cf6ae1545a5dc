# The kick let go below the hold level at ss_hot

Seen: after the start-up's sense devices were widened (W 24 to 48 um) to bring the release at
ss_cold from 1.049 V to 1.01 V, inside the plan's window of 0.95 to 1.05 V, the startup bench
at ss_hot ended with Vout at 0.58 V on both ramps: the kick had let go at about 0.59 V.

Cause: at 125 C the bias's hold level v* (the stage-2 source, fed through Rb from vout, must
cover the load, the legs and Rb) sat above the new release level. v* follows the bias nfet's
VGS, the release two lvt gate drops.

Fix: the bias diode and its mirror are lvt nfets (VGS about 0.1 V lower, Rb raised from 8 to 10
units to keep IRb near 2 uA), which lowers v* at every corner. The circuit now starts at every
corner and on all mismatch samples (row startup_mc). The hold bench now measures v* of the
circuit without its start-up against the start-up's DC release level at every corner (project
row hold_margin).
