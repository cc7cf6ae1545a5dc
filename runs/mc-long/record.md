# mc-long: the model's long yield run

Written by vintor/mclong.py (`make mc-long`); do not edit. Source: the model (vintor/model.py) on each corner's block data, drawn from the mismatch sigmas below.

Command: `python3 -m vintor.mclong`  
Date (UTC): 2026-12-25 23:27  
Verdict: **PASS** (each yield at least 99.9%)

| corner | samples | sigma dVEB, mV | sigma unit R, % | sigma Vos at 27 C, mV | sigma Vos drift, uV/C (corr. with Vos) | yield Vout +-6 mV at 1.62/1.8/1.98 V | yield TC <= 60 ppm/C | TC mean / sigma / max, ppm/C | worst Vout error, mV | codes |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 10000 | 0.0729 | 0.784 | 0.275 | 0.266 (-0.43) | 100.00% (0 fail) | 100.00% (0 fail) | 22.1 / 2.8 / 37.3 | 3.39 (code 16) | 14..18 |
| ss_cold | 10000 | 0.0899 | 0.790 | 0.271 | 0.272 (-0.45) | 100.00% (0 fail) | 100.00% (0 fail) | 23.5 / 3.7 / 41.0 | 3.25 (code 16) | 14..18 |
| ff_hot | 10000 | 0.1317 | 0.772 | 0.280 | 0.268 (-0.42) | 100.00% (0 fail) | 100.00% (0 fail) | 22.4 / 3.1 / 41.4 | 3.12 (code 16) | 14..18 |

Trimmed box TC at tt, the model's spread beside the tc bench's 30 samples (schematic, drawn leaves extracted; the same seeds as CI's tc_mismatch row):

- tc bench, 30 samples: mean 25.0, sigma 5.5, max 40.1 ppm/C (`signoff sim signoff/vintor.toml tc --corner tt --samples 30`)
- model, 10000 samples: mean 22.1, sigma 2.8, max 37.3 ppm/C

Worst samples (JSON record beside this file for every field):

- tt, worst vout: sample 613, code 16, Vout error +3.39, +3.39, +3.39 mV, TC 20.2 ppm/C; dVEB -0.057 mV, Vos -0.304 mV drifting +0.265 uV/C, R1 x1.0006, R3 x0.9988, R2a x1.0011
- tt, worst tc: sample 1169, code 14, Vout error -1.08, -1.08, -1.08 mV, TC 37.3 ppm/C; dVEB +0.114 mV, Vos -1.015 mV drifting +0.609 uV/C, R1 x0.9999, R3 x0.9975, R2a x1.0002
- ss_cold, worst vout: sample 5939, code 16, Vout error +3.25, +3.25, +3.25 mV, TC 21.8 ppm/C; dVEB +0.043 mV, Vos -0.194 mV drifting +0.566 uV/C, R1 x0.9992, R3 x0.9998, R2a x1.0000
- ss_cold, worst tc: sample 1103, code 14, Vout error -2.51, -2.51, -2.51 mV, TC 41.0 ppm/C; dVEB +0.058 mV, Vos -0.763 mV drifting +0.947 uV/C, R1 x1.0032, R3 x0.9968, R2a x1.0011
- ff_hot, worst vout: sample 5990, code 16, Vout error +3.12, +3.12, +3.12 mV, TC 18.4 ppm/C; dVEB +0.077 mV, Vos -0.429 mV drifting +0.660 uV/C, R1 x1.0009, R3 x0.9992, R2a x0.9990
- ff_hot, worst tc: sample 947, code 18, Vout error +2.39, +2.39, +2.39 mV, TC 41.4 ppm/C; dVEB -0.193 mV, Vos +0.951 mV drifting -0.463 uV/C, R1 x1.0004, R3 x0.9968, R2a x0.9988

Sources of the sigmas and block data:

- tt, pnp: `signoff sim signoff/vintor_pnp.toml pnp_match --corner tt --samples 30`
- tt, res: `signoff sim signoff/vintor_res.toml res_match --corner tt --samples 30`
- tt, amp: `signoff sim signoff/vintor.toml amp_vin --corner tt --samples 30 --at temp=-40,27,125`
- tt, block data: `signoff sim signoff/vintor.toml model --corner tt`
- ss_cold, pnp: `signoff sim signoff/vintor_pnp.toml pnp_match --corner ss_cold --samples 30`
- ss_cold, res: `signoff sim signoff/vintor_res.toml res_match --corner ss_cold --samples 30`
- ss_cold, amp: `signoff sim signoff/vintor.toml amp_vin --corner ss_cold --samples 30 --at temp=-40,27,125`
- ss_cold, block data: `signoff sim signoff/vintor.toml model --corner ss_cold`
- ff_hot, pnp: `signoff sim signoff/vintor_pnp.toml pnp_match --corner ff_hot --samples 30`
- ff_hot, res: `signoff sim signoff/vintor_res.toml res_match --corner ff_hot --samples 30`
- ff_hot, amp: `signoff sim signoff/vintor.toml amp_vin --corner ff_hot --samples 30 --at temp=-40,27,125`
- ff_hot, block data: `signoff sim signoff/vintor.toml model --corner ff_hot`
