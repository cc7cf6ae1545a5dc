# Nominal Vout

Nominal is the typical Vout at 27 C and 1.8 V at the trim code of least box TC (architecture,
Budgets; design review, R8). It is written once, in ip/vintor_nominal.spi, and read by the trim
and tc benches and the trim-switch bench.

Run: `make nominal` (the nominal command bench, benches/nominal.py, through `signoff sim` at tt,
no mismatch), schematic. At each code it sweeps -40 to 125 C in 5 C steps at 1.8 V; the box TC
is normalised to that code's own Vout at 27 C. The bench printed:

| code | box TC, ppm/C | Vout at 27 C, V |
|---|---|---|
| 10 | 86.06 | 1.19713 |
| 11 | 73.64 | 1.20211 |
| 12 | 61.48 | 1.20711 |
| 13 | 49.47 | 1.21211 |
| 14 | 38.41 | 1.21712 |
| 15 | 28.24 | 1.22213 |
| 16 | 19.21 | 1.22766 |
| 17 | 26.30 | 1.23269 |
| 18 | 34.67 | 1.23773 |
| 19 | 44.37 | 1.24278 |
| 20 | 55.52 | 1.24786 |
| 21 | 67.70 | 1.25292 |
| 22 | 80.65 | 1.25800 |

least_tc_code = 16, vout_27c_v = 1.2277 V: nominal = 1.2277 V, inside the 1.18 to 1.26 V that
the design fixes. The step between codes is 5.0 mV, and 5.5 mV where bit 4 takes over from
bits 0 to 3 (a DNL of 0.1 LSB).
