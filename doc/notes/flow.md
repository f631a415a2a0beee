# lna_trim through the stock flow

The trim search (rtl/lna_trim.sv) is hardened with the kit's stock OpenROAD
flow for ihp-sg13g2, unchanged, from flow/config.mk and flow/constraint.sdc.
`flow/run.sh` runs the whole flow into a fresh folder (build/flow, or
$SIGNOFF_DIR/flow under signoff) on two cores, then reads the result:

- routing violations from `detailedroute__route__drc_errors` in the log's
  5_2_route.json;
- cell count and area from 6_report.json, fill cells left out;
- worst setup and hold slack from one OpenROAD session per corner on
  6_final.odb with 6_final.sdc and 6_final.spef, with only that corner's
  Liberty loaded.

It stops with an error if the flow fails, a result file is missing, a value
does not parse, no path is timed, or the final clock is not the one in our
SDC. The flow bench in signoff/lna.toml is this script, with no corners,
because the flow brings its own slow (1.08 V, 125 C) and fast (1.32 V,
-40 C) Liberty corners.

## Constraints

The registers update on the falling clock edge, and the comparator's latch
decides on the rising one. Every port is timed against the tester's clock.

| port | constraint | reason |
|---|---|---|
| clk | 500 ns, high 0 to 100 ns | the tester's 2 MHz search clock |
| cmp | input delay 0 to 30 ns after the rising edge | CMP started to fall 16.6 ns after the rising edge in a trim run at ss_cold |
| rst_n, start, load, code_in | input delay 0 to 20 ns after the rising edge | tester levels |
| code, done | due 20 ns after the falling edge (output delay 380 ns before the next rising edge), 10 fF | the bias needs about 190 ns to settle after a code change, and the comparison node is released about 230 ns after the falling edge at the earliest |

The specification's 5 % derate is applied as `set_timing_derate -early 0.95`
and `-late 1.05`, on cell and net delay alike. The flow writes it into
6_final.sdc as one derate for both. A setup uncertainty of 0.25 ns stands for
the tester's jitter. Hold gets none, because the register hold checks launch
and capture on the same edge, and the port paths have 100 ns (outputs) and
400 ns (inputs) of hold slack. The flow repairs hold with a margin of 0.1 ns at both corners.

Inputs are driven as by sg13g2_buf_1, and the outputs carry the input of
sg13g2_buf_1 with its route as 10 fF.

## Flow settings

| setting | value | why |
|---|---|---|
| CORNERS | slow fast, with SLOW_LIB_FILES and FAST_LIB_FILES | repair at both corners |
| HOLD_SLACK_MARGIN | 0.1 ns | |
| CORE_AREA, DIE_AREA | 62 x 62 um core in a 97 x 97 um die | the stock power grid needs a core of at least 53.6 um for its TopMetal stripes |
| CTS_CLUSTER_SIZE, CTS_BUF_DISTANCE | 8, 100 um | Liberty's fanout limit of 8 binds the clock tree too |
| MAKE_TRACKS | 0.48 um in x and 0.42 um in y on Metal1 to Metal5 | the platform's tracks miss the cell grid |
| FASTROUTE_TCL | layer adjustment 0.3 | |
| FILL_CELLS | sg13g2_fill_1, sg13g2_fill_2 | no decap cells |
| ABC_CLOCK_PERIOD_IN_PS | 500000 | given directly, so that abc does not depend on how the SDC is written |
| POST_GLOBAL_ROUTE_TCL | flow/restore_clock.tcl | see Failures met |

## Results

From the flow bench in CI's `signoff run signoff/lna.toml` at commit a87a218.
A run alone (`signoff sim signoff/lna.toml flow --corner tt`) takes about
50 s on two cores.

| figure | value |
|---|---|
| cells (no fill) | 87 |
| cell area | 1190 um2 (32 % of the core) |
| routing violations | 0 |
| setup slack, slow | 18.90 ns |
| hold slack, slow | 0.43 ns |
| setup slack, fast | 19.39 ns |
| hold slack, fast | 0.18 ns |

The worst setup path at both corners is the 20 ns output budget of code[4],
and the register inputs have 69 ns or more. The worst hold path is
code[1] from its own register, at 0.18 ns at the fast corner. The library has
no negative-edge flip-flop, so each of the 12 registers is an sg13g2_dfrbpq_1
with its own clock inverter, which the tree builder reports as a net with one
sink.

The routing figure is the detailed router's own count. The router skips the
LEF's enclosure rules that have no cut class (DRT-0349 for Cont, Via1 to Via4,
TopVia1 and TopVia2). The platform's minimal KLayout deck (`make drc` on the
same run, once, outside CI) found 15 items, all of them density and coverage
rules over the whole 97 um die (metal, Activ, GatPoly, TopMetal). These belong
to the chip's fill and are not part of the row. LVS of the logic was not run.

## Failures met

- The first floorplan used CORE_UTILIZATION 40, which gave a 49 um core, and
  the power grid stopped with PDN-0185 (insufficient width for the TopMetal1
  straps). A 58 um core failed the same way on TopMetal2, with 52.92 um of
  width reported. The core is now 62 um on a side.
- With the first SDC, setup slack was -131 ns at both corners. The flow's
  global route step rewrites the clock from its period alone, to write its
  suggested SDC, and then recreates it the same way. That drops the
  `-waveform`, so from 5_1_grt.sdc on the clock was high for 250 ns and the
  output budget was checked from a falling edge at 250 ns. flow/restore_clock.tcl
  now reads our SDC again at the end of global routing, and slack.tcl fails
  when the final clock differs from the SDC's period or high phase.
- A clock uncertainty of 0.25 ns on hold as well as setup made the flow insert
  24 more repair buffers (111 cells in all, 1582 um2, hold slack 0.82 ns slow
  and 0.20 ns fast). Hold uncertainty was removed for the reason given under
  Constraints, which gave 87 cells.
