# NF attempt 3: turns ratio of 1.75

## What was changed

The fallback of the design review (R1): n = 1.75 with k at 0.695, L2 at
0.494 nH and LD1 at 0.479 nH, from variant 3 of attempt 2. The physical
degeneration L2 - M is then 0.30 nH, where the specification's formula for Ls
gives 0.375 nH, so the circuit is no longer the one that formula describes.

## Run

The same input-stage testbench as attempts 1 and 2 (schematic, stage A as
load, ideal supply, source at 290 K), recorded in the design notes "lna_in:
input stage" (Attempts, row 4) at commit a71cf69.

## Figures

| corner | S11 worst, 11 to 17 GHz | NF at 10 / 14 / 18 GHz |
|---|---|---|
| tt | -10.5 dB | 3.66 / 5.20 / 7.22 dB |
| ss_hot | | 4.81 / 6.67 / 8.89 dB |

## Outcome

0.1 dB better than variant 3 of attempt 2 and outside the technique, so not
adopted. n stays 2.
