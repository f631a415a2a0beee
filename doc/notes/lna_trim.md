# lna_trim: trim search and its testbenches

lna_trim is the 5-bit successive approximation that trims the bias DAC at
power-up. After reset the code is 16. The first falling clock edge that sees
start begins the search with the trial bit at 16, and each following falling
edge keeps or clears the trial bit from the comparator and sets the next one.
The comparator's latch decides on the rising edge, and CMP high (replica above
reference) clears the bit. done rises at the falling edge that decides bit 0,
five decisions after the search began, and the tester then gates the clock
off. In load mode the first falling edge applies code_in and raises done at
once. The reset is asynchronous, and a new search needs a reset, because
start is ignored once done is high.

| port | direction | meaning |
|---|---|---|
| clk | in | 2 MHz from the tester, held until the bias settles, gated off by done |
| rst_n | in | asynchronous reset to code 16 |
| start | in | begins a search at the next falling edge |
| load | in | applies code_in at the next falling edge instead of a search |
| code_in[4:0] | in | stored code for load mode |
| cmp | in | comparator, high while IREP is above the reference |
| code[4:0] | out | DAC code (TRIM[4:0]) |
| done | out | the search or the load has ended |

## The model's trim path

lna_model_trim in rtl/lna_model.sv stands in for the DAC, the replica and the
comparator. IREP and IDD are linear in the code between their values at
codes 0 and 31. The latch takes cmp on the rising edge of its clock, high
when IREP + CmpOffset is above IREF + HalfUnit, which is the sense of lna_cmp
with MPH on the reference side. Reset clears cmp.

The defaults are the tt figures of the bias report, where the search ends at
code 13: IREP 100.15 uA with an LSB of 1.957 uA, IDD 28.165 mA, IDD at code 31
79.6 % above code 0, and 100.92 uA at the comparator's reference, so HalfUnit
is 0.92 uA.

## Testbench

benches/logic_tb.sv places 42 copies of lna_trim, each with its own model and
its own clock gated by its own done, as the trim bench gates it. The copies
cover six untrimmed bases and seven comparator offsets. The base scales the
nominal DAC law (IREP from 70 to 130 uA, 100 uA at mid-range) and IDD
together, from -20 % to +35 % as in the architecture's "Trim path". The tt die
sits at 1.045 by this measure. The offsets are 0, +-0.6 and +-1.2 uA (within
the comparator's 1.2 % of IREF) and +-3.0 uA beyond it. One tester drives
every copy with the same reference, reset, start and load, and a 2 MHz clock
with a 100 ns high phase, as in the trim bench. Nothing is random.

| cases | what the tester does | each copy checks |
|---|---|---|
| search, 61 references | reset for 1 us with the clock held, start, then 12 clock cycles. The references are 100 uA and a sweep from 55 to 194.83 uA in steps of 2.37 uA, which passes both ends of every base's range | code 16 and done low in reset, done rises, done after exactly five decisions (the sixth falling edge after start), first decision at code 16, final code within half an LSB of the ideal code, clock stopped with code and done held for at least four cycles |
| reset in mid-search, 4 references x 7 | start held high, reset in the low phase after 0 to 4 decisions, reset across a falling edge after 2 decisions, and reset after done, then 12 cycles | code 16 and done low in each reset, then every check of a search on the search that restarts |
| load, 10 stored codes | load high with code_in at 0, 1, 7, 13, 16, 24, 30 and 31, and at 5 and 27 with start high too, then reset and 6 cycles | code 16 and done low in reset, done rises at the first falling edge, code equals code_in, clock stopped with code and done held |

Every failed check is counted, and each case with a miss prints one line
starting with MISS that names the case, the base and the offset, and lists
what was wrong. The bench also counts the checks that ran and counts a
failure if any is missing. It prints `cases`, `checks` and, last,
`failures`.

### Ideal code

The search cannot remove the comparator's offset. It centres IREP + CmpOffset
on IREF, so the bench compares the final code with the code at which IREP
plus the offset equals IREF,

    ideal = (IREF - CmpOffset - IREP(0)) / LSB

in LSB, and passes a code within 0.5 of it. A reference beyond the range
passes at code 0 or 31. The offset is then left in IREP as a current error
after trim, which the specification counts inside the 6 % of IDD.

The bench sets HalfUnit to exactly half of each base's LSB, so that a correct
search always ends on the nearest code. The drawn MPH is 0.92 uA against half
an LSB of 0.98 uA at tt (0.47 LSB), so the macro's own search ends between
0.53 LSB below and 0.47 LSB above the reference. That belongs to the bias
block and is covered by the trim bench.

## Reset test

benches/reset_tb.sv holds lna_trim and its d_cosim wrapper lna_trim_cosim on
the same inputs and counts the X and Z bits on code, done and the wrapper's
dout at 55 sample points. The reset is driven low from the initial block 1 ns
after time zero with the clock stopped, because a declaration at time zero
gives the flops no falling edge.

| phase | inputs | samples |
|---|---|---|
| power-up reset, clock stopped | low, then unknown | 2 |
| power-up reset, clock running, then unknown | unknown | 9 |
| released | low, clock running | 9 |
| search | start high, fixed comparator pattern | 8 |
| reset after the search | last level, then inputs and clock unknown, then clock running | 10 |
| load mode, reset after load, release | code 21 stored, inputs unknown in reset, then low | 17 |

Unknown inputs are applied only while reset is held, where the outputs must
be known whatever the inputs do. The test prints `samples` and
`unknown_outputs`, and stops with an error if a sample was skipped.

## Results

Both benches run in Icarus 13 through benches/icarus.sh, which compiles with
`iverilog -g2012` into the run's folder and exits non-zero when the compile
or the run fails or the figure is not the last one printed.

| command | figures | row |
|---|---|---|
| `signoff sim signoff/lna.toml logic --corner tt` | cases 4158, checks 25704, failures 0 | logic_bench met |
| `signoff sim signoff/lna.toml reset --corner tt` | samples 55, unknown_outputs 0 | logic_reset met |

These are RTL results of the logic and reset benches in CI's `signoff run
signoff/lna.toml` at commit a87a218. The logic bench takes under a second
of simulation. Its code at 100 uA for each base and offset:

| base over nominal | -3.0 uA | -1.2 uA | -0.6 uA | 0 | +0.6 uA | +1.2 uA | +3.0 uA |
|---|---|---|---|---|---|---|---|
| 0.80 | 30 | 29 | 29 | 28 | 28 | 28 | 26 |
| 0.90 | 23 | 22 | 22 | 21 | 21 | 21 | 20 |
| 1.00 | 17 | 16 | 16 | 16 | 15 | 15 | 14 |
| 1.045 (tt) | 15 | 14 | 14 | 13 | 13 | 13 | 12 |
| 1.15 | 10 | 9 | 9 | 9 | 8 | 8 | 7 |
| 1.35 | 3 | 3 | 2 | 2 | 2 | 2 | 1 |

The tt row at zero offset gives code 13, as the transistor search does.

The planted fault tests/faults/trim_ignores_start.patch (a search that never
samples start) is aimed at logic_bench as well as idd_trim. On a patched copy
of the project, `signoff sim signoff/lna.toml logic --corner tt` gave
failures 14952 in 3738 cases, every search and restart case of every copy,
while the load cases still passed.

## Not covered

The reset test runs the RTL. Icarus takes an unknown condition in an `if` as
false, so an internal flop left out of the reset (busy or trial) does not show
at the outputs here. A gate-level reset test would see it, and needs the
kit's standard-cell Verilog without its specify blocks. A load requested
while a search runs is ignored by lna_trim, and the bench has no case for it.
