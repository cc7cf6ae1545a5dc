# Amplifier gain collapsed at 125 C (first cut)

Seen: in the first temperature sweep at typical (code 16), Vout held 1.222 to 1.225 V up to
85 C and then fell to 1.133 V at 125 C; a - b grew to 10.7 mV. Box TC 460 ppm/C.

Cause: the stage-1 nfet mirror (W 4, L 8, strong inversion) had a VGS of about 0.7 V, while the
input common mode at 125 C is only 0.56 V and the lvt pair's Vsg there about 0.3 V. The pair's
drains sat 0.15 V under its source: the pair left saturation and stage 1 lost its gain.

Fix: a wider mirror in (near) weak inversion, later the low-voltage cascode mirror with the
pair's own cascodes (vintor_ea), which keep d1 = VGS(M3) at about 0.5 V at 125 C.
Read in: the temperature sweep of the whole circuit at tt, and the loop bench's a0_db.
