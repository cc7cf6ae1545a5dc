# Vintor: a low-noise bandgap reference on SKY130

Vintor is a 1.23 V bandgap reference IP on SKY130 (sky130A) for the core-rail LDOs and the
supply-droop monitor of an inference accelerator, whose rails and droop codes take its noise
directly. It is a Kuijk core whose two-stage error amplifier drives both diode-resistor legs
directly, with no mirrors, run at I1 = 2*I2 (7.3 and 3.65 uA) to lower the noise gain to about
9; a pfet_01v8_lvt input pair sized for offset and flicker; a bias taken from Vout; a
bleed-and-kick start-up; and a 5-bit trim of the PTAT resistor, 5.0 mV a step. Supply 1.62 to 1.98 V
through 10 ohm, -40 to 125 C, load 10 pF + 100 kohm. Nominal Vout is 1.2277 V (docs/nominal.md).

## Block diagram

```
  supply ──10 ohm── vdd ──► ea, bias, startup, trimsw          vss ──► all blocks

                    ┌──────────────── vintor_ea ────────────────┐
       a ──────────►│(+) lvt pair (vintor_pair) + lvt cascodes,  │
       b ──────────►│(-) degenerated lvt mirror + nfet cascodes, ├──┬──► vout, 10 pF + 100 kohm
                    │    nfet sink + limiter, pfet source, MIM Cc │  │
                    └───────────────────▲────────────────────────┘  │
                                        │ pbias                     │
  vintor_startup ── kick (vout, a, pbias)► vintor_bias ◄── Rb ───────┤
  (bleed; senses vout: two lvt gate drops)                          │
       ┌────────────────────────────────────────────────────────────┤
       R1 (34 units)                       R2 segments ◄── vintor_trimsw ◄── trim4..trim0
       │                                   R2a (59.75 units)
       a                                    b
       │                                    R3 (10 units)
       Q1  1 unit                           e2
       │                                    Q2  8 units (vintor_pnp, 3x3 + dummies)
      vss                                  vss
```

Vout = VEB1(I1) + (R2/R3) VT ln(8 R2/R1); the amplifier holds a = b. Files: `ip/` one block a
file (hand-written SPICE, reasons for sizes beside the devices; `ip/vintor_res.sp` is generated
by `ip/gen_vintor_res.py`), `benches/` plain ngspice decks and the command benches (trim, tc,
nominal), `vintor/` the Python (ngspice through libngspice, parsing, box TC, noise integration,
settling, bisection), `tests/` pytest with its own inputs in `tests/cases/` and the planted
fault in `tests/faults/`, `signoff/` the configuration, the locked limits and the pending list,
`docs/` the review table, the nominal's run and the design-failure notes.

## Results

All figures: `signoff run signoff/vintor.toml`, **schematic** (no layout is drawn yet), five
corners (tt 1.8 V 27 C; ss 1.62 V -40 C and 125 C with high R and C; ff 1.98 V -40 C and 125 C
with low R and C) and fixed-seed mismatch where a row asks. The table is the run's own
`build/signoff/vintor/spec/table.md`, copied here as it came out.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Vout minus nominal at 27 C after trim at 1.8 V, each mismatch sample, 1.62 to 1.98 V | at least -6, at most 6 | 2.8418 | mV | tt sample 17 | -2.832 | 2.8418 | met on the schematic |
| Box-method TC after trim, -40 to 125 C, at each corner | at most 40 | 20.773 | ppm/C | ff_hot | 19.208 | 20.773 | met on the schematic |
| Box-method TC after trim, -40 to 125 C, on trimmed mismatch samples at typical | at most 60 | 35.07 | ppm/C | tt sample 14 | 18.698 | 35.07 | met on the schematic |
| Output noise integrated from 10 Hz to 100 kHz | at most 150 | 111.45 | uVrms | ss_hot | 93.439 | 111.45 | met on the schematic |
| PSRR at DC, supply fed through 10 ohm, at trim codes 0, 16 and 31 | at least 46 | 55.389 | dB | ff_hot code=31 | 55.389 | 101.35 | met on the schematic |
| Loop phase margin by double injection, 10 and 50 pF of load | at least 50 | 68.301 | deg | ss_hot cload=50p | 68.301 | 79.232 | met on the schematic |
| Settling to within 0.5% after the end of a 1 us supply ramp | at most 50 | 9.4639 | us | ss_hot tramp=1e-06 | 3.5643 | 9.4639 | met on the schematic |
| Supply current excluding the load, typical, 1.8 V, 27 C | at most 60 | 48.023 | uA | tt | 48.023 | 48.023 | met on the schematic |
| The whole circuit powers up from a 1 us ramp and holds Vout at typical, untrimmed mid-code | at least 1.18, at most 1.26 | 1.2277 | V | tt tramp=1e-06 | 1.2277 | 1.2277 | met on the schematic |
| The whole circuit powers up from 1 us and 1 ms ramps and holds Vout within the trim range at every corner | at least 1.1, at most 1.34 | 1.2277 | V | tt tramp=1e-06 | 1.223 | 1.2277 | met on the schematic |
| Negative feedback through D2's leg over positive feedback through D1's leg, at DC | at least 2 | 3.2527 | ratio | ff_hot cload=10p | 3.2527 | 3.2958 | met on the schematic |
| Current that the start-up circuit still injects into the core and bias once started | at most 0.1 | 0.00099685 | uA | ff_hot tramp=1e-06 | 7.9031e-05 | 0.00099685 | met on the schematic |
| The whole circuit powers up from 1 us and 1 ms ramps on every mismatch sample at the cold corners | at least 1.1, at most 1.34 | 1.2319 | V | ss_cold tramp=1e-06 sample 1 | 1.2153 | 1.2319 | met on the schematic |
| Largest difference of the model's Vout(T) from the simulated one, -40 to 125 C | at most 2 |  | mV |  |  |  | not measured |
| Stretch: box-method TC after trim at each corner | at most 20 | 20.773 | ppm/C | ff_hot | 19.208 | 20.773 | missed on the schematic (stretch) |
| Stretch: output noise 10 Hz to 100 kHz at typical | at most 80 | 100.16 | uVrms | tt | 100.16 | 100.16 | missed on the schematic (stretch) |
| Start-up residual into node a once started, magnitude | at most 0.002 | 3.4926e-05 | uA | ff_hot tramp=1e-06 | 7.7869e-07 | 3.4926e-05 | met on the schematic |
| Start-up residual into vout and pbias once started, sum of magnitudes | at most 0.02 | 0.00096192 | uA | ff_hot tramp=1e-06 | 7.8252e-05 | 0.00096192 | met on the schematic |
| Start-up residual once started, sum of magnitudes, on every mismatch sample at the cold corners | at most 0.1 | 0.00039434 | uA | ff_cold tramp=1e-06 sample 13 | 7.0037e-05 | 0.00039434 | met on the schematic |
| Largest trim-switch Ron over the resistance of the segment it shorts, switches on | at most 0.05 | 0.041491 | ratio | ff_hot | 0.034233 | 0.041491 | met on the schematic |
| Release level of the start-up above the hold level v* of the circuit without it | at least 0.05 | 0.26691 | V | ss_hot | 0.26691 | 0.48063 | met on the schematic |
| The start-up lets go below 1.05 V | at most 1.05 | 0.95681 | V | ss_cold | 0.63293 | 0.95681 | met on the schematic |
| The start-up stays fully on up to at least 0.95 V at ss_cold | at least 0.95 | 0.95681 | V | ss_cold | 0.95681 | 0.95681 | met on the schematic |

The model_match row waits for the model; the two stretch rows are printed and gate nothing; the
last seven rows are the project's own (signoff/vintor.toml). Beside the rows, from the same
run's logs (schematic): amplifier gain with its load (loop bench, a0_db, at 1 mHz) 97.8 dB at
tt, 100.6 and 104.5 dB at ss_cold and ff_cold, 78.1 dB at ss_hot and 57.2 dB at ff_hot (the plan
asks 74 dB at every corner: listed); loop gain (t0_db) 79.1 dB at tt, 38.4 dB at ff_hot;
stage-2 sink (isink_ua) 21.6 uA at tt, 15.3 uA at ss_hot; tail Vsd 0.101 V at ss_cold; loop crossover 114 to 252 kHz; start-up release (hold bench, DC) 0.957 V at
ss_cold, 0.94 V at ff_cold, 0.82 V at tt, 0.63 V hot, against a hold level v* of 0.56, 0.46,
0.43, 0.37 and 0.28 V (ss_cold, ff_cold, tt, ss_hot, ff_hot); on a 1 us ramp the kick lets go
at 1.04 V at ss_cold (startup bench); trim range at tt (psrr bench's operating point) 1.1478 V
at code 0 and 1.3042 V at code 31, -79.9 and +76.5 mV from nominal, 5.0 mV a step
(docs/nominal.md). Open items, with their reasons: `signoff/pending`.

## Tools the project needs

- **signoff** (on PATH, `signoff help`): the project's sign-off. It runs every bench at every
  corner and sample and holds each figure to the locked rows. Its last line is the verdict:
  only **SIGNOFF PASS** is signed off; SIGNOFF OPEN means that all that failed is listed in
  `signoff/pending`.
- ngspice 45 with libngspice, the sky130A kit under `$PDK_ROOT`, Python 3.11 with numpy, scipy,
  matplotlib and pytest (`.ci/run` installs the Python packages), GNU make.

## Commands

- Test command (what CI runs): `make test` — pytest, then `signoff run signoff/vintor.toml`.
- `make sim CORNER=ss VDD=1.62 TEMP=-40`: the DC, AC, .noise and transient benches at one
  corner (a corner's name, or a process alone, which takes that process's cold corner and its
  passives at VDD and TEMP).
- `make trim`: the 5-bit code and residuals of each of 30 mismatch samples at typical; a code at
  0 or 31 is reported as a range miss.
- `make tc CORNER=ff_hot`: box TC after trim at one corner.
- `make nominal`: the code of least box TC at typical and its Vout at 27 C, the nominal constant
  in `ip/vintor_nominal.spi` (docs/nominal.md).
- `make pnp`: the diode block alone beside the small pnp unit (design review, R6).
- `make res`: regenerate the resistor block from its generator.
- `make budget`, `make layout`, `make mc-long`, `make datasheet`: not built yet (they stop with
  an error and stand in `signoff/pending`).
