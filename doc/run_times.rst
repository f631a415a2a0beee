Run times
=========

The transient search is the long part of every run, so only the trim and
main benches run it. The clock is held until 3 us, when the bias has settled,
and the search ends 6 cycles later at about 3.55 us.

.. list-table::
   :header-rows: 1

   * - Run
     - Wall time
     - What was run
   * - one trim run at tt
     - 31 s on one thread
     - ``signoff sim signoff/lna.toml trim --corner tt --samples 0``, schematic
   * - one main run at tt
     - 40 s on one thread
     - ``signoff sim signoff/lna.toml main --corner tt --samples 0``, schematic
   * - the whole sign-off
     - 5 min 11 s on 8 cores (39.5 CPU-minutes)
     - ``signoff run signoff/lna.toml``: four corners, the 30-sample mismatch
       runs of trim and cmp at tt
   * - the planted fault alone
     - 6 min 4 s on 8 cores
     - ``signoff run signoff/lna.toml --only faults``: a clean run of every
       row, then idd_trim at every corner on the patched copy
   * - CI on a clean clone
     - 6 min 23 s on 8 cores (42.6 CPU-minutes); in a whole run the fault
       check takes its clean baseline from the spec check and adds 60 s
     - ``bash .ci/run`` with an empty HOME, packages already in the apt and
       pip caches of the machine

With the drawn core
-------------------

``bash .ci/run`` on a clean clone with an empty HOME, at commit 6ca31f6 on 8
cores, took about 57 minutes. The spec check of ``signoff run
signoff/lna.toml`` alone took 3196 s. Most of that is the comparator bench,
whose cases driven by the bias block ran past signoff's 30-minute time-out at
three corners, and the 120 trim runs of the mismatch row at about 60 to 80 s
each. The run ended with SIGNOFF OPEN for lna and SIGNOFF PASS for lna_in,
lna_gain and lna_sf. This is well over the 30 minutes that CI aims at.

With the cascoded bias and the split comparator bench
-----------------------------------------------------

``bash .ci/run`` on a clean clone with an empty HOME, at commit 8fb6b3f on 8
cores, took 12 min 46 s (90 CPU-minutes). The spec check of ``signoff run
signoff/lna.toml`` took 688 s and the fault check 44 s. One trim run at tt
takes about 31 s with eight runs side by side, one cmp run 12 to 25 s and
one cmp_bias run about 150 s. That run ended in SIGNOFF FAIL, because the
cmp_bias row missed at ss_hot and was not yet in signoff/pending, so the
configurations of the drawn cells did not run after it; each takes about a
minute.

With the cmp_bias row in signoff/pending, ``bash .ci/run`` on a clean clone
with an empty HOME at commit 4f439cf on 8 cores took 16 min 59 s and exited
0: 52 tests passed, SIGNOFF OPEN for lna (spec check 864 s) and SIGNOFF PASS
for lna_gain, lna_in and lna_sf.

The same command at commit 3fba618 took 10 min 51 s (spec check 538 s) and
exited 0 with the same verdicts; its figures are those of the README's
results table.

With the model, the logic benches and the flow
----------------------------------------------

``bash .ci/run`` on a clean clone with an empty HOME, at commit a87a218 on 8
cores, took 14 min 29 s (98 CPU-minutes) and exited 0: 77 tests passed,
SIGNOFF OPEN for lna (spec check 722 s, fault check 68 s) and SIGNOFF PASS
for lna_gain, lna_in and lna_sf. The model bench takes about 4 minutes a
corner on one thread, the flow bench about 50 s, and the logic and reset
benches a second each. ``make datasheet`` took about 6 minutes and ``make
mismatch`` (900 trim runs) about 55 minutes on 8 cores.

After the review mends, ``bash .ci/run`` on a clean clone with an empty HOME
at commit 1c36880 took 14 min 9 s (95 CPU-minutes) and exited 0, with the
same verdicts, the same figures of the model, logic and flow benches, and the
same two stopped mismatch runs (ss_cold samples 1 and 30).

With the RF chain rebuilt on the devices as drawn
-------------------------------------------------

``signoff sim signoff/lna.toml sp nf main trim startup --corner
tt,ss_hot,ss_cold,ff_cold --samples 0 -j 8`` took 1 min 6 s on 8 cores
(6.3 CPU-minutes) at commit eb46de3. The model bench, now fitted across the
band, took 186 to 202 s a corner on one thread, two corners at a time
(``signoff sim signoff/lna.toml model --corner tt,ss_hot,ss_cold,ff_cold
--samples 0 -j 2`` at commit edccee2), most of it in its 16 compression
transients.

``bash .ci/run`` on a clean clone with an empty HOME at commit a4277c5 on 8
cores took 13 min 21 s (93 CPU-minutes): 88 tests passed, and the spec check
of ``signoff run signoff/lna.toml`` took 698 s and the fault check 69 s. It
ended in SIGNOFF FAIL only because every one of the 120 mismatch runs of the
trim bench ended, so the two pending rows for the stopped runs had nothing
left under them; they were removed from signoff/pending.

With those rows removed, ``bash .ci/run`` on a clean clone with an empty
HOME at commit 9354106 on 8 cores took 14 min 2 s (95 CPU-minutes) and
exited 0: 88 tests passed, SIGNOFF OPEN for lna (spec check 703 s, fault
check 72 s, every planted fault caught) and SIGNOFF PASS for lna_gain,
lna_in and lna_sf. The 120 mismatch runs gave -3.36 to +5.09 % after trim,
the same as the run before.

After the review mends (comments and the T1 fault patch only), ``bash
.ci/run`` on a clean clone with an empty HOME at commit bb012b7 took
15 min 43 s (105 CPU-minutes) and exited 0 with the same verdicts and
figures (spec check 768 s, fault check 100 s).
