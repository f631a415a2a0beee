# NF attempt 1: a wide input pair

## What was changed

The first cut of the input stage, and the same stage with a narrower cascode.
M1 was 300 um (16 copies of 18.75 um, ng=10) with L2 at 0.65 nH, k at 0.75
and LD1 at 0.25 nH. M2 was 600 um, then 150 um. Everything is at n = 2.

## Run

The input stage alone on its schematic, driven from a 50 ohm port through
100 pF and loaded by the first cut of stage A with its own tank, with an ideal
supply and the source resistor held at 290 K. The testbench was the first
cut's input-stage deck, which was not committed. The figures were recorded in
the design notes "lna_in: input stage" (Attempts, rows 1 and 2) at commit
a71cf69.

## Figures

| variant | M1 current, tt | S11 worst, 11 to 17 GHz, tt | NF at 10 / 14 / 18 GHz, tt | NF at 10 / 14 / 18 GHz, ss_hot |
|---|---|---|---|---|
| M2 600 um | 4.89 mA | -11.1 dB | 6.25 / 8.96 / 11.21 dB | 7.36 / 10.20 / 12.42 dB |
| M2 150 um | 4.59 mA | -12.5 dB | 5.31 / 7.34 / 9.17 dB | 6.42 / 8.61 / 10.44 dB |

## Outcome

Not adopted. The 600 um cascode put about 500 fF on the stage's output, and
the capacitance at the cascode node carried M2's channel noise to it. NF at
18 GHz stays 4 to 6 dB over the 5.0 dB limit of the specification.
