# Design-review findings: the test or run that guards each

The findings are those of the design review of the plan (Vintor design review of the plan), R1
to R9, and the case of the second review of the plan (Cases from a second review of the plan),
S1. Status is as of the last whole run, `signoff run signoff/vintor.toml`, on the schematic
(kind models); "listed" means the item stands in signoff/pending with its reason.

| id | finding | test or run that guards it | status |
|---|---|---|---|
| R1 | A kick that only pulls pbias does not break the zero state; the offset's sign decides | row startup_mc: startup bench on 20 mismatch samples at ss_cold and ff_cold, 1 us and 1 ms ramps. The kick pushes tens of uA into node a (vintor_startup), far above any offset | met on the schematic: 80 runs, Vout 1.215 to 1.232 V |
| R2 | The kick lets go below the bias's hold level; a vdd-fraction sense | startup bench at every corner and both ramps prints v_release_v and ikick_ua (rows function, settle, startup_off); the hold bench measures the hold level v* of the circuit without its start-up and the start-up cell's DC release level at every corner (the project's rows hold_margin, release_max, release_ss_cold); the sense is two lvt gate drops, not a fraction of vdd | met on the schematic: DC release 0.957 V at ss_cold, at most 0.94 V elsewhere; v* 0.28 to 0.56 V; margin 0.27 V or more; on a 1 us ramp the kick lets go at 1.04 V at ss_cold (startup bench); residual at most 1 nA (row startup_off). Failures on the way: docs/failures/startup-hold-level-at-125c.md, docs/failures/release-below-window-ss-cold.md |
| R3 | Trim switches: body effect and Ron | row psrr at codes 0, 16, 31 at every corner; switch wells at vout (vintor_trimsw); the project's row trimsw_ron (trimsw bench: each switch's Ron over its segment, at most 0.05); the switch term of `make budget` comes with the model | psrr met on the schematic (55.4 dB worst, ff_hot code 31); Ron 0.034 to 0.041 of its segment (first cut was 0.08 to 0.09: widened); budget term listed (model) |
| R4 | Input-pair headroom at ss_cold | loop, psrr and noise benches print tail_vsd_v in their operating-point check | tail Vsd 0.101 V at ss_cold (loop bench, whole run), the plan's budget of about 0.1 V (docs/failures/tail-in-triode-ss-cold.md) |
| R5 | A MOS Miller capacitor is in depletion at ss_cold | Cc is MIM (cap_mim_m3_1) in vintor_ea; row pm at every corner with 10 and 50 pF | met on the schematic: 68.3 deg worst (ss_hot, 50 pF) |
| R6 | pnp flicker was missing from the noise split | row noise at every corner; per-device split read from ngspice at tt (docs/failures/noise-from-the-nfet-mirror.md); the pnp bench (`make pnp`): the diode block alone beside the small unit; the model's split comes with the model | noise met on the schematic, 93 to 111 uVrms. pnp bench at tt: W3p40L3p40 dVEB 72.9 mV, bow of dVEB(T) 0.07 mV, noise at node a 5.9 uVrms; W0p68L0p68 81.7 mV, 0.56 mV (about 3.7 mV at vout), 2.4 uVrms: the plan's unit stands. Model listed |
| R7 | Stage 2 starved at ss_hot; 70 dB too little | loop bench prints a0_db (the amplifier's gain with its load), t0_db (the loop gain) and isink_ua at every corner; rows psrr and pm | sink 15.3 uA at ss_hot (plan 15); a0 97.8 dB at tt, 78.1 dB at ss_hot, 57.2 dB at ff_hot (plan 74 at every corner), listed as a budget row with the three changes tried; psrr and pm met |
| R8 | Corner TC budget mis-converted; nominal's definition | row tc_corner at tt, ss_cold, ff_hot; nominal written once in ip/vintor_nominal.spi and read by the trim and tc benches | met on the schematic: 19.2 to 20.8 ppm/C; nominal from the nominal bench (`make nominal`), its run in docs/nominal.md |
| R9 | Trim range short at a 4 mV step | trim bench prints the code; `make trim` prints codes and residuals and flags a code at 0 or 31 as a range miss | step 5.0 mV at tt (nominal bench); code 0 1.1478 V and code 31 1.3042 V at tt (psrr bench): -79.9 and +76.5 mV from nominal; `make trim`: no sample at a range end |
| S1 | startup_off and model_match have only upper limits, so a negative error passes | the startup bench prints ikick_ua as the sum of the absolute currents into vout, a and pbias, and its parts ikick_a_ua and ikick_vp_ua; the project's rows startup_off_a (2 nA), startup_off_vp (20 nA) and startup_off_mc (mismatch samples at the cold corners) in signoff/vintor.toml; the model's vout_err_mv must be the largest absolute difference over temperature | startup part fixed and met on the schematic (0.035 nA into a, 0.6 nA into vout and pbias, worst at ff_hot); model part not built yet, its rule written in signoff/pending |
