# The logic through the stock OpenROAD flow

`python3 flow/run.py` (or `make flow`, which also draws the plot) takes the logic
under `rtl/` (top lane_logic) through the kit's stock OpenROAD-flow-scripts for
ihp-sg13g2, with its work under `build/flow/`, and prints the routed design's
figures as `name = number`. Its constraints, `flow/lane_logic.sdc`, are generated
by `flow/sdc.py` from block bench figures at the slow and fast corners. Slack is
from the flow's own extraction of the routed layout (OpenRCX), timed against the
kit's Liberty; nothing here simulates a circuit.

Figures below are from the run `python3 flow/run.py` of 2026-12-21, 07:42 to 08:03 UTC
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

tx_lat8to4 takes d_k of the word launched at rising ck300 R at R + 2 + k UI for
k = 0..3 (its lo half, on rising ck_(k+2)) and at R + 4 UI for k = 4..7 (its hi
bank, on falling ck300), by construction (its header). Keeping its header's 0.5 UI
from each, d_k may change from S_k - 7.5 UI to S_k - 0.5 UI about R, S_k being its
taking instant: bit 0 by R + 1.5 UI, bit 1 by R + 2.5 UI, bits 2 and 4..7 by R + 3.5
UI, bit 3 by R + 4.5 UI; the header's common window, R - 2.5 UI to R + 1.5 UI, is
what all eight share. tx_lat8to4 and the logic's tx_ck300 port see the same bench
clock, so each bit's output delays come from its own window (flow/sdc.py,
`txq_window`):

| tx_q | launched by tx_ser on | window about R, UI | -max, ns | -min, ns |
|---|---|---|---|---|
| [0] | falling tx_ck300, 4 UI before R | -5.5 .. +1.5 | -0.6250 (setup against R) | -1.0417 (hold against R - 8 UI) |
| [1] | rising tx_ck300, R | -4.5 .. +2.5 | 2.2916 | 1.8750 |
| [2], [4..7] | rising tx_ck300, R | -3.5 .. +3.5 | 1.8750 | 1.4583 |
| [3] | rising tx_ck300, R | -2.5 .. +4.5 | 1.4583 | 1.0417 |

Bit 0 is the one taken first: from the rising edge it would have 1.5 UI (0.625 ns)
for the tree, the flip-flop and the port buffer, which the slow corner does not give
(section 3, the run before). tx_ser therefore launches it on the falling tx_ck300
before R, with the value its rising-edge register takes at R (`q0_f`); the lane
bench's TX words move bit 0 the same way (benches/lane.py, D_FALLING), and the logic
bench, which samples tx_q on falling tx_ck300, reads the value before that edge.

### 2.4 The other ports

The register bus, status, codes and rx_data are the user's and the analog side's
static inputs: 30% of their clock's period outside (-max), 0 (-min). rst_n, zq_q and
ph_q (the phase detector, two flops in rx_ck150) are asynchronous: bounded by one ck300 period (set_max_delay -ignore_clock_latency)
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
| slow (1.08 V, 125 C) | **0.0527** | u_tx_ser.q_r[1]/D from tx_ck150 (u_tx_ser.q0_f/D, half a tx_ck300 period, 0.0528; q_r[3]/D 0.0986) | 0.2103 | |
| fast (1.32 V, -40 C) | 0.5901 | tx_q[1] | **0.0570** | |

The rest of the run is this.

| figure | value |
|---|---|
| setup_slack_ns (worst of both) | 0.0527 (row flow_setup, min 0: met) |
| hold_slack_ns (worst of both) | 0.0570 (row flow_hold, min 0: met) |
| route_violations | 0 (row flow_routed, max 0: met) |
| cells (no fill) | 7,899 |
| fill cells | 34,583 |
| cell area | 125,195 um2 |
| core area, die | 246,481 um2; 533.3 x 533.3 um (284,446 um2) |
| check_setup_warnings | 0 |
| flow_cpu_s | 1,782 CPU s (21 min wall on two threads, beside another flow run and a lane run) |

Against the run before (2026-12-21 02:03..02:22 UTC, every tx_q bit launched on
rising tx_ck300 against the header's common window, and repeated to the digit by the
flow bench of the clean-clone CI run of d75c5bf): setup -0.2397 ns at tx_q[5] (the
common window's 1.5 UI) and reg_rdata[2] at -0.0564, hold 0.0632 ns, 7,882 cells.
reg_rdata now meets at slow (every endpoint has 0.0527 ns or more); its path, reg_addr
through the read mux to the port, came out faster in this placement, and nothing was
changed for it.

The plot `doc/plots/flow_lane_logic.png` is of this run (make flow's --plot, drawn
from its GDS).

## 4. Not met, not done, and limits

What the run leaves open, and what the figures rest on, is listed here.

- **Setup is met by 0.053 ns at the slow corner, on two paths into tx_ser.**  One is
  the word clock's crossing into the rising bank (tx_ck150's source latency and
  tree, then the toggle compare and the select); the other is new, the same logic
  into q0_f, bit 0's falling-edge flip-flop, in half a tx_ck300 period (in the trial
  below: tx_ck150's latency 0.748 ns, the toggle's clock to q 0.319, the compare and
  two buffers 0.526, the select 0.286, against 1.667 + 0.346 - 0.100 - 0.175 ns).  The same RTL and SDC with SETUP_SLACK_MARGIN 0.15 ns (from 0.05; a trial
  of 07:42..08:03 UTC beside this run) missed by 0.141 ns on that half-period path:
  global routing's repair put two buffers on it.  The figure rests on one routed run;
  the half-period path is the one to watch.  Sizing alone did not help tx_q before
  (the launching flip-flop at dfrbpq_2, the port buffer at buf_8 or buf_4: -0.136 to
  -0.155 ns in an earlier trial); launching all eight bits on falling tx_ck300 against
  the common window missed hold at fast or setup at slow in five routed runs
  (doc/failures.md, CI within 30 minutes).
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
- The flow takes ~21 min on two threads (1,782 CPU s in the run above; 2,130 CPU s
  and 33 min under the load of the CI run of d75c5bf), against the architecture's
  tally of ~300 s and CI's 1,500; detailed routing rips up the whole die three times
  unless its first pass is clean.
- Not run: the flow's `make lvs` (fails as installed), a KLayout DRC of the GDS,
  signoff's own timing check (the logic has no configuration of kind block), and
  `signoff sim` of the command bench (CI runs it through signoff/lane.toml). The
  tests in tests/test_flow.py were run (18 passed).
