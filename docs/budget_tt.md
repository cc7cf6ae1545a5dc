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
finite gain                                    -0.000       0.24
resistor ratio                                 -0.000       0.00
switches (Ron)                                  2.824      10.28
offset (one sigma)                              1.871       0.00
sum of the terms = model Vout at 27 C, V      1.22749

box TC, model: 19.11 ppm/C; circuit (the model bench's whole-circuit sweep): 19.38 ppm/C
unit resistor (R3 over its 10 units): 2.0052 kohm at 27 C, TC 452 ppm/C and 1.09 ppm/C^2 about 27 C
(ppm/C of a term: its value at 125 C less that at -40 C, over Vnom and 165 C; the offset term is one sigma of G Vos and is trimmed out with the rest at 27 C)

Output noise, 10 Hz to 100 kHz, at 27 C (model: each source through the core's low-frequency equations and the loop's closed-loop response)

pnp shot                                     13.7 uVrms
pnp flicker                                  57.7 uVrms
resistor thermal                             28.1 uVrms
amplifier white                              44.6 uVrms
amplifier flicker                             9.5 uVrms
total (in quadrature)                        79.9 uVrms
.noise total, noise deck, same corner        79.5 uVrms
(legs I1 7.271 uA, I2 3.634 uA; amplifier input noise white 24.1 nV/rtHz, flicker corner 260 Hz, its gain to vout 8.65; its open-loop gain 88.0 dB, gain-bandwidth 244 kHz; the loop's bandwidth beta fu 28.2 kHz)

The bandwidth lever (model): the Miller capacitor k times the circuit's own, all else kept; the loop's bandwidth falls as 1/k and filters the band

Cc x k    loop, kHz           pnp shot        pnp flicker   resistor thermal    amplifier white  amplifier flicker    total
0.5            56.3               17.2               59.7               35.3               57.9                9.8     92.5
1              28.2               13.7               57.7               28.1               44.6                9.5     79.9
2              14.1               10.2               55.2               21.0               32.2                9.1     68.7
4               7.0                7.4               52.6               15.3               22.7                8.6     60.4
8               3.5                5.3               49.7               10.9               15.8                8.2     54.2
```
