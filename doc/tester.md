# Trim procedure for the tester

The macro's supply current is set by a 5-bit current DAC in the bias block.
At power-up the trim logic (lna_trim) runs a successive-approximation search
that compares the replica branch, a scaled copy of the input stage, with a
reference current of 100 uA from the tester. The search ends on the code at
which the replica meets the reference within half an LSB, and every stage
current follows the replica. The code can then be read, stored, and applied
again later in load mode without a new search.

## Pins used by the procedure

| pin | direction | level | use |
|---|---|---|---|
| VDD | supply | 1.2 V (1.08 to 1.32 V) | macro supply, through the bond wire |
| IREF | input | 100 uA into the pin | reference current for the comparator |
| CLK | input | 2 MHz, 100 ns high | clock of the comparator and the search |
| rst_n | input | low active | reset of the trim logic to code 16 |
| start | input | high | begins a search |
| load | input | high | applies code_in instead of a search |
| code_in[4:0] | input | | stored code for load mode |
| code[4:0] | output | | code of the DAC (TRIM4 to TRIM0 at the macro) |
| done | output | high | search ended or stored code applied |

rst_n, start, load, code_in, code and done are pins of the trim logic, which
drives TRIM4 to TRIM0 of the macro through standard buffers.

## Power-up

1. Ramp VDD to its operating level and feed IREF with it. The bias is
   characterised for ramps of 1 us and 100 us.
2. Hold rst_n low during the ramp and release it once VDD is up. The logic
   then holds code 16, the untrimmed state.
3. Wait before the first clock edge until the bias has settled. After a
   100 us ramp, wait at least 105 us from the start of the ramp. The startup
   bench shows every bias current within 2 % of its final value no later than
   3.23 us after the supply reaches 90 % (ss_hot, 100 us ramp), against 5 us
   allowed by the specification. A 100 us ramp reaches 90 % at 90 us, so a
   wait of 105 us from its start leaves 15 us after that point. After a 1 us
   ramp, 10 us is enough.

Keep CLK low while waiting. The comparator and the search act only on clock
edges, so an early clock would decide on a bias that is still moving.

## Search

1. Raise start and keep it high until done rises.
2. Run CLK at 2 MHz with a high phase of 100 ns. The search acts on the
   falling edge and the comparator decides on the rising edge. After each bit
   change the comparator's node stays in reset for about 250 ns while the DAC
   and the replica settle, so the low phase must be at least 400 ns. A faster
   clock is not allowed.
3. The first falling edge with start high loads code 16. Each of the next
   five falling edges keeps or clears one bit, from the MSB down. done rises
   on the sixth falling edge after start was seen (3.0 us of clock).
4. Stop CLK once done is high. If done has not risen after 8 clock cycles,
   the part fails the trim.
5. Read code[4:0]. Codes 0 and 31 are results like any other, and the part
   is judged by the last decision there, not failed outright. The search
   ends on code 0 when the reference sits near the bottom of the DAC's
   window, as it does at slow MOS with fast passives, where the supply
   current after trim is still within limits. To judge such a part, apply
   the code in load mode, give one more clock cycle and read CMP at its
   rising edge (CMP high: replica above the reference). At code 0, CMP low
   means that the replica has come down to the reference, so the search
   ended within half an LSB and the part passes the trim. CMP high means
   that the reference lies beyond the window and the replica stays above
   it. The part then passes only if its supply current, measured after the
   trim, is within the specification's 6 % of typical. Code 31 is judged
   the same way with the sense reversed (CMP high passes).

A reset during the search stops it and returns the code to 16. The search
then starts again from code 16 on the next start.

## Storing the code and load mode

The code found at power-up can be stored (for example in the chip's
one-time memory) and applied on later power-ups without a search:

1. Power up and wait as above, with rst_n released.
2. Hold load high and present the stored code on code_in.
3. Give one clock cycle. On its falling edge the code is applied and done
   rises.

A load is ignored while a search is running.

## What the trim holds

The specification allows 6 % between the supply current after trim and its
typical value (28.165 mA at tt, 27 C, 1.2 V). This holds for a search run at
the operating temperature and supply. The supply current follows IREF one
for one, so any error of the tester's reference adds to it directly.

A code stored at 27 C and 1.2 V and loaded elsewhere also carries the drift
of the reference and the supply dependence of the copies. The drift run
(doc/runs "Drift of a stored trim code") measured the stored code 13 at
-2.66 % at -40 C, +0.66 % at 85 C, -1.22 % at 1.08 V and +2.16 % at 1.32 V
against the search at 27 C and 1.2 V. Those add to the error of the search
itself, so the 6 % is only guaranteed for a search in place. Load mode is
meant for a fast start where that error is acceptable, or for a code stored
at the same temperature and supply.
