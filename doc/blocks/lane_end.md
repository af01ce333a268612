# lane_end: one end of the lane, assembled

circuits/top/lane_end.sp is not a leaf block: it wires the leaf blocks of one end of the
lane into one subcircuit and adds two estimated wire loads of its own. signoff lists only
the leaf blocks (`[library] cells`; a listed parent would hide its children's layout), and
the lane's deck (benches/lane.py) includes this file above them. No figure on this page:
the lane's figures are the lane bench's (the README's section "Results").

## 1. What it assembles

The table below lists every subcircuit instance of lane_end, in the file's order. Ports go
straight to the blocks that use them; the nets joining one block to the next are internal.

| instance | block | from | to |
|---|---|---|---|
| Xlat | tx_lat8to4 | d0..d7, ck300, ck300b, ck0..ck270 | four 4-UI streams m0..m3 |
| Xmux | mux4_ea | m0..m3, ck0..ck270 | mo (out), mob (outb) |
| Xpd | predrv | mo, pu0..pu5, pd0..pd5 | drv_sst's gates gp0..gp6, gn0..gn6 |
| Xdrv | drv_sst | those gates | padc, the core side of the pad |
| Xpad | pad_io | padc | pad |
| Xpdr | predrv_rep | mob, pu0..pu5, pd0..pd5 | drv_rep's gates rgp0..rgp6, rgn0..rgn6 |
| Xdrr | drv_rep | those gates | rep |
| Xrl | rep_line | rep, t0..t4, pu0..pu5 | (load of rep) |
| Xhyb | hybrid | padc, rep | sum |
| Xref | refgen | c0_0..c3_5 | ref0..ref3 |
| Xs0..Xs3 | slicer_sa | sum, ref_k, sck_k | s_k, s_kb |
| Xrl48 | rx_lat4to8 | s0..s3, sck0..sck3, rck300 | q0..q7 |
| Xckp, Xckn | pad_io | ckpad_p, ckpad_n | ckp, ckn |
| Xckrx | ckrx | ckp, ckn | ck, ckb |
| Xdly | ckdly | ck, ckb, k0..k14 | ckd, ckdb |
| Xdq | div2q | ckd, ckdb | p0, p90, p180, p270 |
| Xb0..Xb3 | ckbuf | p0, p90, p180, p270 | sck0..sck3 (slicer clocks) |
| Xd300 | div2 | p0, p180 | rck300, rck300b |
| Xd150 | div2 | rck300, rck300b | rck150, rck150b |

Not in lane_end: zq_rep and zq_cmp (the calibration pin has its own benches), the logic
(rtl/), the channel and the far die (the lane bench's).

## 2. Ports

The 85 ports come in this order: the pad and the clock pads; the TX word's eight bits at
300 MHz and the TX clocks (bench phases, not counted in the energy); the codes (pu/pd legs,
echo trim, four reference codes, delay thermometer); the RX word's eight bits and the RX
300/150 MHz clocks to the RTL; supplies last. Every code is a static CMOS level; in the binary codes
bit 0 is the LSB.

| pins | ports | meaning |
|---|---|---|
| 1 | pad | the lane's signal pad, to the channel |
| 2..3 | ckpad_p ckpad_n | forwarded 1.2 GHz clock pads, differential, from the far die |
| 4..11 | d0..d7 | TX word, eight bits at 300 MHz; d0 goes out first |
| 12..13 | ck300 ck300b | TX 300 MHz clock and its complement (tx_lat8to4's stated phase relation) |
| 14..17 | ck0 ck90 ck180 ck270 | TX 600 MHz four phases, one UI apart |
| 18..23 | pu0..pu5 | pull-up leg code 0..63: predrv, predrv_rep and rep_line's legs |
| 24..29 | pd0..pd5 | pull-down leg code 0..63: predrv and predrv_rep |
| 30..34 | t0..t4 | rep_line's echo trim 0..31 (t_k = 1 turns trim leg k off) |
| 35..58 | c0_0..c0_5, c1_0..c1_5, c2_0..c2_5, c3_0..c3_5 | the four reference codes, 0..63 over 0.45..0.80 VDD: c_k_j is bit j of ref_k |
| 59..73 | k0..k14 | ckdly's delay thermometer: code n = k0..k(n-1) high |
| 74..81 | q0..q7 | RX word, eight bits, q0 the earliest; all change just after falling rck300 and hold 8 UI |
| 82 | rck300 | RX 300 MHz clock to the RTL (div2 on p0/p180) |
| 83 | rck150 | RX 150 MHz clock to the RTL (div2 on rck300) |
| 84..85 | vdd vss | supplies |

In the lane bench the TX word and clocks are bench sources: the clocks through 50 ohm and
the data through 200 ohm, each with real edges. The bench prints the energy of those sources
apart from the IP's (pJ/bit on the IP's own supply), so the energy figure does not count the
TX clocks.

## 3. Estimated wire loads

lane_end holds two estimated wire loads of its own; every other wire estimate sits inside
the leaf block that owns the net (for example the hybrid's 15 fF on sum, pad_io's 0.3 ohm
from pad to core).

| element | net | value | what it stands for |
|---|---|---|---|
| Cw_rck300 | rck300 | 20 fF | estimated wire and the RTL's 300 MHz clock tree input |
| Cw_rck150 | rck150 | 30 fF | estimated wire and the RTL's 150 MHz clock tree input |

The lane bench adds 5 fF on each of q0..q7 for the RTL's flop input and wire; that load is
the bench's, not lane_end's.

## 4. Block diagram

The diagram is the README's (section "Block diagram"):

```
 TX  bench 8b@300M -> tx_lat8to4 -> mux4_ea -+-> predrv ----> drv_sst ---> pad_io == channel == far die (bench)
                      bench ck300, ck0..270  |   (pu/pd[5:0])               |         50 ohm, 200 fF, PRBS7
                                             +-> predrv_rep -> drv_rep -> rep --- rep_line (legs at pu, trim, fitted part)
 RX                                                                     |
     hybrid: pad --2.075k--+--2k-- rep                                   |
                           sum --> slicer_sa x4 (ref_k from refgen) --> rx_lat4to8 --> q0..q7 @ rck300
 CK  far 1.2 GHz diff == clock pair == pad_io x2 -> ckrx -> ckdly (15-unit thermometer) -> div2q
         -> ckbuf x4 -> slicers, latches;  div2q p0/p180 -> div2 (rck300) -> div2 (rck150)
```

## 5. Not run

- No bench of its own: lane_end runs only inside the lane bench, on the schematic. No
  layout, so no extracted figure.
- The two wire loads are estimates; no clock tree of the RTL has been built to check them.
