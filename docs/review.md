# Design-review findings: the test or run that guards each

The findings are those of the design review of the plan (Vintor design review of the plan), R1
to R9; the case of the second review of the plan (Cases from a second review of the plan), S1;
the review of the built circuit (Vintor design review of the plan, Review of the built circuit),
C1 to C4; and the review of the drawn-core and model plan (same document, Review of the
drawn-core and model plan), D1 to D5; the review of the drawn core and the whole circuit (same
document), E1 to E8; the review of the plan for the output's edges, low noise and the whole
macro (same document), F1 to F5; and the review of the edges and low-noise circuit, and of the
plan for settling, power-down and the flat core (same document), G1 to G7. The status of R1 to
D5 is as of the whole runs of their own landings; that of E1 to F5 as of the runs each row
names, on the circuit before the settling mode; that of G1 to G7 as of the whole runs of the
settling mode's landing (`make signoff`), on this circuit, with the three drawn leaves
extracted and the other blocks on their schematics. "Listed" means the item stands in
signoff/pending with its reason.

| id | finding | test or run that guards it | status |
|---|---|---|---|
| R1 | A kick that only pulls pbias does not break the zero state; the offset's sign decides | row startup_mc: startup bench on 20 mismatch samples at ss_cold and ff_cold, 1 us and 1 ms ramps. The kick pushes tens of uA into node a (vintor_startup), far above any offset | met: 80 runs, Vout 1.218 to 1.229 V |
| R2 | The kick lets go below the bias's hold level; a vdd-fraction sense | startup bench at every corner and both ramps prints v_release_v and ikick_ua (rows function, settle, startup_off); the hold bench measures the hold level v* of the circuit without its start-up and the start-up cell's DC release level at every corner (the project's rows hold_margin, release_max, release_ss_cold; release_max also at the fs cold crossing in signoff/vintor_cross.toml); the sense is two lvt gate drops, not a fraction of vdd | met: DC release 0.952 V at ss_cold, 0.94 V or less at the other corners, 1.046 V at fs, -40 C, 1.98 V (the highest crossing); v* 0.28 to 0.57 V; margin 0.25 V or more; on a 1 us ramp the kick lets go at 1.04 V at ss_cold (startup bench); residual at most 0.94 nA (row startup_off). Failures on the way: docs/failures/startup-hold-level-at-125c.md, docs/failures/release-below-window-ss-cold.md, docs/failures/release-window-at-crossings.md |
| R3 | Trim switches: body effect and Ron | row psrr at codes 0, 16, 31 at every corner and crossing; switch wells at vout (vintor_trimsw); the project's row trimsw_ron (trimsw bench: each switch's Ron over its segment, at most 0.05), also at the ss, low R and C, 125 C crossing; the switch term of `make budget` comes with the model | psrr met: 76.0 dB worst at the corners (ss_cold, code 31), 57.8 dB at the crossings (fs, 125 C, 1.62 V, code 31, after the switches went to L = 0.7 um: docs/failures/trim-switch-leakage-at-fs-hot.md); Ron 0.031 to 0.038 of its segment at the corners, 0.046 at the crossings; budget term listed (model) |
| R4 | Input-pair headroom at ss_cold | loop, psrr and noise benches print tail_vsd_v in their operating-point check; the project's row tail_vsd (at least 0.08 V) at ss_cold and at the sf cold crossing (D4) | met: tail Vsd 0.139 V at ss_cold, 0.083 V at sf, -40 C, 1.62 V (docs/failures/tail-in-triode-ss-cold.md, docs/failures/tail-headroom-sf-cold.md) |
| R5 | A MOS Miller capacitor is in depletion at ss_cold | Cc is MIM (cap_mim_m3_1) in vintor_ea; row pm at every corner with 10 and 50 pF | met: 66.2 deg worst (ff_hot, 50 pF); 65.4 deg at the crossings |
| R6 | pnp flicker was missing from the noise split | row noise at every corner; per-device split read from ngspice at tt (docs/failures/noise-from-the-nfet-mirror.md); the pnp bench (`make pnp`): the diode block alone beside the small unit; the model's split comes with the model | noise met, 95 to 112 uVrms at the corners, 85 to 131 uVrms at the crossings (highest at sf). pnp bench at tt (schematic, earlier run): W3p40L3p40 dVEB 72.9 mV, bow of dVEB(T) 0.07 mV, noise at node a 5.9 uVrms; W0p68L0p68 81.7 mV, 0.56 mV (about 3.7 mV at vout), 2.4 uVrms: the plan's unit stands. Model listed |
| R7 | Stage 2 starved at ss_hot; 70 dB too little | loop bench prints a0_db (the amplifier's gain with its load), t0_db (the loop gain) and isink_ua at every corner; the project's row a0_db (at least 74 dB) in both configurations; rows psrr and pm | sink 15.8 uA at ss_hot (plan 15); a0 91.6 dB at tt, 84.0 dB at ss_hot, 80.4 dB at ff_hot (was 57.2 dB: docs/failures/stage2-gain-into-resistive-load.md, docs/failures/stage1-cascode-bias-from-ground.md); at fs, 125 C 70.6 and 71.0 dB, listed (vintor_cross:spec:a0_db) after three recorded attempts |
| R8 | Corner TC budget mis-converted; nominal's definition | row tc_corner at tt, ss_cold, ff_hot; nominal written once in ip/vintor_nominal.spi and read by the trim and tc benches | met: 19.3 to 21.6 ppm/C; nominal 1.2275 V from the nominal bench (`make nominal`) on the drawn leaves, its run in docs/nominal.md |
| R9 | Trim range short at a 4 mV step | trim bench prints the code; `make trim` prints codes and residuals and flags a code at 0 or 31 as a range miss | step 5.09 mV on average at tt (nominal bench); code 0 1.1474 V and code 31 1.3042 V at tt (psrr bench): -80.1 and +76.7 mV from nominal |
| S1 | startup_off and model_match have only upper limits, so a negative error passes | the startup bench prints ikick_ua as the sum of the absolute currents into vout, a and pbias, and its parts ikick_a_ua and ikick_vp_ua; the project's rows startup_off_a (2 nA), startup_off_vp (20 nA) and startup_off_mc (mismatch samples at the cold corners) in signoff/vintor.toml; the model's vout_err_mv must be the largest absolute difference over temperature | startup part met (0.035 nA into a, 0.91 nA into vout and pbias, worst at ff_hot); model part not built yet, its rule written in signoff/pending |
| C1 | The stage-1 cascode gate vcp is one nfet drop above ground: the pair's Vds follows the skew | signoff/vintor_cross.toml: the crossings that missed as corners (fs at 125 C at both supplies, sf at -40 C and 1.62 V), with rows psrr (codes 0, 16, 31), noise, pm (10 and 50 pF), function; loop bench a0_db at every corner in both configurations; the project's row pair_vsd (at least 0.15 V) in both, and the fault tests/faults/vcp_from_ground.patch (cascodes gated from the ground-referenced diode again), which must fail pair_vsd in the crossing file | repaired at the cause (vcp from the tail through a weak lvt pfet diode) and in the stack (mirror and stage-2 sink at W/L 512, lvt sink): pair Vsd 0.16 to 0.24 V everywhere; PSRR at fs, 125 C 57.8 to 73.0 dB (was 40.6); the fault is caught. Gain at fs, 125 C 70.6 dB against the plan's 74 dB: listed with three attempts (docs/failures/stage1-cascode-bias-from-ground.md) |
| C2 | Resistors at widths the kit does not offer | LVS of vintor_res (signoff/vintor_res.toml); the nominal bench | every res_high_po at a kit width: core units 1.41 um (l 7.5), mirror degeneration 1.41 um, Rz 0.69 um, Rb 0.35 um; LVS of vintor_res matches (130 devices); nominal 1.2275 V, LSB 5.09 mV (docs/nominal.md) |
| C3 | The release level measured against half the final supply | startup bench prints v_release_v at every corner and both ramps | the sense node is measured against half the present supply (a bench-only source at v(vdd)/2); every corner, ramp and crossing has its release event, so the bench's may_fail is gone |
| C4 | The bias cell's comments give ratios the amplifier no longer has | read at review | vintor_bias.sp carried the netlist's ratios at that landing (tail 5x, stage-2 source 24x, cascode bias 0.5x of the 25/1 pbias diode); since then the tail is 300/2 (about 4x, 8.2 uA against 2.04 uA at tt) and the stage-2 source 640/1 (25.6x), as its comments now say |
| D1 | DRC, LVS and the rows are blind to placement | tests/test_placement_pnp.py, tests/test_placement_res.py, tests/test_placement_pair.py read the built GDS and check the arrangement (Q1 at the centre with the Q2 centroid on it and the sixteen ring dummies; each resistor's centroid within half a pitch of the row's centre with the end dummies; ABBA four times with equal centroids), each with a slipped table that it must reject; the layout fault tests/faults/q1_in_corner.patch (signoff/vintor_pnp.toml), which DRC and LVS pass and the placement test must catch | met: the three tests pass on the built layout and fail on their slips; the fault is caught |
| D2 | The model's amplifier term assumes zero output at zero input; block data at one temperature | the amplifier's block bench (vintor/blocks.py, in the model bench) gives Vin(T), the input that holds its output at the nominal Vout with its inputs at the loaded leg's VEB1 and its real load, over -40 to 125 C, with its gain, its Vin at 1.62, 1.8 and 1.98 V and its input noise; Ron(T) of each switch at four source levels; the budget's finite-gain term is G (Vin(T) - Vin(27 C)); row model_match at tt, ss_cold and ff_hot; tests/test_model.py: an amplifier with 1.2 V out at zero input and 60 dB gives a finite-gain term under 0.1 mV (30 uV at most), block data missing a temperature end, the switch term, a part, or garbled, are refused | met: model_match 0.063 mV at tt, 0.060 at ss_cold, 0.049 at ff_hot (whole run, drawn leaves extracted); finite-gain term 0.36 ppm/C at tt (Vin -9.0 to -19.8 uV over the range, gain 82 to 87 dB with the servo bench's load); the tests pass |
| D3 | The model's checks could be built so that they cannot fail | the pnp bench forces 1 to 16 uA from its own sources (never the circuit's leg currents); the model solves I1 and I2 itself and prints them beside the circuit's ammeters (`legs:` lines of the model bench); tests/test_model.py: R3 +5% with the circuit's Vout(T) kept gives vout_err_mv above 2 mV; mc-long at tt, ss_cold and ff_hot with the whole amplifier's offset (row amp_offset, 30 samples), the pnp's dVEB (pnp_match_mc) and the resistor units (res_match_mc), the supply term, a 99.9% bar on each yield; tests/test_mclong.py: sigmas with a known 2% failure rate must exit non-zero; the second circuit fault tests/faults/trimsw_bit3_narrow.patch in an undrawn block (trim switches), caught by trimsw_ron | met: I1, I2 of the model within 0.001 uA of the circuit's at tt; the R3 test gives 33 mV; the 2% case (only the offset drawn, sigma 1.37 mV: the trimmed TC passes 60 ppm/C beyond +3.07 and -3.35 mV) exits 1 with 1.96% of 20,000 samples failing; the fault is caught and moves the model's figures (at tt on a copy: trim code 16 to 15, model box TC 19.0 to 28.4 ppm/C, switch term 2.82 to 2.42 mV); each new mismatch row fails its slip (scratch copies, signoff/vintor.toml, vintor_pnp.toml, vintor_res.toml); mc-long record: runs/mc-long/record.md |
| D4 | The crossing rows miss two of C1's symptoms; only the top configuration had the layouts | the project's rows a0_db (every corner) and tail_vsd (ss_cold, sf cold crossing) in signoff/vintor.toml and signoff/vintor_cross.toml; both include signoff/vintor.library.toml with the three layouts; the vcp fault fails in the crossing file | rows in both; both simulate the extracted leaves; tail_vsd met (0.139 V, 0.083 V); a0_db met at the five corners, missed at fs, 125 C (listed) |
| D5 | The datasheet could print whichever run was last | `make datasheet` (vintor/datasheet.py) builds docs/datasheet.md from each configuration's report.json of a whole run and refuses a missing, PARTIAL or cut report and a missing locked row; each figure is stamped with its configuration, corner, source and the circuit's commit; CI runs `make datasheet-check` after its whole run and fails on a figure moved by more than 1%, a row in one table only, or a changed status or source; tests/test_datasheet.py on the project's own cases (a PARTIAL report, a missing report, a missing locked row, a figure moved by 2% and by 0.5%, a garbled curve file) | met: docs/datasheet.md from the whole runs of this landing; the tests pass |
| E1 | The noisiest case is held by no row: at sf the substrate pnp's beta falls and its base-current flicker grows | the project's row noise_corners (at most 120 uVrms) at the five corners of signoff/vintor.toml, the five of signoff/vintor_cross.toml and the sf, 125 C, 1.62 V corner of signoff/vintor_edges.toml (kind models, with the model bench, so that `make budget CONFIG=signoff/vintor_edges.toml CORNER=sf_hot_low` gives the split there); the crossings scan's noise bench at the 16 crossings | met: 105.4 uVrms at sf, 125 C, 1.62 V (was 130.9), 108.9 at worst over the crossings (sf, -40 C, 1.98 V), 73.8 to 86.8 at the five corners (noise deck, schematic; docs/noise.md); the split at that corner in docs/noise.md |
| E2 | The extraction is capacitance only, so wiring resistance that sets Vout and TC is invisible | the whole macro (architecture, Whole macro): a test that reads the built GDS and sums each critical path's squares and cuts | not built: the whole macro's issue; listed in signoff/pending |
| E3 | Supply rejection collapses above a few kHz | the project's rows psrr_100k (at least 40 dB) and psrr_1m (at least 30 dB) at codes 0, 16 and 31 in signoff/vintor.toml, signoff/vintor_cross.toml and signoff/vintor_edges.toml; the crossings scan's psrr bench at the 16 crossings; the psrr_paths command bench (`make psrr-paths`), whose shares are below and in docs/supply-paths.md; a planted fault is not yet made for these rows | met: at least 40.5 dB at 100 kHz (fs, 125 C, 1.62 V, code 31) and 33.4 dB at 1 MHz over the crossings, 41.1 and 34.4 dB at the five corners (ss_hot, code 31; psrr bench, schematic); the plan's 46 and 34 dB targets are missed at several hot, low-supply cases at 100 kHz; the rows fail where the circuit slips: with the 512/2 mirror and the 45 pF Miller capacitor (a copy) psrr_100k read 37.2 dB at the sf cold crossing, and the circuit before the repairs 30 to 47 dB and 15 to 20 dB |
| E4 | The gain margin is thin and nothing prints it | the loop bench prints gm_db; the project's row gm_db (at least 10 dB, 10 and 50 pF) at every corner of signoff/vintor.toml, signoff/vintor_cross.toml and signoff/vintor_edges.toml; the crossings scan's loop bench | met: 22.7 dB at worst over the corners and crossings (fs, 125 C, 1.62 V, 50 pF; loop bench, schematic); plan target 12 dB met; the row fails on a slip: the Miller capacitor at 4.5 pF (33.3 um square) on a scratch copy gave 7.3 dB at ff_hot with 50 pF (and pm 48.5 deg) |
| E5 | The mirror's degeneration adds as much noise as it removes | the noise split of `make budget` (amplifier white and flicker, beside the noise deck's total); the noise rows | open as a lever: the mirror was not taken as a noise lever (F1); its share falls with the lower crossover (amplifier white 44.6 uVrms at tt in the model, plan 35); the mirror is now 256/1 for the supply rejection (docs/failures/psrr-100k-sf-cold-tail.md), its flicker with it (amplifier flicker 9.5 uVrms, plan 10) |
| E6 | Vout overshoots almost to the supply at power-up | the project's rows vout_peak (at most 60 mV; the startup bench's vout_peak_mv, both ramps, codes 0, 16 and 31) in signoff/vintor.toml and signoff/vintor_cross.toml, and vout_peak_mc (20 mismatch samples at ss_cold and ff_cold, both ramps); the crossings scan's startup bench at codes 0, 16 and 31; the planted fault tests/faults/startup_vout_kick_by_vdd.patch (a kick into vout sized by vdd), which must fail vout_peak | met: at most 44.6 mV at the five corners (tt, 1 ms ramp), 47.8 mV over the crossings (fs, -40 C, 1.62 V, code 31, 1 ms ramp), 2.3 mV on the mismatch samples (startup bench, schematic; was 657 mV); the fault is caught: 195.9 mV at ff_hot, code 0 (signoff run's faults check); plan target 30 mV missed on the 1 ms ramps; on the circuit with the settling mode (whole runs of its landing): at most 17.1 mV at the five corners, 15.1 mV at the crossings, 16.4 mV at the edge corners, 3.9 mV on the samples, the 1 ms ramp's windup clamped (docs/failures/settling-mode.md), and the fault stops the start-up on the 1 us ramps instead (caught as not measured) |
| E7 | The model's long yield run is narrower than the circuit | mc-long draws the amplifier's offset and its drift from the amp_vin samples at -40, 27 and 125 C; its record (runs/mc-long/record.md) shows the model's trimmed-TC spread beside the tc bench's 30 samples; tests/test_mclong.py: a known drift of 2 uV/C must widen the spread, sigmas without the drift are refused; row model_match at tt, ss_cold and ff_hot | drift drawn, spread still narrower: the record (runs/mc-long/record.md, 10,000 samples a corner, PASS) gives the model's trimmed TC at tt mean 22.1, sigma 2.8, max 37.3 ppm/C against the tc bench's 30 samples' 25.0, 5.5 and 40.1 ppm/C (schematic, drawn leaves extracted); the drift drawn is 0.27 uV/C (one sigma) from the amp_vin samples; what else spreads the circuit's TC (the mirror's and the bias's mismatch over temperature beyond a linear drift, the switches) is not yet in the model: open, noted for the model's next round; the tests pass |
| E8 | The README gives no table of results | the README opens with what the IP is, its block diagram and a short table of the specification's rows, written by vintor/datasheet.py (`make datasheet`) between two marker lines and compared by `make datasheet-check` in CI; tests/test_datasheet.py (a README without its markers, a table moved) | met: README.md |
| F1 | The mirror lever spends stage-1 headroom that is already gone | pair_vsd and a0_db at the corners and crossings; psrr at fs, 125 C, code 31; the noise split of `make budget` | the mirror lever was not taken; no folded stage 1; a0_db at fs, 125 C 66.9 dB stands listed (the pair at W = 100 um and the tail at L = 2 took about 3.5 dB of it, recorded as further attempts in signoff/pending); pair_vsd at least 0.168 V; psrr at fs, 125 C, 1.62 V, code 31 58.7 dB at DC |
| F2 | The stage-2 sink has no current to give to the pair | gm_db at every corner and crossing; psrr_1m; iq | the pair's current was not raised (the crossover was set by Cc alone); gm_db at least 22.7 dB, psrr_1m at least 33.4 dB; iq in the datasheet |
| F3 | The trim switches' gates couple vdd into vout | psrr_100k and psrr_1m at code 31; the psrr_paths bench's shares (below) | met: the gate buffers fed from vdd through about 1 Mohm with 1 pF, at L = 1 um; the trim gates' path at ss_hot, code 31 from 52.1 to 59.6 dB at 100 kHz and 32.0 to 58.6 dB at 1 MHz (psrr_paths bench; docs/supply-paths.md) |
| F4 | The kick that causes the overshoot is sized by vdd, and vout_peak was to run at one code | vout_peak at every corner, both ramps, codes 0, 16, 31 and the cold mismatch samples (E6); the release rows release_max, release_ss_cold and hold_margin | met: the kick's currents set by a kit resistor into an nfet diode, into pbias (1.5 times) and through a pfet mirror into node a, none into vout; the push into a lasts until the kick lets go, not to 0.65 V (docs/failures/startup-a-push-stop-cold.md); release 0.959 to 0.987 V at the five corners (hold bench), hold margin at least 0.34 V |
| F5 | A flat macro extraction cannot carry the rows that reach inside | a project row holding the macro against the assembly at tt | not built: the whole macro's issue; listed in signoff/pending |
| G1 | Settling has too little margin, and misses at a case that no configuration holds | the project's row settle_margin (at most 40 us, 1 us and 1 ms ramps, codes 0, 16 and 31) in signoff/vintor.toml, signoff/vintor_cross.toml and signoff/vintor_edges.toml, which now holds the slowest cases as corners (ff with R and C high, 1.62 V, -40 and 0 C: 52.8 and 51.0 us before); the rows mode_step (at most 2 mV, the return's step at Vout), mode_step_mc (20 samples at ss_cold and ff_cold) and mode_end (at most 120 us); the planted fault tests/faults/mode_switch_gate.patch (the n4 switch gated by the mode line), which mode_step must catch; a scan of 105 cases of process, supply and temperature at code 31 and of 60 cases on the 1 ms ramp (docs/failures/settling-mode.md) | met: the settling mode (docs/failures/settling-mode.md): settle_margin at most 32.2 us at the five corners, 28.2 us at the crossings, 32.7 us at the edge corners (ff, R and C high, -40 C, 1.62 V); the locked settle row 30.8 us (was 43.7); mode_step at most 0.45 mV, 0.45 mV on the samples; the mode ends at most 85.3 us after the ramp starts (ss_hot); the fault is caught (13.1 mV at ff_cold, code 0); the row fails on a copy without the mode (the timer's capacitor at 3 um square: 67.5 and 88.0 us at tt and ss_cold); plan target 30 us missed at the slowest cases |
| G2 | In power-down the start-up's kick turns fully on | iq_off, vout_off, settle_en, vout_peak_en, function_en | not built: the power-down issue; listed in signoff/pending (power_down) |
| G3 | The settling mode's wide loop is a state that no row holds | the loop deck takes the mode as a parameter (a bench source holds the mode line in mode 1, and the deck gives no figure when the line is not where the mode asks); the project's rows pm_wide and gm_db_wide (mode 1, 10 and 50 pF), tail_vsd_modes and bias_vds (modes 0 and 1, codes 0, 16 and 31) at every corner of signoff/vintor.toml, signoff/vintor_cross.toml and signoff/vintor_edges.toml; the crossings scan's loop bench in both modes. The mode switches a capacitor that has no Rz of its own: the Miller capacitor and its Rz stay; the switched capacitor reaches d2 through the cascode, whose 1/gm is its zero | met: pm_wide at least 65.5 deg (fs, 125 C, 1.62 V, 50 pF), gm_db_wide at least 13.4 dB (sf_cold_low, 10 pF; plan target 12 dB), tail_vsd_modes 0.105 V, bias_vds 0.120 V (both at the sf cold crossing, code 31; the mode moves no DC level); each row fails on a copy with its slip: without the fixed 11.2 pF on n4 the mode's loop is unstable (pm -18 deg, gm -5 dB at ss_cold), the tail at 600/2 gives 0.070 V, the bias cascodes' gates at rb2 give 0.018 V (loop bench, schematic) |
| G4 | A curvature correction that pulls current from node a moves the core's sign into the release window | the core's own a - b with vout forced, recorded here; startup_mc; the release rows | not built: the flat core's issue; listed in signoff/pending (flat_core) |
| G5 | Four times the pnp units squeeze stage 1 at fs, 125 C | a row on the stage-1 cascode's Vsd at the fs, 125 C crossings; psrr and a0_db there | not built: the flat core's issue; listed (flat_core) |
| G6 | The trim switches' Ron term follows the code | the budget's switch term at codes 0, 16 and 31 at tt, ss_cold and ff_hot; tc_flat; tc_mismatch | not built: the flat core's issue; listed (flat_core) |
| G7 | The model's row is as wide as the flat core's whole box | the project's row model_shape | not built: the flat core's issue; listed (flat_core) |

## Supply paths: each path's share (E3, F3)

The psrr_paths bench (`make psrr-paths`, docs/supply-paths.md) at ss_hot, code 31, the worst of
the five corners, before and after each repair (Miller capacitor 60 pF in these runs), as the
PSRR that path alone would give, 100 kHz / 1 MHz, dB:

| path | before | bias cell repaired | stage-2 source cascoded | trim gates repaired |
|---|---|---|---|---|
| bias cell (pbias against vdd) | 36.1 / 27.5 | 47.3 / 35.0 | 52.3 / 39.6 | 52.3 / 39.6 |
| stage-2 source, drain | 38.1 / 31.4 | 36.0 / 31.5 | 43.9 / 42.1 | 43.9 / 42.1 |
| tail | 57.5 / 51.8 | 58.3 / 59.8 | 58.0 / 54.4 | 58.0 / 54.4 |
| cascode bias | 73.2 / 65.7 | 73.4 / 67.8 | 68.4 / 66.9 | 68.4 / 66.9 |
| trim gates | 52.1 / 32.0 | 49.2 / 30.2 | 53.0 / 33.0 | 59.6 / 58.6 |
| start-up | 85.1 / 67.6 | 83.2 / 64.8 | 87.4 / 67.5 | 87.4 / 67.5 |
| whole circuit | 31.2 / 20.8 | 34.3 / 23.4 | 42.2 / 28.7 | 42.2 / 34.6 |

At the sf, -40 C, 1.62 V crossing the tail's path was the largest share (35.0 / 32.8 dB alone at
code 31 with the 45 pF Miller capacitor and the 512/2 mirror, part +1.28 of the whole at
100 kHz), mended by the mirror's pole (docs/failures/psrr-100k-sf-cold-tail.md).
