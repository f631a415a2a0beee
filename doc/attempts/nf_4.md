# NF attempt 4: the cascode node

## What was changed

A study on copies of the first whole macro, after attempts 1 to 3 showed M2
as the largest term at 18 GHz. It tried an inductor at the cascode node
(shunt, 0.5 to 1.2 nH; series, 0.1 to 0.4 nH), M2 from 37 to 131 um, M1 at
6.6 mA, and combinations of these, each with the device's four noise
parameters fitted from .noise.

## Run

The nf bench of the first whole macro on its schematic at tt and ss_hot, on
copies of the project at the state that the design review's "Review of the
first build" describes. The study's figures are those of the design review
table, row R14. The copies themselves were not committed.

## Figures

| quantity | figure |
|---|---|
| NF at 18 GHz before the study (schematic) | 7.75 dB at tt, 10.45 dB at ss_hot |
| best variant | 9.52 dB at ss_hot at 18 GHz, with S11 or gain failing |
| M1's share of F - 1 at ss_hot, 18 GHz | 1.5 to 1.6 |
| M2's share of F - 1 at ss_hot, 18 GHz | 2.0 to 3.1 |
| stages after M1, share of F - 1 at ss_hot, 18 GHz | 2.8 to 4.7 |
| budget of F - 1 at 5.0 dB | 2.16 |
| NFmin of the bare sg13_lv_nmos at 18 GHz, ss_hot | 1.8 to 2.3 dB |

## Outcome

Not adopted. M1 and M2 alone use more than the whole noise-factor budget at
ss_hot, because the match presents 50 ohm where M1's optimum source
resistance is 13 to 16 ohm. The one change kept is 0.1 to 0.2 nH in series
between M1's drain and L1, which gave 0.3 to 0.4 dB at no cost to gain or
S11. The nf row is out of reach with this technique and stays printed with
its best figure.
