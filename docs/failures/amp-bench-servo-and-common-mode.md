# The model's amplifier bench: a common-mode half in its AC input, a stiff servo, a noisy gain

Seen, while the model's noise split took the loop's bandwidth (architecture, Low noise): the
amplifier bench (vintor/blocks.py, in the model bench) gave an open-loop gain A(f) whose
gain-bandwidth was 3.3 MHz at tt, where the loop bench's own injection read 1.57 MHz, and its
phase rose again above 30 kHz (-55 deg at 100 kHz, +62 deg at 1 MHz), so that no one-pole slope
could be read off it. Then, on the same bench at sf, 125 C, 1.62 V (the new crossing corner),
its DC gain read 39,900, 23,600, 7,400 and -59,300 between -40 and -25 C; and after the input
pair went to W = 75 um, its operating point failed at 85 C at tt (Newton, gmin and source
stepping, then the transient operating point: "timestep too small").

Causes:
- The AC (and noise) input vnz sat in series with one input alone. The servo holds the output,
  so the differential input is about 1/A of vnz while its common-mode half is vnz/2: through
  the amplifier's small common-mode gain that half was as large as the wanted output, and the
  ratio v(out)/(v(ina) - v(inb)) read it as gain.
- The DC gain was the slope of two servo points 5 mV apart in the output: a Vin change of
  0.2 uV, under the servo's own solving tolerance where the operating point is hard (sf, cold).
- The servo vd = 100 (target - vout) closes a loop of 100 times the amplifier's gain around an
  operating point that ngspice finds only by gmin stepping; in its hsa mode (the model bench's)
  it failed at 85 C once the pair's sizes moved. A plain ngspice batch run of the same deck
  solved it, which hid the cause at first.

Fix: vnz drives both inputs, +-1/2 each (a differential source: the gain-bandwidth now reads
1.44 MHz at the old 7.5 pF, with one clean pole through the band); the DC gain at each
temperature is an AC run at 1 mHz at the operating point (a smooth 12,500 to 23,700 at tt over
-40 to 125 C); the servo's gain is 10 (the output then sits within a few microvolts of its
target, which the bench keeps beside Vin). Runs: the amplifier bench alone at tt (a scratch
copy of the model bench's run folder), then `signoff sim signoff/vintor.toml model --corner tt`
and `signoff sim signoff/vintor_edges.toml model --corner sf_hot_low`.
