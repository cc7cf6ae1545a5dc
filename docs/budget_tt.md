# Error budget and noise split at tt

Written by vintor/budget.py (`make budget CORNER=tt`, here `python3 -m vintor.budget --corner tt --blocks build/signoff/vintor/spec/model/tt/blocks.json --circuit build/signoff/vintor/spec/model/tt/circuit.json --noise-log build/signoff/vintor/spec/noise/tt/post.log --offset-dir build/signoff/vintor/spec/amp_vin --out docs/budget_tt.md`); do not edit. Source: the model (vintor/model.py) on the model bench's block data (drawn leaves extracted, other blocks schematic), beside the circuit's own figures. Inputs:

- block data: build/signoff/vintor/spec/model/tt/blocks.json, the circuit's Vout(T): build/signoff/vintor/spec/model/tt/circuit.json
- .noise total: build/signoff/vintor/spec/noise/tt/post.log
- amplifier offset sigma: the 30 samples under build/signoff/vintor/spec/amp_vin

```
Budget at tt (model on the block data of the model bench; code 16, 1.8 V)

term                                       mV at 27 C      ppm/C
core (VEB1 + G VT ln(8 R2/R1))               1219.623     -43.29
area ratio                                      7.803      42.67
input error at 27 C (trimmed)                   0.060       0.00
finite gain                                    -0.000       0.29
resistor ratio                                 -0.000       0.00
switches (Ron)                                  2.824      10.28
offset (one sigma)                              1.873       0.00
sum of the terms = model Vout at 27 C, V      1.22749

box TC, model: 19.06 ppm/C; circuit (the model bench's whole-circuit sweep): 19.32 ppm/C
unit resistor (R3 over its 10 units): 2.0052 kohm at 27 C, TC 452 ppm/C and 1.09 ppm/C^2 about 27 C
(ppm/C of a term: its value at 125 C less that at -40 C, over Vnom and 165 C; the offset term is one sigma of G Vos and is trimmed out with the rest at 27 C)

Output noise, 10 Hz to 100 kHz, at 27 C (model: each source through the core's low-frequency equations and the loop's closed-loop response)

pnp shot                                      9.8 uVrms
pnp flicker                                  54.9 uVrms
resistor thermal                             20.1 uVrms
amplifier white                              32.4 uVrms
amplifier flicker                             9.0 uVrms
total (in quadrature)                        68.1 uVrms
.noise total, noise deck, same corner        67.8 uVrms
(legs I1 7.271 uA, I2 3.634 uA; amplifier input noise white 24.2 nV/rtHz, flicker corner 258 Hz, its gain to vout 8.65; its open-loop gain 87.8 dB, gain-bandwidth 110 kHz; the loop's bandwidth beta fu 12.7 kHz)

The bandwidth lever (model): the Miller capacitor k times the circuit's own, all else kept; the loop's bandwidth falls as 1/k and filters the band

Cc x k    loop, kHz           pnp shot        pnp flicker   resistor thermal    amplifier white  amplifier flicker    total
0.5            25.5               13.1               57.3               26.9               46.1                9.4     80.0
1              12.7                9.8               54.9               20.1               32.4                9.0     68.1
2               6.4                7.1               52.2               14.6               22.3                8.5     59.6
4               3.2                5.1               49.3               10.4               15.3                8.1     53.5
8               1.6                3.6               46.2                7.4               10.5                7.6     48.7
```
