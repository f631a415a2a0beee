# NF attempt 2: M1, M2, T1 and LD1 swept together

## What was changed

M1's width, M2's width, L2, k, LD1 and M1's current were swept together at
tt, holding S11 at -10.5 dB or less from 11 to 17 GHz, and the least NF at
18 GHz was taken. Variant 3 was adopted for the design. 3a to 3c each move
one more quantity from it.

## Run

The same input-stage testbench as attempt 1 (schematic, stage A as load,
ideal supply, source at 290 K), recorded in the design notes "lna_in: input
stage" (Attempts, rows 3 to 3c) at commit a71cf69.

## Figures

| variant | change | S11 worst, tt | NF at 10 / 14 / 18 GHz, tt | NF at 10 / 14 / 18 GHz, ss_hot |
|---|---|---|---|---|
| 3 | M1 187.5 um, M2 56 um, L2 0.5 nH, k 0.78, LD1 0.48 nH | -10.6 dB | 3.70 / 5.26 / 7.31 dB | 4.85 / 6.74 / 8.99 dB |
| 3a | M2 375 um, L2 0.417 nH, LD1 0.455 nH | -10.3 dB | 3.84 / 5.76 / 8.12 dB | 4.77 / 6.98 / 9.52 dB |
| 3b | k 0.85, L2 0.472 nH, LD1 0.475 nH | -10.5 dB | 3.69 / 5.26 / 7.35 dB | 4.85 / 6.75 / 9.05 dB |
| 3c | master at 400 uA (M1 6.64 mA), L2 0.57 nH, LD1 0.478 nH | -10.3 dB | 3.41 / 5.00 / 6.99 dB | 4.92 / 6.83 / 8.94 dB |

## Outcome

The best figure at 18 GHz is 6.99 dB at tt and 8.94 dB at ss_hot (3c). Every
variant misses 5.0 dB at 18 GHz, and the whole chain behind the stage adds
to it.
