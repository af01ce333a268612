# mux4_ea: design failures met

1. Out one UI late, x stuck at 0.2..0.8 V, 140 uA static current.
   Cause: the splitter's cross-coupled pair (0.4u/0.2u) sat on b, which the transmission gate joins to x.
   Through the gate, the pair fought the three-high branch stacks that drive x.
   Fix: weaken the pair to minimum size (0.3u/0.15u). Tried and dropped: a buffer between x and the
   splitter, which added one stage (~65 ps here, since FO4 is ~65 ps in this kit at tt).

2. Core node x too slow: 20-80% of 190..300 ps at tt.
   Cause: x carries ~60 fF, made of eight top drains, the inner nodes of the branches whose top device
   is on (four at any time), the splitter, and b's load through the gate.
   Fix (partial): a sweep of the stack widths (NMOS 1.5..2u, PMOS 3..5.5u); NMOS 2u / PMOS 5.5u balances
   the rise and fall delays within ~20 ps at tt.
   Still failing at ss_1v14_125c: an isolated 1 after three 0s makes a runt at out. Next steps, not done:
   build the window pulses once per phase (four NAND2s), so that each branch is two high and inactive
   branches attach no inner nodes to x; or hang the splitter on a small buffer and shrink the
   output-stage load on x.

3. Bench: `compose v values $&a $&b` read "a -b" as a difference when a value was negative, so the skew
   vectors collapsed into one number (-94 ps).
   Fix: vectors are built with `let v = vector(n)` and indexed lets.

4. Bench: a fixed search window (boundary - 0.2 UI) caught the previous edge once the delay grew past
   ~0.8 UI. Fix: each search window is placed from that copy's own measured delay of one known edge.

5. Bench: `>` in `let` is read as output redirection, and .param values are not vectors in .control.
   Fix: use `gt`/`lt`, and take vdd from `v(vb)[0]`.

## Second pass (window pulses, two-high branches, buffered splitter)

6. Runt at out at ss_1v14_125c (failure 2 above), fixed.
   Cause: three-high branch stacks on a ~60 fF node x.
   Fix: each window pulse is built once, by one gate of two phases (wn_k = NOR2(ck_(k+1), ck_(k+2)),
   wp_k = NAND2(ck_k, ck_(k+3)), valid for the specified 50% duty phases). Each data branch is now two
   high, with the window device next to x, so the inactive branches' inner nodes no longer load x.
   At ss, x's 20-80% edge dropped from ~300 ps to ~90 ps, and every bit of the bench is right at all
   three corners.

7. Out's high bits ~80 ps wider than its low bits at ss (ui_width_pp 160 ps, clock-to-out 247 ps rising
   vs 327 ps falling); ui_spread_ps (0.1 ps) did not show it, because it averages both polarities.
   Cause: x rose through a 3u PMOS pair at half the speed of its falling edge (170 vs 90 ps at ss).
   Fix: branch PMOS 4.5u, and the buffer's P/N ratio swept (2..2.5), so that out's rising and falling
   delays now agree within a few ps at every corner. A wider branch PMOS (5u) made it worse, since its
   drains slow x's other edge.

8. Out-vs-outb skew -15.7 ps (out rising) at ss, with the splitter hung directly on x.
   Cause: the inverter and the transmission gate of the splitter follow a slow edge differently.
   x's slew changes with corner and edge direction (90..170 ps), so no one size matches them.
   Fix: a buffer z = NOT x feeds the splitter (+2 MOS) and gives it a sharp edge at every corner.
   Then the inverter/gate sizes were swept at all three corners. The NMOS of the splitter inverter
   trims the rising skew, at ~0.5 ps per 10 nm at ss.

9. Predriver input load changed during the work (circuits/predrv.sp, the other block's file: input
   stage 1.6u/1.0u -> 4.8u/2.8u, ~11 fF). The 1.6u/0.8u output inverters then gave 80 ps edges at ss.
   Fix: output inverters 2.6u/1.3u (fan-out ~4 into ~16 fF), splitter and buffer scaled 1.5x, and the
   splitter inverter's NMOS retrimmed (0.855u -> 0.95u). The bench's stand-in loads for the copy without
   acceleration are now read from circuits/predrv.sp by the generator, so they follow such changes.

10. Bench: the figures of the copy without acceleration compared different loads (stand-in vs real
    predriver). Its output edges looked 30 ps faster, which came from the loads and not from the
    acceleration. Fix: the generator copies predrv's real input-stage sizes into that copy's loads.
    Read the acceleration comparison at x (edges, glitch) and on timing spread; at out, the buffer
    and splitter stand between.

11. Check of the bench's wrong-bit stop: a scratch copy of the generated deck, with the product's d0
    and d1 swapped (outside the tree, tt_1v20_25c). It printed `bit_errors = 42` and the error line,
    and it exited with 1. The bench therefore fails loudly on a wrong bit.
