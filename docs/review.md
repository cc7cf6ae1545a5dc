# Design-review findings: the test or run that guards each

The findings are those of the design review of the plan (Vintor design review of the plan), R1
to R9, and the cases of the second review of the plan (filed as issue 4), S1 on. Status is as of
the last `signoff run signoff/vintor.toml` on the schematic (kind models); a row named here is
in signoff/vintor.limits.toml or in the project's own configuration. "Listed" means the item
stands in signoff/pending with its reason.

| id | finding | test or run that guards it | status |
|---|---|---|---|
| R1 | A kick that only pulls pbias does not break the zero state; offset decides | startup bench on 20 mismatch samples at ss_cold and ff_cold, 1 us and 1 ms ramps (row startup_mc); the kick pushes tens of uA into node a (vintor_startup) | run in CI; result in the README's table |
| R2 | Release below the bias's hold level; vdd-fraction sense | startup bench prints v_release_v and ikick_ua at every corner and both ramps (rows function, settle, startup_off); the sense is two lvt gate drops, not a fraction of vdd | release 1.04 V at ss_cold, 1.00 at ff_cold, 0.86 at tt, 0.64 to 0.66 V hot (1 us ramp, `signoff sim ... startup`); residual 0.1 to 1.1 nA |
| R3 | Trim switches: body effect and Ron | psrr bench at codes 0, 16, 31 (row psrr); switch wells at vout (vintor_trimsw); the switch term of `make budget` is not built yet | psrr run in CI at every corner; budget term listed |
| R4 | Input-pair headroom at ss_cold | loop, psrr and noise benches print tail_vsd_v in their operating-point check | tail Vsd 97 mV at ss_cold (loop bench), the plan's 0.1 V budget; see docs/failures/tail-in-triode-ss-cold.md |
| R5 | MOS Miller capacitor in depletion at ss_cold | Cc is MIM (cap_mim_m3_1) in vintor_ea; loop bench, row pm at every corner with 10 and 50 pF | run in CI |
| R6 | pnp flicker missing from the noise split | noise bench at every corner (row noise); per-device split read from ngspice at tt (docs/failures/noise-from-the-nfet-mirror.md); a .noise run of the pnp block alone and the model's split are not built yet | noise missed at tt (168 uVrms), listed; pnp-alone run and model listed |
| R7 | Stage 2 starved at ss_hot; 70 dB too little | loop bench prints a0_db and isink_ua at every corner; rows psrr and pm | sink 8.8 uA at ss_hot (plan: 15 uA), a0 59 dB at ff_hot (plan: 74 dB); listed as open design work |
| R8 | Corner TC budget mis-converted; nominal's definition | tc bench at tt, ss_cold, ff_hot (row tc_corner); nominal written once in ip/vintor_nominal.spi and read by the trim and tc benches | run in CI; nominal from the run in docs/nominal.md |
| R9 | Trim range short at a 4 mV step | trim bench prints the code; `make trim` prints codes and residuals and flags a code at 0 or 31 as a range miss | LSB 5.3 mV at tt (psrr bench: code 0 1.1438 V, code 31 1.3094 V); run in CI |
| S1 | startup_off and model_match have only upper limits, so a negative error passes | startup bench prints ikick_ua as the sum of the absolute currents into vout, a and pbias (fixed); the model's vout_err_mv must be the largest absolute difference over temperature (the model is not built yet: rule written in signoff/pending) | startup part fixed; model part not built yet, listed |
