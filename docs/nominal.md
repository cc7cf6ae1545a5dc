# Nominal Vout

Nominal is the typical Vout at 27 C and 1.8 V at the trim code of least box TC (architecture,
Budgets; design review, R8). It is written once, in ip/vintor_nominal.spi, and read by the trim
and tc benches and the trim-switch bench.

Run: `make nominal` (the nominal command bench, benches/nominal.py, through `signoff sim` at tt,
no mismatch), on the extracted pnp array, resistor row and input pair and the schematics of the
other blocks. At each code it sweeps -40 to 125 C in 5 C steps at 1.8 V; the box TC
is normalised to that code's own Vout at 27 C. The bench printed:

| code | box TC, ppm/C | Vout at 27 C, V |
|---|---|---|
| 10 | 87.87 | 1.19680 |
| 11 | 75.17 | 1.20179 |
| 12 | 62.88 | 1.20680 |
| 13 | 50.72 | 1.21181 |
| 14 | 39.39 | 1.21683 |
| 15 | 29.00 | 1.22186 |
| 16 | 19.27 | 1.22748 |
| 17 | 25.67 | 1.23252 |
| 18 | 33.94 | 1.23758 |
| 19 | 43.55 | 1.24264 |
| 20 | 54.73 | 1.24773 |
| 21 | 67.48 | 1.25280 |
| 22 | 80.85 | 1.25790 |

least_tc_code = 16, vout_27c_v = 1.2275 V: nominal = 1.2275 V, inside the 1.18 to 1.26 V that
the design fixes. The step between codes is 5.0 to 5.1 mV (5.09 mV on average from code 10 to
22, inside the plan's 4.7 to 5.3 mV), and 5.6 mV where bit 4 takes over from bits 0 to 3 (a DNL
of 0.1 LSB).
