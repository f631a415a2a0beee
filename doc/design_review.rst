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
     - nf bench, every corner, printing the shares of L1, L2 and LD1 at
       10, 14 and 18 GHz. Out of reach, with its records in doc/attempts:
       8.08 dB at tt and 10.35 dB at ss_hot at 18 GHz on the rebuilt
       extracted core (Results of the rebuild, design notes "Upper level and
       benches").
   * - R2
     - Gain budgeted as a sum of stage peaks. As a product, 18 GHz gives
       6 to 11 dB at tt and 10 GHz about 9 dB.
     - high
     - Gain budgeted as a product at 10, 14 and 18 GHz, per-stage gains
       recorded from block runs (design notes "Gain stages and source
       follower"). Tanks retuned on the whole macro at ss_hot (design notes
       "Upper level and benches").
     - sp bench, every corner, printing the gain and each stage's gain at
       10, 14 and 18 GHz. Gain met at every corner on the rebuilt extracted
       core, 16.79 dB at ss_hot (commit eb46de3).
   * - R3
     - Cgd at M1's drain acts as a shunt near 2·Cgd at the gate, so S11 is
       -7.7 dB at 11 GHz.
     - medium
     - Zin treated as a series branch with (1 + abs(A1))·Cgd + Cwire
       across it, M2 sized against the Miller shunt.
     - lna_in S11 with its wire estimate and stage A as load at tt, ss_hot
       and ff_cold (design notes "lna_in: input stage"); sp bench s11 at
       every corner, -9.80 dB or less on the rebuilt extracted core (commit
       eb46de3).
   * - R4
     - Gain read as S21 would have the follower drive 50 ohm, 2.2 dB low
       against the 150 fF load.
     - medium
     - gain = S21·(1 + GL)/(1 - S22·GL) with GL of 150 fF, from the same
       sweep as mu.
     - tests/test_sparam.py known answers. At tt on the rebuilt extracted
       core the sp gain at 14 GHz is 21.50 dB and main.gain_db 21.50 dB
       (commit eb46de3).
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

Review of the drawn core, model and trim path
---------------------------------------------

The drawn and extracted core, the model and the documents were reviewed by
simulating copies of the project at its landed state, with the extracted
fingers regrouped as drawn. The rows that the RF rebuild answers follow.
Each figure is extracted unless marked and names its run in the design
notes.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by, status
   * - R31
     - The extracted netlists merged each device's fingers into other
       groups than drawn. Regrouped as drawn, the least gain is 11.61 dB at
       ss_hot and S11 -7.00 dB at ss_hot and -7.30 dB at tt.
     - high
     - layout/group_fingers.py groups the fingers into the drawn copies,
       counted from each copy's two outer diffusions; the schematics draw
       the same copies; M1 stays 20 copies (2 ohm of gate resistance); the
       input re-centred with k of 0.85 and L2 of 0.537 nH.
     - tests/test_group_fingers.py (copies of 2 and of 5 fingers) and
       tests/test_drawn_devices.py (schematic against grouped extraction,
       cell by cell); sp at every corner, least gain 16.79 dB at ss_hot and
       S11 -9.80 dB at worst (commit eb46de3).
   * - R32
     - The gain peaked 12.3 to 13.8 dB above its least value, with the
       least value at the band's edges.
     - high
     - Gain-bandwidth budget on paper at ss_hot before tuning (design notes
       "Upper level and benches", Gain-bandwidth budget); less tank
       capacitance, LS2, LO and a damper across each tank, in that order.
     - sp at every corner printing least gain, flatness and each stage's
       gain at 10, 14 and 18 GHz: flatness 2.63 to 2.93 dB, the stretch
       row of 2 dB still missed and printed.
   * - R33
     - The follower into 150 fF has a negative input conductance in the
       band, driven from LD3's inductive side; with every inductor at
       Q = 20, mu fell to 0.85 in a copy.
     - high
     - A 282 ohm rppd from the follower's gate to VDD in lna_sf; Q a
       parameter of the inductor models (inductor_q).
     - sp prints follower_gin_min_ms, held above zero by the row
       follower_conductance: 1.04 to 1.48 mS over the four corners. make
       stability (doc/runs), tt and ff_cold: with every inductor at Q = 20,
       mu 1.070, ring-down -51.2 dB and follower conductance 1.22 mS at
       worst; with the routes at half and one and a half times, mu 1.121
       and ring-down -58.0 dB at worst.
   * - R34
     - Ring-down of -30.0 to -32.9 dB: a 10.6 GHz mode of Q 14 and a 17 GHz
       mode on LD3.
     - high
     - Every tank at a loaded Q of about 3 or less through its damper and
       the series peaking, with the follower's conductance positive.
     - main at every corner: -58.9 to -63.4 dB (commit eb46de3).
   * - R35
     - The model was fitted and compared at 14 GHz only, and was up to
       4.3 dB off the blocks inside the band.
     - medium
     - Stages fitted from their block runs over 8 to 20 GHz, with a
       band-pass per tank and low-pass sections for LS2 and LO.
     - model bench at every corner printing its error at 10, 14 and
       18 GHz; rows model_gain (locked), model_gain_10ghz and
       model_gain_18ghz: -0.06 to -0.45 dB at 10 GHz, -0.22 to -0.39 dB at
       14 GHz and +0.13 to +0.24 dB at 18 GHz over the four corners (make
       datasheet at commit 7fb9fac).
   * - R36
     - The drains of M4 (both of each 2-finger copy) and of M2 (one a copy)
       sat on outer, unshared diffusions of the tank nodes.
     - medium
     - M2 drawn as 15 copies of 4 fingers and M3, M4 and M8 drawn source,
       drain, source, so every tank-node drain is shared; copies kept apart.
     - layout notes, Extracted wiring capacitance: stage A's OUT 160.2 to
       131.1 fF, the input stage's 89.7 to 86.4 fF, the follower's output
       350.9 to 343.0 fF (tt); sp at every corner.
   * - R37
     - Documents carried figures no run named or that were stale; the
       tester's wait after the ramp and its handling of codes 0 and 31 were
       wrong; the nf pending row said 'tool:'.
     - medium
     - Figures name their command and commit; the tester's timing counts
       from the ramp's 90 % point and codes 0 and 31 are judged by a last
       decision; nf records in doc/attempts, the pending row without
       'tool:'.
     - Reading of the README, datasheet, tester procedure and this table
       against the runs of the rebuild.
   * - R38
     - The datasheet named VSS only as ground, yet every figure assumes
       source, VSS and mixer on one node.
     - medium
     - Pins and Operating conditions state that node and what return
       inductance costs.
     - Datasheet; no bench models that return.
