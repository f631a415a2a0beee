# whisper-ku

whisper-ku is a trimmed 10 to 18 GHz low-noise amplifier hard macro for a
Ku-band radar receiver on IHP SG13G2 (sg13_lv MOS, 1.2 V, 1.08 to 1.32 V,
-40 to 85 C). It drives the on-chip mixer (150 fF) directly, so its gain is
2·Vout/Vs into that load. The input stage is a cascode whose match comes from
the input device's Cgs and Cgd and a feedback transformer, with nothing on the
gate. Two inductively loaded cascode stages and a source follower follow it.
Every stage current is mirrored from one master set by a 5-bit current DAC,
which a successive-approximation search trims at power-up so that a replica
branch matches the reference current from the tester.

```
            VDD (bond wire 0.5 nH + 0.2 ohm; 30 pF plus a damped 30 pF on chip)
              |                |                 |                |
             LD1 0.545 nH     LD2 0.84 nH       LD3 0.252 nH       |
              |                |                 |               M7 follower --+-- RFOUT --> mixer 150 fF
 RFIN ---+   M2 CG ---C--+   M4 CG ---C--+     M4 CG ------------+             |
         |    |           |    |          |      |                             M8 sink
         |   L1 (T1)      +-- M3 CS       +---- M3 CS
         +-- M1 CS            stage A          stage B
              |
             L2 (T1), M opposing, n = 2, k = 0.78
 |<-- lna_in -->|<-- lna_gain -->|<-- lna_gain -->|<-- lna_sf -->|

 IREF --> lna_bias: VGS/R reference with start-up, DAC, common master, stage masters, replica --> VB1..VB4, IREP
 CLK  --> lna_cmp: IREP against IREF, node reset each cycle, StrongARM and SR latch --> CMP
 CMP  --> lna_trim (SystemVerilog, d_cosim in ngspice) --> TRIM[4:0] through standard buffers --> lna_bias
```

## Results

Figures at the typical corner (tt, 1.2 V, 27 C). Every figure is from the
schematic (transistors with estimated wire loads); nothing is drawn or
extracted yet, and the real-number model does not exist yet. The limits are
the specification's. The whole list of what is not met yet is
signoff/pending, which CI prints.

| row | limit | tt | worst corner | status |
|---|---|---|---|---|
| gain 2·Vout/Vs into 150 fF, least over 10 to 18 GHz | 13 dB or more | 18.38 dB | 13.07 dB (ss_hot) | met |
| NF, greatest over 10 to 18 GHz | 5.0 dB or less | 7.75 dB | 10.45 dB (ss_hot) | missed, open |
| S11, greatest over 11 to 17 GHz | -8 dB or less | -10.45 dB | -10.45 dB (tt) | met |
| mu, least over 1 to 40 GHz | above 1 | 1.22 | 1.218 (ss_cold) | met |
| IDD after trim against typical | within 6 % | 0.0 % | -3.08 % (ss_cold) | met |
| IDD after trim, 30 mismatch samples | within 6 % | | +5.37 % (tt, sample 26) | met |
| power after trim, tt | 36 mW or less | 34.17 mW | | met |
| whole circuit, 14 GHz tone gain after the search (function_typical, function) | 13 dB or more | 23.21 dB | 15.94 dB (ss_hot) | met |
| ring-down 1 ns after the tone | -40 dB or less | -58.0 dB | -53.9 dB (ff_cold) | met |
| bias settled after 90 % supply, 1 us and 100 us ramps | 5 us or less | 0.37 us | 4.95 us (ss_hot) | met |
| flatness over 10 to 18 GHz (stretch) | 2 dB or less | 5.05 dB | 7.16 dB (ff_cold) | missed |
| model gain at 14 GHz against transistors, P1dB (stretch) | | | | model not built |
| logic bench, reset test, flow | | | | not built |

The corner figures come from `signoff run signoff/lna.toml` (schematic, all four
corners and the 30-sample mismatch run at tt); the tt figures of gain and
flatness come from `signoff sim signoff/lna.toml sp --corner tt` after the
stage prints were added, and agree with that run.

The plots in doc/plots come from `make typical` (schematic, tt).

## Use

Run the amplifier at the typical corner and write its main plots:

    make typical

Run the tests (what CI runs after installing the packages):

    make test

`make test` builds the leaf netlists and the trim logic, runs the measurement
tests with pytest, prints signoff/pending, and then runs `signoff run` whole
on every configuration in signoff/. It takes about 6.5 minutes on 8 cores
(doc/run_times.rst).

## Requirements

- `signoff`, the project's sign-off tool, installed on the machine. It judges
  every row against the locked limits. Only a last line of `SIGNOFF PASS` is
  signed off; `SIGNOFF OPEN` means that everything that failed is listed in
  signoff/pending.
- ngspice 45 with OSDI, xschem, Verilator (for d_cosim through
  `ngspice vlnggen`), GNU make and g++.
- The IHP SG13G2 PDK under $PDK_ROOT (default /opt/pdk).
- Python 3.11 with the packages pinned in requirements.txt (scikit-rf reads
  the port sweeps). Every package named by the specification is served, so
  none is replaced.

## Layout

| place | contents |
|---|---|
| xschem/ | leaf schematics; lna_bias and lna_cmp are written by the scripts in xschem/gen |
| spice/ | lna_top.spice (the upper level) and passives.spice (inductors and T1, Q = 10) |
| rtl/ | lna_trim.sv and its one-vector d_cosim wrapper |
| benches/ | ngspice decks and the fixtures and trim search they include |
| meas/ | measurement code (gain into 150 fF, mu, NF, tone gain), tested in tests/ |
| signoff/ | lna.toml, the locked lna.limits.toml, pending |
| doc/ | design review, design notes of each block with the failures met, run times, plots |
