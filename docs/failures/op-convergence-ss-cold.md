# Operating point failed to converge at ss_cold

Seen: the loop bench at ss_cold stopped with 'Transient op failed, timestep too small' and NaN
node voltages; gmin and source stepping both failed, and rshunt did not help.

Cause: with nodesets far from the solution (a and b at 0.7 V where they sit at 0.84 V at -40 C,
pbias at 0.8 V where it sits at 0.5 V on a 1.62 V supply) Newton's first steps drove the
substrate pnps into overflow. A nodeset of 0.84 V on a and b converges at every corner.

Fix: the small-signal benches set a and b to 0.84 V and pbias to vdd - 1.1 V, and check the
operating point before printing a figure (a dead or wrong state prints nothing and fails).
