# The logic through the stock OpenROAD flow

`python3 flow/run.py` (or `make flow`, which also draws the plot) takes the logic
under `rtl/` (top lane_logic) through the kit's stock OpenROAD-flow-scripts for
ihp-sg13g2, with its work under `build/flow/`, and prints the routed design's
figures as `name = number`. Its constraints, `flow/lane_logic.sdc`, are generated
by `flow/sdc.py` from block bench figures at the slow and fast corners. Slack is
from the flow's own extraction of the routed layout (OpenRCX), timed against the
kit's Liberty; nothing here simulates a circuit.

Figures below are from the run `python3 flow/run.py` of 2026-12-21, 02:03 to 02:22 UTC
(OpenROAD 26Q2, yosys 0.69, two threads), on a copy of the work tree with the
committed RTL and SDC and the settings below, unless a section names another run.

## 1. How the flow is set

`flow/config.mk` is the design configuration that ORFS's own Makefile reads
(`make -C $FLOW_HOME DESIGN_CONFIG=flow/config.mk WORK_HOME=build/flow NUM_CORES=2
finish`); nothing of ORFS is copied into the project. The settings that differ from
the platform's defaults are these.

| setting | value | why |
|---|---|---|
| SYNTH_HDL_FRONTEND | slang | SystemVerilog through yosys's built-in read_slang |
| ABC_CLOCK_PERIOD_IN_PS | 3333 | synthesis aims at the fastest clock (the platform would take the SDC's first, clk_cfg) |
| CORNERS | slow fast | the flow repairs both Liberty corners together (SLOW_LIB_FILES, FAST_LIB_FILES: the platform's 1.08 V 125 C and 1.32 V -40 C views) |
| HOLD_SLACK_MARGIN, SETUP_SLACK_MARGIN | 0.05 ns | repair past zero, so the routed design keeps some margin |
| CORE_UTILIZATION, PLACE_DENSITY | 45%, 0.60 | 55% and 0.65 routed no faster (doc/failures.md, CI within 30 minutes) |
| CELL_PAD_IN_SITES_GLOBAL_PLACEMENT, _DETAIL_PLACEMENT | 2, 2 | two free sites beside each cell: every pin is reached by a Via1 onto Metal2, and most of detailed routing's first-pass violations were Metal2 shorts and spacing |
| PLACE_PINS_ARGS | -exclude left:* -exclude right:* | pins on the top and bottom edges: on the left and right every row's Metal1 rail meets the ring through a via stack, and a Metal3 pin beside one held detailed routing on one spacing violation for ~220 CPU s |
| MAKE_TRACKS | flow/make_tracks.tcl | Metal1 to Metal5 tracks at 0.48 um in x and 0.42 um in y, on the cells' grid |
| FASTROUTE_TCL | flow/fastroute.tcl | layer adjustment 0.8 on Metal2, 0.4 on Metal3, 0.1 on Metal4 and Metal5: Metal2 kept for pin access, vertical wires up to Metal4 (routed Metal2 78 mm and Metal4 87 mm in a trial, against 130 and 25 mm) |
| CTS_CLUSTER_SIZE, CTS_BUF_DISTANCE | 8, 100 um | Liberty's fanout limit of 8 binds the tree's leaves; the root needs a buffer distance |
| SKIP_CTS_REPAIR_TIMING, POST_CTS_TCL | 1, flow/post_cts.tcl | after the tree: the SDC read again with propagated clocks, then repair_timing and detailed placement |
| FILL_CELLS | sg13g2_fill_1, sg13g2_fill_2 | no decap cells |
| NUM_CORES | 2 (flow/run.py) | CPU binds CI on 8 cores: the same detailed routing took 1,203 CPU s on two threads and 1,507 on four |

The flow's `make lvs` fails as installed and is not run. Nothing in the flow
depends on wall time.

After the flow, `flow/run.py` times the routed design (6_final.odb with the flow's
6_final.spef) once for each corner, one Liberty loaded per session
(`flow/report.tcl`), with the same SDC and its 5% derates; it reads the
detailed-route violation count from the route log and counts cells and area from
the database (`flow/cells.tcl`, fill cells apart). A step that fails, a report
that is missing, or a figure that can't be read ends it with a non-zero exit; so
does anything that check_setup finds untimed (printed first as
check_setup_warnings). It first checks that the committed SDC is what
`flow/sdc.py` writes from the committed figures. The printed figures are
setup_slack_ns and hold_slack_ns (the worst of the two corners), the same for each
corner, route_violations, cells, fill_cells, cell_area_um2, core_area_um2,
die_area_um2 and flow_cpu_s.

## 2. The SDC and where its numbers come from

The SDC is generated: `python3 flow/sdc.py --collect` runs three block benches at
ss_1v14_125c and ff_1v26_m40c, one ngspice run at a time
(`python3 benches/run_block.py benches/BENCH.sp --corner CORNER`, schematic), writes
their figures to `flow/sdc_figures.txt`, and writes the SDC from them;
`python3 flow/sdc.py` writes it again from the committed figures. A missing or
garbled figure, a bench whose own check failed (bits_ok, the dividers' division
checks), or a q change that is absent stops it without writing. Each number in the
SDC carries a comment naming its bench, figure, corner and run.

### 2.1 Clocks

Five clocks enter as ports. ck300 is 8 UI (3.3333 ns) and ck150 twice that, written
as an exact multiple (6.6666 ns) so that the timer finds their common period; clk_cfg
is 7.0 ns, the logic bench's 142.9 MHz. On each side ck150 is ck300 through a div2, so
its rising edge follows a rising ck300 by the divider's delay: this is a source
latency on rx_ck150 and tx_ck150, early the smallest and late the largest of the four
divider runs. The TX clocks come from the bench (architecture, signal flow); tx_ck150
is taken as divided from tx_ck300 the same way, as in the logic bench. The logic uses
rising edges only, so the clocks' duty does not enter. Uncertainty is 0.10 ns for
setup and 0.05 ns for hold on every clock.

### 2.2 The RX hand-over (second review, S3)

rx_lat4to8 launches q0..q7 on falling ck300 and rx_des captures them on rising
ck300. The bench measures, over both start polarities and every bit, hold_min_ps
(rising ck300 to the q change after it) and setup_min_ps (a q change to the next
rising ck300) at the block's ck300 port, which is the same net as the logic's
rx_ck300 port. Against the rising edge before the change, the input delay of rx_q
is therefore at least the smallest hold_min_ps and at most the period less the
smallest setup_min_ps. The logic's own tree then delays the capture, which the
timer adds.

### 2.3 The TX hand-over

tx_lat8to4 takes a change of d0..d7 from R - 2.5 UI to R + 1.5 UI about the rising
ck300 R that launched the word (its header: by construction, the lo half samples
d_k at R + 2 + k UI, the hi half on falling ck300). tx_lat8to4 and the logic's
tx_ck300 port see the same bench clock, so tx_q's output delay is -max = period -
1.5 UI = 2.7083 ns and -min = 2.5 UI = 1.0417 ns, against the port's clock.

### 2.4 The other ports

The register bus, status, codes and rx_data are the user's and the analog side's
static inputs: 30% of their clock's period outside (-max), 0 (-min). rst_n and zq_q
are asynchronous: bounded by one ck300 period (set_max_delay -ignore_clock_latency)
with no hold check. clk_cfg crosses to and from tx_ck150 and rx_ck150 by toggles,
Gray pointers and held words, each bounded by the shorter period (6.6666 ns) with no
hold check; there is no path between the TX and RX clocks. Every input is driven by
sg13g2_buf_4 and every output loads 10 fF. Derates are 5%, early 0.95 and late 1.05,
on cells and nets.

### 2.5 The figures

The SDC's bench-derived numbers, with the figures and runs behind them, are these
(schematic; the runs of `flow/sdc.py --collect` on 2026-12-20, times UTC).

| SDC number | value, ns | from |
|---|---|---|
| rx_q input delay, -min | 1.7948 | rx_lat4to8 hold_min_ps 1794.76 at ff_1v26_m40c (13:57); 1917.22 at ss_1v14_125c (13:53) |
| rx_q input delay, -max | 2.0178 | 3.3333 less rx_lat4to8 setup_min_ps 1315.56 at ss_1v14_125c (13:53); 1489.01 at ff_1v26_m40c (13:57) |
| ck150 source latency, early | 0.1403 | div2q ck300_to_ck150_ps 140.327 at ff_1v26_m40c (14:07); div2 141.09 at ff_1v26_m40c (14:02) |
| ck150 source latency, late | 0.2747 | div2 ck300_to_ck150_ps 274.69 at ss_1v14_125c (14:00); div2q 272.649 at ss_1v14_125c (14:04) |

ck300_to_ck150_ps is a measure added to both divider benches for this: from the
rising q300 that precedes the first rising q150 after the bench's settling time, to
that q150 edge (copy A, 50% of the supply). Both benches' offsets agree within
2.1 ps at each corner: the div2 bench drives the chain from a stand-in of div2q's
latch, the div2q bench from div2q itself with its four ckbuf loads. The rx_lat4to8 bench's bits were all right
(bits_ok = 1, 56 bits, 25 changes measured at each corner), and every divider run
divided (divides_600_to_300_to_150 = 1, div2_300_150_ok = 1).

## 3. Figures of the last run

The routed design's slack at each corner, each timed alone with the SDC's 5%
derates and the flow's SPEF, is this (from the extracted layout of the routed logic,
nominal RC at both corners).

| corner | setup slack, ns | worst setup endpoint | hold slack, ns | worst hold endpoint |
|---|---|---|---|---|
| slow (1.08 V, 125 C) | **-0.2397** | tx_q[5] (tx_q[6] and [3] -0.198; reg_rdata[2], [14], [3] -0.056..-0.023) | 0.2185 | |
| fast (1.32 V, -40 C) | 0.1992 | | **0.0632** | u_seq.zq_s2 |

The rest of the run is this.

| figure | value |
|---|---|
| setup_slack_ns (worst of both) | -0.2397 (row flow_setup, min 0: not met) |
| hold_slack_ns (worst of both) | 0.0632 (row flow_hold, min 0: met) |
| route_violations | 0 (row flow_routed, max 0: met; 1,460, 143, 90 and 0 after the passes, 8 after the fill's repair, then 0) |
| cells (no fill) | 7,882 |
| fill cells | 34,568 |
| cell area | 125,083 um2 |
| core area, die | 246,243 um2; 532.8 x 532.8 um (283,849 um2) |
| check_setup_warnings | 0 |
| flow_cpu_s | 1,786 CPU s (19 min wall on two threads, on a machine shared with other runs; the same settings with tx_q launched on falling tx_ck300 gave 1,537 and 1,699 CPU s in two runs of one netlist) |

Against the run of 2026-12-20 (15:08 to 15:53 UTC, the former settings): setup
-0.1701 ns (tx_q[1]; reg_rdata[5] next at +0.0757), hold 0.0473 ns, 7,793 cells,
4,829 CPU s of which detailed routing 3,775 (2,895 violations after its first pass).
The padding lengthens the wires: besides tx_q, three reg_rdata outputs now miss at slow
by up to 0.056 ns.

The plot `doc/plots/flow_lane_logic.png` is still that of the run of 2026-12-20 (the
former settings); it was not drawn again. There, tx_q left 0.695 ns after rising
tx_ck300 against 0.525 ns allowed at slow: the tx_ck300 tree (0.26 ns, a root and a
leaf buf_16), the flip-flop's clock to q (0.27 ns) and the port buffer (0.12 ns), with
the 5% late derate.

## 4. Not met, not done, and limits

What the run leaves open, and what the figures rest on, is listed here.

- **Setup at tx_q is not met (flow_setup): -0.2397 ns at the slow corner.** The
  SDC was checked against the architecture: tx_lat8to4 and the logic's port see
  the same bench ck300, and tx_lat8to4's window ends 1.5 UI after the launching
  edge. Sizing does not help: in an earlier trial run after the clock tree
  (placement parasitics, slow corner), where tx_q[1] stood at -0.1206 ns, the
  launching flip-flop at sg13g2_dfrbpq_2 gave -0.1356 ns, and the port buffer at
  buf_8 and buf_4 (with it) -0.1430 and -0.1548 ns: more load on the tree and the
  flip-flop. Launching tx_q on falling tx_ck300 from one more register bank (the
  SDC's tx_q delays then -max -0.6250 and -min -2.2916 ns, the same window counted
  from the falling edge) missed hold at the fast corner or setup at the slow one in
  each of five routed runs: the window's 0.675 ns at fast and 2.192 ns at slow leave
  almost no room for the path's slow/fast spread, and the flow's estimate of the
  padded path moved by up to 0.1 ns between global routing and the routed
  extraction (doc/failures.md, CI within 30 minutes). flow_hold was met, so that
  trade is not kept: the RTL launches tx_q on rising tx_ck300 as before. Left
  untried: a hold repair on the routed extraction, or the eight launch flops placed
  beside their port buffers so that the eight paths are alike.
- An earlier run (14:16 to 15:03 UTC) had an SDC that left the new port zq_en
  out; check_setup found it, and the committed SDC constrains it with the other
  clk_cfg outputs. That run gave -0.1722 / 0.0647 ns, 0 violations, 7,598 cells;
  the RTL changed between the two runs (7,397 to 7,624 cells after synthesis).
- One RC: the platform's OpenRCX rules hold one model, so both corners read the same
  SPEF; no slow-corner maximum or fast-corner minimum RC is applied.
- The kit's Liberty corners are 1.08 V 125 C and 1.32 V -40 C, outside the
  specification's 1.14 V and 1.26 V; the block benches behind the SDC ran at the
  specification's ss_1v14_125c and ff_1v26_m40c.
- Not from a bench: clk_cfg's 7.0 ns (the logic bench's), the user ports' 30%
  budgets, the 0.10 / 0.05 ns uncertainties, the 10 fF loads and buf_4 drivers, and
  tx_ck150 as tx_ck300 divided by a div2 (the logic bench's model; the architecture
  names only the bench's ck300 on the TX side).
- The rx_lat4to8 bench puts rising ck300 75 ps after rising p0; the dividers' own
  bench puts the 300 MHz div2's output 163 to 313 ps after p0 (ff to ss). The rx_q
  delays are the bench's as it stands.
- The flow takes ~19 min on two threads (1,786 CPU s in the run above, 1,537..1,699
  in the falling-launch runs), against the architecture's tally of ~300 s and CI's
  1,500; detailed routing rips up the whole die three times (~880 CPU s) unless its
  first pass is clean.
- Not run: the flow's `make lvs` (fails as installed), a KLayout DRC of the GDS,
  signoff's own timing check (the logic has no configuration of kind block), and
  `signoff sim` of the command bench (added to signoff/lane.toml after this run;
  CI runs it). The tests in tests/test_flow.py were run (17 passed).
