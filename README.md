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
            VDD (bond wire 0.5 nH + 0.2 ohm; 29 pF plus a damped 29 pF, then a
              |     50 pH route and a 19 pF tap with a damped 8 pF to each stage)
              |                    |                        |                   |
          LD1 0.652 nH ||      LD2 1.184 nH ||          LD3 0.207 nH ||         |
          RD1 3.4 kohm         RD2 0.77 kohm            RD3 1.3 kohm           M7 follower --LO 0.691 nH--+-- RFOUT --> mixer 150 fF
              |                    |                        |                   |  (gate: 3.3 ohm,           |
 RFIN ---+   M2 CG ------C--+     M4 CG --LS2 0.960 nH--C--+  M4 CG ---- 3.3 ohm-+   282 ohm to VDD)        M8 sink
         |    |              |     |                       |    |
         |   L1 (T1) + 0.383 nH    +-- M3 CS               +---- M3 CS
         +-- M1 CS                  stage A                      stage B
              |
             L2 (T1), M opposing, n = 2, k = 0.85, L2 0.537 nH
 |<-- lna_in -->|<---- lna_gain ---->|<------ lna_gain ------>|<---- lna_sf ---->|

 IREF --> lna_bias: VGS/R reference with start-up, DAC, common master, stage masters, replica --> VB1..VB4, IREP
 CLK  --> lna_cmp: IREP against IREF, node reset each cycle, StrongARM and SR latch --> CMP
 CMP  --> lna_trim (SystemVerilog, d_cosim in ngspice) --> TRIM[4:0] through standard buffers --> lna_bias
```

The inductors, T1 and the tank dampers (RD1 to RD3, kit rppd) sit in
lna_top outside the drawn core. LS2 joins stage A's tank to stage B's
coupling capacitor, and LO peaks the follower's source into the mixer.

## Results

The datasheet (doc/datasheet.md) gives every characteristic at the four
corners with its curves, and doc/tester.md the trim procedure. The table
below sums it up. The extracted figures come from `make datasheet`
(`signoff sim signoff/lna.toml sp nf main trim startup idd_code model
--corner tt,ss_hot,ss_cold,ff_cold --samples 0`) at commit 7fb9fac, with
the three RF cells extracted and their fingers grouped into the copies as
drawn, the route estimates of lna_top in place and the bias and comparator
as schematics. The schematic of the rebuilt chain was not run as a whole.
The limits are the specification's. Everything not met is in
signoff/pending, which CI prints.

| row | limit | extracted, tt | extracted, worst | status |
|---|---|---|---|---|
| gain 2·Vout/Vs into 150 fF, least over 10 to 18 GHz | 13 dB or more | 20.80 dB | 16.79 dB (ss_hot) | met |
| gain flatness over 10 to 18 GHz (stretch) | 2 dB or less | 2.63 dB | 2.93 dB (ss_cold) | missed, printed |
| NF, greatest over 10 to 18 GHz | 5.0 dB or less | 8.08 dB | 10.35 dB (ss_hot) | out of reach (doc/attempts) |
| S11, greatest over 11 to 17 GHz | -8 dB or less | -10.06 dB | -9.80 dB (ss_hot) | met |
| mu, least over 1 to 40 GHz | above 1 | 1.121 | 1.120 (ss_cold) | met |
| follower input conductance, least over 1 to 40 GHz (own row) | above 0 | 1.37 mS | 1.04 mS (ss_cold) | met |
| 14 GHz tone gain in the whole transient after trim | 13 dB or more | 21.50 dB | 17.28 dB (ss_hot) | met |
| ring-down 1 ns after the tone | -40 dB or less | -63.4 dB | -58.9 dB (ff_cold) | met |
| supply current after trim against typical | within 6 % | -0.17 % | -1.22 % (ss_hot) | met |
| the same over 30 mismatch samples at every corner (CI, signoff run at commit a4277c5) | within 6 % | | -3.36 to +5.09 % (+5.09 % at ff_cold) | met, all 120 runs ended |
| the same over 300 mismatch samples (make mismatch, commit fe6e6fa, first drawn core) | within 6 % | -4.24 to +4.65 % | +5.21 % (ff_cold) | 897 of 900 runs met, 3 stopped in ngspice |
| power after trim, tt | 36 mW or less | 33.74 mW | | met (trim bench at tt) |
| bias settled after the supply ramp | 5 us or less | 0.30 us | 3.23 us (ss_hot) | met (startup bench) |
| model gain at 14 GHz less the transistors' (model) | within 1 dB | -0.29 dB | -0.39 dB (ss_cold) | met |
| the same at 10 and at 18 GHz (model, own rows) | within 1 dB | -0.17, +0.16 dB | -0.45 dB (10 GHz, ss_cold) | met |
| input P1dB at 15 GHz (model, stretch) | -25 dBm or more | -19.4 dBm | -21.5 dBm (ff_cold) | met |
| trim logic: testbench failures, unknown outputs after reset | 0 | 0, 0 | | met |
| trim logic through the stock flow: violations, least slack | 0, 0 ns or more | 0, 0.18 ns (hold, fast) | | met |

With every inductor at Q = 20, mu stays at 1.070 and the ring-down at
-51.2 dB or less, and with the supply routes at half and one and a half
times mu stays at 1.121 (make stability, tt and ff_cold). With each inductor
5 % off in turn or all together, the least gain at ss_hot stays at 15.93 dB
or more and mu at 1.114 or more (make tolerance). Every one of the 120
trim runs of the mismatch rows ended in CI on the rebuilt core, where a few
had stopped with a time step too small on the first drawn core; make
mismatch has not been run again on it. The cmp_bias bench reads its step
from code 0 wrong at ss_hot. The crossings, supply, drift, mismatch, stability and
tolerance targets are recorded in doc/runs, with what they missed.

## Use

Run the amplifier at the typical corner and write its main plots:

    make typical

Run the benches of the datasheet at the four corners, and write its table
and curves (about 6 minutes on 8 cores):

    make datasheet

The long runs (`make mismatch`, `make crossings`, `make supply`,
`make drift`, `make stability`, `make tolerance`) write their records into
doc/runs.

Run the tests (what CI runs after installing the packages):

    make test

`make test` builds the leaf netlists and the trim logic, runs the measurement
tests with pytest, prints signoff/pending, and then runs `signoff run` whole
on every configuration in signoff/. CI on a clean clone
took about 15 minutes on 8 cores (doc/run_times.rst).

## Requirements

- `signoff`, the project's sign-off tool, installed on the machine. It judges
  every row against the locked limits. Only a last line of `SIGNOFF PASS` is
  signed off; `SIGNOFF OPEN` means that everything that failed is listed in
  signoff/pending.
- ngspice 45 with OSDI, xschem, Verilator (for d_cosim through
  `ngspice vlnggen`), Icarus Verilog 13 (the model bench, the logic testbench
  and the reset test), GNU make and g++.
- The IHP SG13G2 PDK under $PDK_ROOT (default /opt/pdk).
- OpenROAD, Yosys and the stock OpenROAD flow scripts under $FLOW_HOME
  (which must be set), for the trim logic's flow bench.
- Python 3.11 with the packages pinned in requirements.txt (scikit-rf reads
  the port sweeps). Every package named by the specification is served, so
  none is replaced.

## Layout

| place | contents |
|---|---|
| xschem/ | leaf schematics, drawn with wires and instance arrays |
| spice/ | lna_top.spice (the upper level) and passives.spice (inductors and T1, Q a parameter, 10 in every bench of the limits) |
| rtl/ | lna_trim.sv and its one-vector d_cosim wrapper, lna_model.sv (the real-number model) |
| flow/ | the stock flow's configuration and SDC for lna_trim, and run.sh, which runs it and prints violations and slack |
| benches/ | ngspice decks with the fixtures and trim search they include, and the model, logic and reset command benches |
| meas/ | measurement code (gain into 150 fF, mu, NF, tone gain, the model's fits), tested in tests/ |
| layout/ | one Magic script a drawn cell, the resistor-layer patch and the grouping of the extracted fingers into the drawn copies |
| signoff/ | lna.toml, the locked lna.limits.toml, pending, one configuration a drawn cell, extra/crossings.toml |
| doc/ | datasheet, tester procedure, design review, design notes of each block with the failures met, run records, run times, plots |
