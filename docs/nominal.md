# Nominal Vout

Nominal is the typical Vout at 27 C and 1.8 V at the trim code of least box TC (architecture,
Budgets; design review, R8). It is written once, in ip/vintor_nominal.spi, and read by the trim
and tc benches.

Run (schematic, tt, 1.8 V): the psrr deck's circuit at code 16 swept over temperature from -40
to 125 C in 5 C steps at codes 10, 12, 14, 15, 16, 17, 18, 20 and 22 (a `dc temp` sweep in the
deck's control section, codes set by `alter` of the trim-pin sources). Box TC in ppm/C
normalised to 1.2268 V:

| code | 10 | 12 | 14 | 15 | 16 | 17 | 18 | 20 | 22 |
|---|---|---|---|---|---|---|---|---|---|
| box TC, ppm/C | 86.7 | 60.6 | 38.4 | 30.8 | 24.8 | 29.8 | 39.4 | 63.0 | 90.5 |

The least box TC is at code 16. Vout at 27 C, 1.8 V, code 16 is 1.2280 V (the loop and psrr
benches' operating point at tt, `signoff sim signoff/vintor.toml psrr --corner tt`): nominal =
1.2280 V, inside the 1.18 to 1.26 V that the design fixes.
