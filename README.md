# Vintor: a low-noise bandgap reference on SKY130

Vintor is a 1.23 V bandgap reference IP on SKY130 (sky130A) for the core-rail LDOs and the
supply-droop monitor of an inference accelerator, whose rails and droop codes take its noise
directly. It is a Kuijk core whose two-stage error amplifier drives both diode-resistor legs
directly, with no mirrors, run at I1 = 2*I2 (7.3 and 3.65 uA) to lower the noise gain to about
9; a pfet_01v8_lvt input pair sized for offset and flicker; a bias taken from Vout; a
bleed-and-kick start-up whose kick is bounded by a bias and never pushes into vout; and a 5-bit
trim of the PTAT resistor, 5.1 mV a step. The loop's compensation, 98 pF at low frequency (a
45 pF Miller capacitor and 53 pF through the output-side cascode of stage 1's mirror), puts its
crossover at 10 to 17 kHz, the noise band's filter (loop bench, the five corners of the whole
run, schematic with the drawn leaves extracted). After the start-up's kick lets go, a settling
mode moves 42 pF of it to the mirror's diode side, where it cancels itself, for 26 to 79 us
(crossings scan): the loop then runs 3.7 times wider and settles, and returns with at most
0.45 mV at Vout (startup bench, whole run; docs/failures/settling-mode.md). Supply
1.62 to 1.98 V through 10 ohm, -40 to 125 C, load 10 to 50 pF + 100 kohm. Nominal Vout is
1.2275 V (docs/nominal.md).

## Block diagram

```
  supply ──10 ohm── vdd ──► ea, bias, startup, trimsw          vss ──► all blocks

                    ┌──────────────── vintor_ea ─────────────────┐
       a ──────────►│(+) lvt pair (vintor_pair) + lvt cascodes   │
       b ──────────►│(-) (gate from the tail), degenerated lvt   ├──┬──► vout, 10-50 pF + 100 kohm
                    │    mirror + nfet cascodes, lvt sink +      │  │
                    │    limiter + anti-windup clamp, pfet       │  │
                    │    source cascoded; 45 pF Miller Cc + Rz,  │  │
                    │    11 + 42 pF on the cascode's source n4;  │  │
                    │    sm high: the 42 pF moves to n3          │  │
                    └────▲──────────────▲────────────────────────┘  │
                         │ sm (mode)    │ pbias (5 pF MIM to vdd)   │
  vintor_startup ── sm, kick (a, pbias) ─► vintor_bias ◄── Rb ──────┤
  (bleed; two senses on vout; the mode's   (cascode mirror)         │
   RC timer: sm = NOR(k, tc, stv), with                             │
   stv from vintor_ea: stage 1 short of current)                    │
       ┌────────────────────────────────────────────────────────────┤
       R1 (34 units)                       R2 segments ◄── vintor_trimsw ◄── trim4..trim0
       │                                   R2a (59.75 units)   (gate buffers fed from vdd
       a                                    b                   through 1 Mohm, 1 pF)
       │                                    R3 (10 units)
       Q1  1 unit                           e2
       │                                    Q2  8 units (vintor_pnp, 3x3 + dummies)
      vss                                  vss
```

Vout = VEB1(I1) + (R2/R3) VT ln(8 R2/R1); the amplifier holds a = b.

## Results

The specification's rows, each at its worst corner, from the whole runs of `make signoff`
(`signoff run` on every configuration in signoff/). Source: "schematic" where any block of the
run is a schematic (the amplifier around its pair, bias, start-up, trim switches and top-level
wiring are not drawn yet; the pnp array, the resistor row and the input pair are simulated on
their extracted netlists), "extracted" where every block is. The table is written by the
datasheet's generator from the same runs and held by `make datasheet-check`; every row of every
configuration, with its curves, is in docs/datasheet.md.

<!-- results: written by vintor/datasheet.py (make datasheet) from the whole runs, held by make datasheet-check; do not edit by hand -->
| Row | What it is | Figure | Bar | Worst corner | Source | Status |
|---|---|---|---|---|---|---|
| vout_trim | Vout minus nominal at 27 C after trim at 1.8 V, each mismatch sample, 1.62 to 1.98 V | -2.92 mV | at least -6, at most 6 mV | ff_hot sample 27 | schematic, with the drawn leaves extracted | met |
| tc_corner | Box-method TC after trim, -40 to 125 C, at each corner | 21.34 ppm/C | at most 40 ppm/C | ss_cold | schematic, with the drawn leaves extracted | met |
| tc_mismatch | Box-method TC after trim, -40 to 125 C, on trimmed mismatch samples at typical | 40.45 ppm/C | at most 60 ppm/C | tt sample 8 | schematic, with the drawn leaves extracted | met |
| noise | Output noise integrated from 10 Hz to 100 kHz | 74.17 uVrms | at most 150 uVrms | ff_cold | schematic, with the drawn leaves extracted | met |
| psrr | PSRR at DC, supply fed through 10 ohm, at trim codes 0, 16 and 31 | 86.45 dB | at least 46 dB | ss_cold code=31 | schematic, with the drawn leaves extracted | met |
| pm | Loop phase margin by double injection, 10 and 50 pF of load | 84.77 deg | at least 50 deg | ss_hot cload=50p | schematic, with the drawn leaves extracted | met |
| settle | Settling to within 0.5% after the end of a 1 us supply ramp | 30.78 us | at most 50 us | ss_cold tramp=1e-06 | schematic, with the drawn leaves extracted | met |
| iq | Supply current excluding the load, typical, 1.8 V, 27 C | 47.19 uA | at most 60 uA | tt | schematic, with the drawn leaves extracted | met |
| function_tt | The whole circuit powers up from a 1 us ramp and holds Vout at typical, untrimmed mid-code | 1.227 V | at least 1.18, at most 1.26 V | tt tramp=1e-06 | schematic, with the drawn leaves extracted | met |
| function | The whole circuit powers up from 1 us and 1 ms ramps and holds Vout within the trim range at every corner | 1.227 V | at least 1.1, at most 1.34 V | tt tramp=1e-06 | schematic, with the drawn leaves extracted | met |
| fb_margin | Negative feedback through D2's leg over positive feedback through D1's leg, at DC | 3.252 ratio | at least 2 ratio | ff_hot cload=10p | schematic, with the drawn leaves extracted | met |
| startup_off | Current that the start-up circuit still injects into the core and bias once started | 0.0001322 uA | at most 0.1 uA | ff_hot tramp=1e-06 | schematic, with the drawn leaves extracted | met |
| startup_mc | The whole circuit powers up from 1 us and 1 ms ramps on every mismatch sample at the cold corners | 1.228 V | at least 1.1, at most 1.34 V | ss_cold tramp=1e-06 sample 3 | schematic, with the drawn leaves extracted | met |
| model_match | Largest difference of the model's Vout(T) from the simulated one, -40 to 125 C | 0.06491 mV | at most 2 mV | tt | model vs. circuit (schematic, with the drawn leaves extracted) | met |
| tc_stretch | Stretch: box-method TC after trim at each corner | 21.34 ppm/C | at most 20 ppm/C | ss_cold | schematic, with the drawn leaves extracted | not met (stretch, gates nothing) |
| noise_stretch | Stretch: output noise 10 Hz to 100 kHz at typical | 67.81 uVrms | at most 80 uVrms | tt | schematic, with the drawn leaves extracted | met (stretch, gates nothing) |
<!-- end of results -->

Five locked corners (tt 1.8 V 27 C; ss 1.62 V -40 C and 125 C with high R and C; ff 1.98 V
-40 C and 125 C with low R and C), the five crossing corners of signoff/vintor_cross.toml, the
three edge corners of signoff/vintor_edges.toml (sf, 125 C, 1.62 V, where the noise is worst;
ff with R and C high at 1.62 V, -40 C and 0 C, where settling is slowest), and fixed-seed
mismatch where a row asks.
Only SIGNOFF PASS is signed off; rows still open stand in `signoff/pending` with their reasons
(signoff says SIGNOFF OPEN when every failure is listed there). The project's own rows beside
the specification's (start-up overshoot, supply rejection at 100 kHz and 1 MHz, gain margin,
noise at every corner and crossing, the tail's headroom at three codes; settling within 40 us,
the settling mode's end and the step of its return, the loop's margins in the settling mode,
the tail's and the bias mirror's headroom in both loop modes) are in the datasheet;
the crossings scan (docs/crossings.md) runs each block's shortest bench at the crossings of the
specification's ranges, outside CI. The noise steps are in docs/noise.md, the supply paths in
docs/supply-paths.md, the design-review findings with their tests in docs/review.md.

## Files

`ip/` one block a file (hand-written SPICE, reasons for sizes beside the devices; `ip/vintor_res.sp` is generated
by `ip/gen_vintor_res.py`), `layout/core.py` the drawn core (one klayout.db script: the pnp
array, the resistor row and the input pair, each from a placement table held as data),
`benches/` plain ngspice decks and the command benches (trim, tc, nominal, model), `vintor/` the
Python (ngspice through libngspice, parsing, box TC, noise integration, settling, bisection, the
model's block benches and the model, the budget, mc-long, the datasheet), `tests/` pytest with
its own inputs in `tests/cases/` and the planted faults in `tests/faults/`, `signoff/` the
configurations, the locked limits, their shared leaf and bench files and the pending list,
`runs/crossings/` the crossings scan, `runs/mc-long/` the long yield run's record, `docs/` the
datasheet and its curves, the budget at tt, the review table, the crossings, the noise steps,
the supply paths, the nominal's run, the design-failure notes and the layout pictures.

## The drawn core

`make layout` draws the three leaves that set Vintor's matching (architecture, Drawn core) into
`build/layout/`; each has a configuration of kind analog (zero DRC errors in KLayout's deck and
Magic's, an LVS match, and one row on the leaf alone, simulated on its extracted netlist), and
a placement test that reads the built GDS (DRC and LVS see no placement: design review, D1).
From `make signoff` (`signoff run` of each leaf's configuration), extracted:

| leaf | arrangement | size | row on the leaf alone |
|---|---|---|---|
| vintor_pnp | the kit's pnp_05v5_W3p40L3p40 cell 5x5: Q1 at the centre, the eight Q2 units around it, sixteen dummies in the ring | 35.5 x 35.5 um | dVEB / (VT ln 16) at the leg current densities, 1.000 to 1.035: 1.015 to 1.019 |
| vintor_res | 130 res_high_po stripes (w 1.41, l 7.5) at a 1.89 um pitch, R1, R2 and R3 split mirror-symmetric about the centre, two dummies at each end | 248.3 x 23.3 um | R2/R3 at code 16, 6.761 to 6.789: 6.775 |
| vintor_pair | 16 lvt fingers of 100/5 in ABBA ABBA ABBA ABBA in one n-well tied to the source, a held-off dummy at each end, a vss substrate tap | 104.6 x 108.6 um | offset on 30 mismatch samples at tt, ss_cold and ff_hot, within +-1.5 mV: -0.37 to 0.60 mV |

Pictures (generated by layout/png.py, `make layout-png`): docs/layout_vintor_pnp.png,
docs/layout_vintor_res.png, docs/layout_vintor_pair.png.

## The model

`vintor/model.py` reads like the core's equations (architecture, Model): from one corner's block
data it fits VEB(I, T) of Q1 and of the eight Q2 units, solves I1 R1 = I2 R2 and
VEB1(I1) - VEB2(I2) = I2 R3 + Vin(T), with the switches' Ron in R2 and the amplifier's input
error Vin(T) in its real load, and returns Vout(T), the budget and the noise. Its block data come
from the model bench (`benches/model.py`, vintor/blocks.py), one command bench that runs, at the
corner and over -40 to 125 C: the pnp leaf against an emitter current forced from its own
source (1 to 16 uA, never the circuit's leg currents), the resistor row at its working voltages,
the amplifier with its inputs broken off the core and held by a servo so that its output sits at
the nominal Vout (its Vin, gain, supply term and input noise), each trim switch's Ron at four
source levels, and the whole circuit with ammeters on the emitters. From the whole run
(`signoff run signoff/vintor.toml`; model against the circuit, drawn leaves extracted, the
other blocks on their schematics):

| corner | model_match, mV (bar 2) | model box TC, ppm/C | circuit box TC (tc bench), ppm/C | model noise, uVrms | .noise total (noise deck), uVrms |
|---|---|---|---|---|---|
| tt | 0.065 | 19.1 | 19.3 | 68.1 | 67.8 |
| ss_cold | 0.064 | 21.1 | 21.3 | 64.3 | 64.0 |
| ff_hot | 0.043 | 20.5 | 20.3 | 73.0 | 72.5 |

The model's noise passes each source through the loop's closed-loop response, with the
amplifier's open-loop gain measured in its load (the low-noise loop's), so the compensation's
filter is in it; its
trim transfer falls within 0.04 mV of the circuit's over the 32 codes at 27 C at tt (model
bench). `make budget CORNER=tt` prints the error terms, the noise split and a lever table (the
Miller capacitor k times its own) beside the noise deck's total (docs/budget_tt.md from the
whole run's files); `make budget CONFIG=signoff/vintor_edges.toml CORNER=sf_hot_low` does the
same at sf, 125 C, 1.62 V (docs/noise.md). Against the plan's targets (architecture, Budgets)
the budget at tt shows the switches' Ron drift over them (10.3 ppm/C, 2.8 mV over the range,
plan 0.5 mV) and, in the noise split, the pnp's flicker (54.9 uVrms, plan 50); the rows they
serve hold. The noise steps, the settling mode's among them, are in docs/noise.md.

`make mc-long` runs the long yield run (runs/mc-long/record.md, model): at tt, ss_cold and
ff_hot each of 10,000 samples, drawn with the amplifier's offset and its drift over temperature
(from the amp_vin samples at -40, 27 and 125 C), trims within 3.4 mV at 1.62, 1.8 and 1.98 V
and keeps its box TC under 41.4 ppm/C (yields 100%, bar 99.9%). Its trimmed TC at tt (mean
22.1, sigma 2.8, max 37.3 ppm/C) is still narrower than that of the tc bench's 30 samples (25.0,
5.5, 40.1 ppm/C, schematic with the drawn leaves extracted): the drift drawn is linear in
temperature and covers the amplifier alone (docs/review.md, E7).

## Tools the project needs

- **signoff** (on PATH, `signoff help`): the project's sign-off. It runs every bench at every
  corner and sample and holds each figure to the locked rows; for a drawn leaf it also runs DRC
  (KLayout's deck and Magic's), LVS (Magic and netgen) and the extraction. Its last line is the
  verdict: only **SIGNOFF PASS** is signed off; SIGNOFF OPEN means that all that failed is
  listed in `signoff/pending`.
- ngspice 45 with libngspice, the sky130A kit under `$PDK_ROOT`, Magic and netgen (signoff's
  DRC, LVS and extraction; Magic's device generator makes the resistor unit for
  `layout/core.py`), Python 3.11 with numpy, scipy, matplotlib, pytest and klayout (`.ci/run`
  installs the Python packages), GNU make.

## Commands

Quick start, on a fresh clone (the tools under "Tools the project needs" on the machine):

1. `make sim`: the main job, the startup, loop, psrr, noise and iq benches at the default
   corner, tt, through signoff (a few minutes). It first installs with pip whichever of numpy,
   scipy, matplotlib, pytest and klayout fails to import (`make deps`), and draws the three
   leaves into `build/layout/` (layout/core.py) if they are missing or older than their script.
2. `make test`: the README's test command and what CI runs, the whole sign-off: `make deps`,
   the leaves drawn again from source (`make layout`), pytest, `make signoff`, then
   `make datasheet-check`. About 25 minutes on 8 cores (the whole runs of the settling mode's
   landing).

The targets that simulate or read the runs (sim, trim, tc, nominal, psrr-paths, pnp, budget,
mc-long, crossings, datasheet, datasheet-check) take `make deps` and the drawn leaves first;
`make signoff`, `make test` and `make layout-png` draw the leaves again from source.

- `make deps`: pip-installs (`python3 -m pip install --no-cache-dir -q`) the Python packages
  that fail to import; nothing when all of them import.
- `make layout`: the drawn core (pnp array, resistor row, input pair) into `build/layout/`,
  drawn again every time.
- `make signoff`: `signoff run` whole on every configuration in signoff/ (the whole circuit,
  the crossings, the three leaves), after `make layout`; fails if any ends in SIGNOFF FAIL.
- `make sim CORNER=ss VDD=1.62 TEMP=-40`: the DC, AC, .noise and transient benches at one
  corner (a corner's name, or a process alone, which takes that process's cold corner and its
  passives at VDD and TEMP).
- `make trim`: the 5-bit code and residuals of each of 30 mismatch samples at typical; a code at
  0 or 31 is reported as a range miss.
- `make tc CORNER=ff_hot`: box TC after trim at one corner.
- `make nominal`: the code of least box TC at typical and its Vout at 27 C, the nominal constant
  in `ip/vintor_nominal.spi` (docs/nominal.md).
- `make crossings`: the crossings scan, outside CI (runs/crossings/scan.sh; docs/crossings.md,
  whose table `python3 runs/crossings/summary.py` writes from the scan's logs).
- `make layout-png`: the pictures of the drawn leaves in docs/.
- `make pnp`: the diode block alone beside the small pnp unit (design review, R6).
- `make res`: regenerate the resistor block from its generator.
- `make budget CORNER=tt`: the model's error terms (area ratio, offset, finite gain, resistor
  ratio, switches) in mV at 27 C and ppm/C over the range, and its noise split (pnp flicker and
  shot, resistor thermal, amplifier white and flicker) beside the noise deck's .noise total; it
  runs the model bench, the noise deck and 30 amplifier-offset samples through signoff, and writes
  a copy to build/budget_CORNER.md.
- `make mc-long`: 10,000 model samples at tt, ss_cold and ff_hot from the mismatch rows' sigmas
  (pnp_match_mc, res_match_mc, amp_offset, each run again at the corner), trimmed by the
  project's bisection; yields of the trimmed Vout (+-6 mV at 1.62, 1.8, 1.98 V) and of the box
  TC (60 ppm/C), each to be at least 99.9%; the record (pass or fail) in runs/mc-long/. Not part
  of CI (about a quarter of an hour).
- `make datasheet`: docs/datasheet.md and its curves from the whole runs of `make signoff`; it
  refuses a missing or PARTIAL report and a missing locked row. `make datasheet-check` compares
  a new whole run with the committed table (1%).
