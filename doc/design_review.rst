Design review
=============

The plan of the macro was reviewed before design by readings that had only the
specification and the plan. Each reading worked concrete cases through it and
reported faults it could show. The table keeps each fault with its severity,
the fix taken into the design, and the bench or run that covers it. Status
says what the current schematic shows at the typical corner and what is still
open; the figures are in signoff/pending and the README.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by, status
   * - R1
     - NF at 18 GHz. A first cut with M1's fT near 16 GHz and a 150 ohm
       stage-1 load gives F = 3.1 (4.9 dB) at tt and about 6.3 dB at ss_hot.
     - high
     - NF budgeted by Friis at 10, 14 and 18 GHz. LD1 undamped near
       15.5 GHz. The input stage was designed first with stage A as its load,
       at tt and ss_hot, with three recorded attempts and the n < 2 fallback
       (design notes "lna_in: input stage").
     - nf bench, every corner, printing the shares of M1, M2, L1, L2, LD1
       and stage A at 10, 14 and 18 GHz. Open: NF misses at every corner,
       7.75 dB at tt and 10.45 dB at ss_hot, at 18 GHz, where M2 gives 32 %
       of the output noise (signoff/pending).
   * - R2
     - Gain budgeted as a sum of stage peaks. As a product, 18 GHz gives
       6 to 11 dB at tt and 10 GHz about 9 dB.
     - high
     - Gain budgeted as a product at 10, 14 and 18 GHz, per-stage gains
       recorded from block runs (design notes "Gain stages and source
       follower"). Tanks retuned on the whole macro at ss_hot (design notes
       "Upper level and benches").
     - sp bench, every corner, printing the gain and each stage's gain at
       10, 14 and 18 GHz. Gain met at every corner, 13.07 dB at ss_hot.
   * - R3
     - Cgd at M1's drain acts as a shunt near 2·Cgd at the gate, so S11 is
       -7.7 dB at 11 GHz.
     - medium
     - Zin treated as a series branch with (1 + abs(A1))·Cgd + Cwire
       across it, M2 sized against the Miller shunt.
     - lna_in S11 with its wire estimate and stage A as load at tt, ss_hot
       and ff_cold (design notes "lna_in: input stage"); sp bench s11 at
       every corner, -10.45 dB or less.
   * - R4
     - Gain read as S21 would have the follower drive 50 ohm, 2.2 dB low
       against the 150 fF load.
     - medium
     - gain = S21·(1 + GL)/(1 - S22·GL) with GL of 150 fF, from the same
       sweep as mu.
     - tests/test_sparam.py known answers. At tt the sp gain at 14 GHz is
       23.34 dB and main.gain_db 23.21 dB.
   * - R5
     - L2's series resistance degenerates M1's bias about 11 % low, which
       the replica does not see.
     - medium
     - Inductor model with half its loss in series and half across; a
       scaled kit resistor in the sources of the M1 master and the replica.
     - sp bench prints M1's current against the replica's, scaled by
       width: 0.96 at tt after the search.
   * - R6
     - A small difference after a large one of the other sign cannot swing
       the high-impedance comparison node in half a cycle, so the search
       ends one step high.
     - high
     - Comparison node reset to its trip level after every falling clock
       edge, integration for the rest of the low phase.
     - cmp bench step cases from +-30 % to +-0.25 LSB in both orders, every
       corner (row cmp_steps).
   * - R7
     - The searched code never reached sp, nf or the model, whose analyses
       start from the reset code.
     - high
     - sp and nf set their code by the same successive approximation on
       five operating points; trim prints both codes.
     - trim bench, row trim_codes_agree (one step at most, met at every
       corner); sp bench, rows trim_moves_idd and trim_moves_gain (codes 0
       and 31).
   * - R8
     - A code stored at 27 C drifts with the VGS/R reference, so IDD moves
       +8 to +11 % at -40 C and -7 to -9.5 % at 85 C.
     - high
     - Reference resistor mixes rhigh and rppd for 0.03 %/K or less.
     - Open: the recorded make target (search at 27 C, stored code at -40
       and 85 C) is not built yet.
   * - R9
     - A VGS/R loop stacking two VGS and a VDSsat needs 1.2 to 1.3 V at
       ss_cold and collapses on a 100 us ramp.
     - medium
     - One VGS per branch; dropout 0.95 V or less at ss_cold; start-up
       branch off at ff_cold.
     - startup bench with 1 us and 100 us ramps and the master current
       against VDD, every corner: 4.95 us at worst (ss_hot), dropout
       0.895 V at ss_cold.
   * - R10
     - A dead or hung search leaves code 16, which passes the supply rows at
       tt.
     - medium
     - IDD window starts at a measure of done's rising edge, so a search
       that never ends voids the run. Clock stops on done. Code and cycles
       printed.
     - trim bench with the planted fault tests/faults/trim_ignores_start.patch
       (the search never samples start): every trim run at every corner
       gives no value, so idd_trim fails.
   * - R11
     - A replica in miniature has 3 to 4 % of current spread, so all 30
       samples pass about one time in ten.
     - high
     - Replica of 17 um2 or more in 32 or more instances, all bias lines
       from one trimmed master, comparator pairs of 35 um2 (NMOS) and
       12 um2 (PMOS).
     - idd_trim_mismatch (30 samples), worst +5.37 %. Open: the 300-sample
       make target.
   * - R12
     - RFOUT carries about 405 fF, so the follower's pole is near 20 GHz
       and costs 2.6 dB at 18 GHz.
     - medium
     - 400 fF budgeted, follower at 10 mA, later retuned to 5 mA with
       a narrower M7 that loads stage B less.
     - lna_sf alone into 150 fF at ss_cold and ff_cold (design notes "Gain
       stages and source follower"). The follower's pole stayed near
       20 GHz in those runs, not above 35 GHz. After the retune (follower at
       5 mA, M8 of 350 um) the gain row is met at every corner with it.
   * - R13
     - CI time of about 50 clocked search transients at 4 to 6 CPU-minutes
       each.
     - medium
     - Only trim and main run the transient search; clock held until the
       bias settles.
     - Times recorded in "Run times": 31 s for one trim run at tt, about
       6 minutes for the whole sign-off on 8 cores.

Review of the first build
-------------------------

The first build (the whole macro on the schematic at four corners) was
reviewed by simulating copies of it, and the revised plan had one more
independent reading. Its findings follow, with the same columns.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by, status
   * - R14
     - NF at 18 GHz is 7.75 dB at tt and 10.45 dB at ss_hot. M1 alone and M2
       through the cascode node use more than the noise-factor budget of 2.16
       at ss_hot, because the match presents 50 ohm where M1's optimum is 13 to
       16 ohm.
     - high
     - The nf row is marked out of reach in the locked limits with its
       records, and stays measured and printed. No change trades gain, S11,
       headroom or stability for NF.
     - nf bench at every corner with the shares of M1, M2, L1, L2, LD1 and
       stage A; noise budget by contributor in the design notes "lna_in:
       input stage".
   * - R15
     - At ss_cold M1, M3 and the PMOS mirrors sit at or below the edge of
       saturation, which costs 2.6 dB of gain at ss_hot against 1.2 V.
     - high
     - Lower VGS for the cascodes, a lower density in M3, room for the
       mirrors; 50 mV of VDS - VDSAT or more at ss_hot and ss_cold.
     - sp bench prints VDS - VDSAT of every RF device, master and mirror at
       every corner, the copies at 1.32 V too.
   * - R16
     - Diode masters at 0.56 to 0.88 V of VDS against RF devices at 0.19 to
       0.58 V, so a stored code moves IDD by -8 % and +7 % at 1.08 and 1.32 V.
     - high
     - Masters and replica are cascoded scaled copies of their stages, the
       diode taken from the cascode's drain.
     - sp bench bias report (each stage against its master); make drift.
   * - R17
     - One 0.52 um2 master per gain stage gives -6.04 % after trim in one
       sample at ff_cold; CI ran the 30 samples at tt only.
     - high
     - Stage masters of 5 um2 or more in repeated instances; the mismatch
       row runs its 30 samples at every corner.
     - idd_trim_mismatch at every corner; make mismatch (300 samples).
       Status: every run that ended met the row; make mismatch not run
       (signoff/pending).
   * - R18
     - mu of 1.22 held only on one ideal internal supply node; 100 pH to each
       stage gave 0.86 at tt.
     - high
     - 50 pH and 0.1 ohm from the decoupling node to each stage's tap, a
       low-loss decoupler at each tap with its damper in a parallel branch,
       the follower on its own branch; mu printed inside the band too.
     - sp bench (mu_min and mu_band_min) at every corner; make supply, with
       the route estimates at half and one and a half times.
   * - R19
     - 20 fF more on each tank node drops the least gain at ss_hot from 13.06
       to 9.67 dB.
     - high
     - 20 to 40 fF on each tank node in lna_top for the route to its inductor;
       14.5 dB of least gain at ss_hot on the schematic before drawing.
     - sp bench at every corner with the estimates; the extracted core.
   * - R20
     - The transient search ends one or two codes away from the operating-point
       search in 13 of 31 samples at ss_hot, because the latch decides before
       the bias has settled and an unbalanced reset switch lifts the node.
     - medium
     - The comparison node's reset is released a fixed delay after each bit
       change; the reset switch is balanced.
     - trim_codes_agree in every sample of the mismatch run at every corner;
       the cmp_bias bench, where lna_bias steps its code into a comparator.
       Status: trim_codes_agree met at every corner in the runs that end,
       about one trim run in 32 stops on a time step; cmp_bias reads the
       step from code 0 wrong at ss_hot (signoff/pending).
   * - R21
     - The startup figure at ss_hot passes by 48 ns only because the bias
       lines reach 2 % as the supply passes their dropout.
     - medium
     - Settling judged on the bias currents, the dropout printed apart.
       PMOS cascodes on a common gate for every mirror of the bias block.
     - startup bench at every corner. Status: met, 3.2 us at worst (ss_hot,
       100 us ramp).
   * - R22
     - Every S-parameter test input was real, so a conjugated load
       reflection, a sign slip in a complex column, the greatest mu, S11 over
       the wrong band or a doubled flatness all passed.
     - medium
     - Complex known answers, dips inside and outside each band in both
       orders, an exact flatness.
     - tests/test_sparam.py.
   * - R23
     - Numbers typed into benches go stale silently (the typical IDD, widths,
       the comparator's LSB).
     - medium
     - Each such number is printed by a simulation or guarded by a row.
     - project row idd_typical (trim.idd_err_pct within +-0.5 % at tt);
       the cmp bench takes its LSB from a simulation.
   * - R24
     - Figures in the README named no run, and the notes disagreed on values.
     - low
     - Each table names its command and commit; each value is given once.
     - README and doc/runs.
   * - R25
     - lna_bias and lna_cmp were grids of net labels written by scripts.
     - low
     - Drawn as ordinary xschem sheets with wires and instance arrays; the
       scripts are removed.
     - the schematics themselves.
   * - R26
     - Three 5 um2 masters and a 3.5 mA replica take power at tt to 36.1 to
       38.6 mW.
     - high
     - Masters and replica paid for inside the budget; replica of about
       5 um2; the gain stages share a master; lower M3 density.
     - power row at tt; the sp bias report prints each branch's current.
   * - R27
     - The VB1 master's threshold error moves every stage fed from the DAC,
       3.2 to 4.0 % of IDD.
     - high
     - Gain-stage and follower masters take their currents from outputs of
       the replica's PMOS load, which the search trims.
     - idd_trim_mismatch at every corner; make mismatch.
   * - R28
     - A code stored at 27 C carries 2 % of drift at -40 C, curvature, and the
       copies' supply error above about 1.2 V.
     - medium
     - The drift target reports against its own sum; the datasheet says the
       6 % needs a search in place.
     - make drift; the copies' VDS - VDSAT at 1.32 V in the sp bias report.
   * - R29
     - 20 % more gate capacitance on M1 moves the input's real part from 50 to
       42 ohm and its resonance from 14 to 12.8 GHz.
     - high
     - 20 % more gate capacitance on M1, M3 and M7 among the schematic's
       estimates, the input re-centred with it; lna_in drawn first.
     - sp bench at every corner, printing each estimate against the device's
       own gate capacitance; the extracted core.
   * - R30
     - The drawn half-unit source MPH gives 0.92 uA against half an LSB of
       0.98 uA at tt, so the search can end up to 0.53 LSB below the
       reference instead of 0.5 LSB.
     - low
     - None. The 0.03 LSB is 0.06 % of IDD and sits inside the quantisation
       share of the trim budget; the logic testbench judges the search with
       an exact half unit so that it tests the logic alone.
     - logic bench (design notes "lna_trim: trim search and its testbenches"); idd_trim at every corner and
       make mismatch.
