# mc-long: the model's long yield run

Written by vintor/mclong.py (`make mc-long`); do not edit. Source: the model (vintor/model.py) on each corner's block data, drawn from the mismatch sigmas below.

Command: `python3 -m vintor.mclong `  
Date (UTC): 2026-12-25 15:14  
Verdict: **PASS** (each yield at least 99.9%)

| corner | samples | sigma dVEB, mV | sigma unit R, % | sigma Vos, mV | yield Vout +-6 mV at 1.62/1.8/1.98 V | yield TC <= 60 ppm/C | TC mean / sigma / max, ppm/C | worst Vout error, mV | codes |
|---|---|---|---|---|---|---|---|---|---|
| tt | 10000 | 0.0729 | 0.784 | 0.250 | 100.00% (0 fail) | 100.00% (0 fail) | 21.6 / 2.5 / 33.6 | 3.22 (code 15) | 14..18 |
| ss_cold | 10000 | 0.0899 | 0.790 | 0.246 | 100.00% (0 fail) | 100.00% (0 fail) | 22.9 / 3.2 / 38.4 | 3.27 (code 16) | 14..18 |
| ff_hot | 10000 | 0.1317 | 0.772 | 0.257 | 100.00% (0 fail) | 100.00% (0 fail) | 22.3 / 2.8 / 34.8 | 3.16 (code 16) | 14..18 |

Trimmed box TC at tt, the model's spread beside the tc bench's 30 samples (schematic, drawn leaves extracted; the same seeds as CI's tc_mismatch row):

- tc bench, 30 samples: mean 23.6, sigma 3.3, max 33.3 ppm/C (`signoff sim signoff/vintor.toml tc --corner tt --samples 30`)
- model, 10000 samples: mean 21.6, sigma 2.5, max 33.6 ppm/C

Worst samples (JSON record beside this file for every field):

- tt, worst vout: sample 1085, code 15, Vout error -3.21, -3.21, -3.22 mV, TC 29.5 ppm/C; dVEB +0.049 mV, Vos -0.368 mV, R1 x0.9999, R3 x1.0019, R2a x1.0015
- tt, worst tc: sample 8686, code 18, Vout error +2.24, +2.24, +2.23 mV, TC 33.6 ppm/C; dVEB -0.064 mV, Vos +0.958 mV, R1 x0.9990, R3 x0.9997, R2a x0.9990
- ss_cold, worst vout: sample 6405, code 16, Vout error +3.27, +3.26, +3.26 mV, TC 19.5 ppm/C; dVEB +0.083 mV, Vos -0.050 mV, R1 x0.9985, R3 x0.9990, R2a x1.0000
- ss_cold, worst tc: sample 2089, code 14, Vout error -2.20, -2.21, -2.21 mV, TC 38.4 ppm/C; dVEB +0.072 mV, Vos -0.894 mV, R1 x1.0005, R3 x0.9990, R2a x1.0004
- ff_hot, worst vout: sample 6640, code 16, Vout error +3.16, +3.15, +3.15 mV, TC 24.8 ppm/C; dVEB +0.132 mV, Vos +0.059 mV, R1 x0.9993, R3 x0.9962, R2a x1.0002
- ff_hot, worst tc: sample 4659, code 18, Vout error +1.03, +1.03, +1.02 mV, TC 34.8 ppm/C; dVEB -0.332 mV, Vos +0.656 mV, R1 x1.0015, R3 x1.0003, R2a x0.9991

Sources of the sigmas and block data:

- tt, pnp: `signoff sim signoff/vintor_pnp.toml pnp_match --corner tt --samples 30`
- tt, res: `signoff sim signoff/vintor_res.toml res_match --corner tt --samples 30`
- tt, amp: `signoff sim signoff/vintor.toml amp_vin --corner tt --samples 30`
- tt, block data: `signoff sim signoff/vintor.toml model --corner tt`
- ss_cold, pnp: `signoff sim signoff/vintor_pnp.toml pnp_match --corner ss_cold --samples 30`
- ss_cold, res: `signoff sim signoff/vintor_res.toml res_match --corner ss_cold --samples 30`
- ss_cold, amp: `signoff sim signoff/vintor.toml amp_vin --corner ss_cold --samples 30`
- ss_cold, block data: `signoff sim signoff/vintor.toml model --corner ss_cold`
- ff_hot, pnp: `signoff sim signoff/vintor_pnp.toml pnp_match --corner ff_hot --samples 30`
- ff_hot, res: `signoff sim signoff/vintor_res.toml res_match --corner ff_hot --samples 30`
- ff_hot, amp: `signoff sim signoff/vintor.toml amp_vin --corner ff_hot --samples 30`
- ff_hot, block data: `signoff sim signoff/vintor.toml model --corner ff_hot`
