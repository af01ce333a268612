* mux4_ea: edge-acceleration 4:1 MUX (quarter rate, 600 MHz phases, 2.4 Gb/s out).
*
* Window k = ck_k high AND ck_(k+1) low (1 UI long). With the specified 50% duty
* phases, ck_(k+1) low = ck_(k+3) high and ck_k high = ck_(k+2) low, so each
* window pulse is ONE gate of two phases, built once per window:
*   wn_k = NOR2(ck_(k+1), ck_(k+2))   high in window k  (NMOS side)
*   wp_k = NAND2(ck_k, ck_(k+3))      low  in window k  (PMOS side)
* wn_k opens on ck_(k+2) falling (= ck_k rising) and closes on ck_(k+1) rising;
* wp_k opens on ck_k rising and closes on ck_(k+3) falling (= ck_(k+1) rising).
* Every window opens through a series pair (the gate's slow edge) and closes
* through a parallel device (its fast edge): break-before-make at each handover.
*
* Core: one shared node x (= NOT the current bit), four branches, each two high:
*   NMOS branch k : x -[wn_k]- n_k -[d_k]- vss     (x low when d_k = 1)
*   PMOS branch k : x -[wp_k]- p_k -[d_k]- vdd     (x high when d_k = 0)
* The window device sits next to x, so the inactive branches' inner nodes are
* cut off from x; data (stable >= 1 UI either side of its window) at the rail.
*
* Edge acceleration (after the "Edge-Acceleration 4:1 MUX" section of "A 2-40
* Gb/s PAM4/NRZ Dual-mode Wireline Transmitter with 4:1 MUX in 65-nm CMOS",
* JSTS 2018; own realisation): each branch's inner nodes are set, BEFORE the
* window opens, to the level that x must take in that window:
*   - acceleration PMOS XA_k (vdd -> n_k, gate d_k) precharges n_k to vdd as
*     soon as d_k goes low (>= 1 UI before window k); d_k = 1 discharges n_k
*     through the data NMOS instead. No clock on it, so no crowbar current.
*   - acceleration NMOS XB_k (p_k -> vss, gate d_k) predischarges p_k when
*     d_k = 1; d_k = 0 charges p_k through the data PMOS.
* Effects: (1) a rising x is pulled up through BOTH window devices of the
* branch (the PMOS stack and, from the precharged n_k, the NMOS window device),
* a falling x through both as well: sharper edges at x; (2) no inner node holds
* charge from an older bit, so x does not glitch when the window opens and the
* edge timing does not depend on the bits before. The bench compares a copy
* without XA/XB.
*
* Outputs from the one core: a buffer z = NOT x (= bit) takes x's slow edge
* off the splitter; then a phase splitter with matched delays:
*   z -> inverter (ia) -> a = NOT bit        z -> transmission gate -> b = bit
*   a weak cross-coupled pair between a and b pulls their crossings together;
*   out = NOT a (bit), outb = NOT b (complement), through two equal inverters.
* Past z, each output's edge passes one NMOS-driven and one PMOS-driven stage
* (out rise: ia's NMOS pulls a low, XOp pulls out up; outb fall: the gate's
* PMOS lifts b, XObn pulls outb down), so a P/N shift over corners moves both.
* out drives predrv's input stage, outb predrv_rep's full-size input stage of
* the same size (equal loads).
*
* Ports: d0 d1 d2 d3 ck0 ck90 ck180 ck270 out outb vdd vss
* Devices: 32 window gates + 16 branch + 8 acceleration + 2 buffer + 12 splitter/outputs = 70 MOS.
.subckt mux4_ea d0 d1 d2 d3 ck0 ck90 ck180 ck270 out outb vdd vss
* --- window pulses. NOR2 wn_k: series PMOS (ck_(k+1) at the rail, low 1 UI before; ck_(k+2), the
* opening edge, next to the output). NAND2 wp_k: series NMOS (ck_(k+3) at the rail, ck_k next to the output).
* Loads: wn_k ~4 fF of window NMOS, wp_k ~6 fF of window PMOS, and ~21 fF of drawn wire each (extracted).
XWN0a mn0 ck90 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1    $ wn0 = NOR(ck90, ck180); series pair 3u: rise ~ fall into ~4 fF
XWN0b wn0 ck180 mn0 vdd sg13_lv_pmos w=3u l=0.13u ng=1   $ opening edge (ck180 falls)
XWN0c wn0 ck90 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1  $ closing edge (ck90 rises), fast
XWN0d wn0 ck180 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 $ holds wn0 low
XWP0a mp0 ck270 vss vss sg13_lv_nmos w=2u l=0.13u ng=1   $ wp0 = NAND(ck0, ck270); series pair 2u into ~6 fF
XWP0b wp0 ck0 mp0 vss sg13_lv_nmos w=2u l=0.13u ng=1     $ opening edge (ck0 rises)
XWP0c wp0 ck270 vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 $ closing edge (ck270 falls), fast
XWP0d wp0 ck0 vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1   $ holds wp0 high
XWN1a mn1 ck180 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1   $ wn1 = NOR(ck180, ck270); as window 0
XWN1b wn1 ck270 mn1 vdd sg13_lv_pmos w=3u l=0.13u ng=1   $ as window 0
XWN1c wn1 ck180 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 $ as window 0
XWN1d wn1 ck270 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 $ as window 0
XWP1a mp1 ck0 vss vss sg13_lv_nmos w=2u l=0.13u ng=1     $ wp1 = NAND(ck90, ck0); as window 0
XWP1b wp1 ck90 mp1 vss sg13_lv_nmos w=2u l=0.13u ng=1    $ as window 0
XWP1c wp1 ck0 vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1   $ as window 0
XWP1d wp1 ck90 vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1  $ as window 0
XWN2a mn2 ck270 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1   $ wn2 = NOR(ck270, ck0); as window 0
XWN2b wn2 ck0 mn2 vdd sg13_lv_pmos w=3u l=0.13u ng=1     $ as window 0
XWN2c wn2 ck270 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 $ as window 0
XWN2d wn2 ck0 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1   $ as window 0
XWP2a mp2 ck90 vss vss sg13_lv_nmos w=2u l=0.13u ng=1    $ wp2 = NAND(ck180, ck90); as window 0
XWP2b wp2 ck180 mp2 vss sg13_lv_nmos w=2u l=0.13u ng=1   $ as window 0
XWP2c wp2 ck90 vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1  $ as window 0
XWP2d wp2 ck180 vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 $ as window 0
XWN3a mn3 ck0 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1     $ wn3 = NOR(ck0, ck90); as window 0
XWN3b wn3 ck90 mn3 vdd sg13_lv_pmos w=3u l=0.13u ng=1    $ as window 0
XWN3c wn3 ck0 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1   $ as window 0
XWN3d wn3 ck90 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1  $ as window 0
XWP3a mp3 ck180 vss vss sg13_lv_nmos w=2u l=0.13u ng=1   $ wp3 = NAND(ck270, ck180); as window 0
XWP3b wp3 ck270 mp3 vss sg13_lv_nmos w=2u l=0.13u ng=1   $ as window 0
XWP3c wp3 ck180 vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 $ as window 0
XWP3d wp3 ck270 vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 $ as window 0
* --- data branches, two high. x carries ~25 fF of devices and ~27 fF of drawn wire (extracted).
XN0a x wn0 n0 vss sg13_lv_nmos w=2u l=0.13u ng=1     $ window device; 2u: x falls in ~40 ps at tt
XN0b n0 d0 vss vss sg13_lv_nmos w=2u l=0.13u ng=1    $ data
XP0a x wp0 p0 vdd sg13_lv_pmos w=4.5u l=0.13u ng=1   $ window device; 4.5u by a sweep (3u..5u): x rise ~ fall at ss (PMOS weakest there)
XP0b p0 d0 vdd vdd sg13_lv_pmos w=4.5u l=0.13u ng=1  $ data
XA0 n0 d0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1     $ acceleration: precharges n0 to vdd when d0 = 0 (charges x through XN0a in the window)
XB0 p0 d0 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1   $ acceleration: predischarges p0 when d0 = 1 (discharges x through XP0a in the window)
XN1a x wn1 n1 vss sg13_lv_nmos w=2u l=0.13u ng=1     $ as branch 0
XN1b n1 d1 vss vss sg13_lv_nmos w=2u l=0.13u ng=1    $ as branch 0
XP1a x wp1 p1 vdd sg13_lv_pmos w=4.5u l=0.13u ng=1     $ as branch 0
XP1b p1 d1 vdd vdd sg13_lv_pmos w=4.5u l=0.13u ng=1    $ as branch 0
XA1 n1 d1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1     $ as branch 0
XB1 p1 d1 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1   $ as branch 0
XN2a x wn2 n2 vss sg13_lv_nmos w=2u l=0.13u ng=1     $ as branch 0
XN2b n2 d2 vss vss sg13_lv_nmos w=2u l=0.13u ng=1    $ as branch 0
XP2a x wp2 p2 vdd sg13_lv_pmos w=4.5u l=0.13u ng=1     $ as branch 0
XP2b p2 d2 vdd vdd sg13_lv_pmos w=4.5u l=0.13u ng=1    $ as branch 0
XA2 n2 d2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1     $ as branch 0
XB2 p2 d2 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1   $ as branch 0
XN3a x wn3 n3 vss sg13_lv_nmos w=2u l=0.13u ng=1     $ as branch 0
XN3b n3 d3 vss vss sg13_lv_nmos w=2u l=0.13u ng=1    $ as branch 0
XP3a x wp3 p3 vdd sg13_lv_pmos w=4.5u l=0.13u ng=1     $ as branch 0
XP3b p3 d3 vdd vdd sg13_lv_pmos w=4.5u l=0.13u ng=1    $ as branch 0
XA3 n3 d3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1     $ as branch 0
XB3 p3 d3 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1   $ as branch 0
* --- buffer z = NOT x (= bit): x carries one small gate instead of the splitter, and the splitter sees a
* sharp edge whatever x's slew (the splitter's two paths differ in how they follow a slow edge)
XZp z x vdd vdd sg13_lv_pmos w=3.45u l=0.13u ng=1    $ buffer x -> z; P/N ratio 2.3 by a sweep (2..2.5): out's rise and fall delays within 3 ps
XZn z x vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1     $ buffer x -> z; fan-out ~3 (splitter ~10 fF)
* --- phase splitter from z: a = NOT z (complement) through an inverter, b = z (bit) through an always-on
* transmission gate; the gate's on-resistance into b's load matches the inverter's delay into a's.
* Sizes by sweeps at all three corners (ratios first at 1x, then the splitter scaled 1.5x for the
* larger output inverters and the NMOS of ia retrimmed 0.855u..1u): out-vs-outb skew within
* +-1.3 ps at every corner with the real predriver loads (scratch sweeps; bench figures in the datasheet).
XIAp a z vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1    $ inverter z -> a; a's load ~6 fF (out inverter + pair)
XIAn a z vss vss sg13_lv_nmos w=1.08u l=0.13u ng=1   $ inverter z -> a; trims the out-rise skew; 1.08u sets the pad-vs-rep rise on the extracted layout
XTGn z vdd b vss sg13_lv_nmos w=1.03u l=0.13u ng=1   $ pass gate z -> b; 1.15x by a sweep on the extracted layout (out-outb skew)
XTGp z vss b vdd sg13_lv_pmos w=2.07u l=0.13u ng=1   $ pass gate z -> b; 1.15x, as the NMOS
XKAp a b vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1    $ weak cross-coupled pair a <-> b (1/8 of ia): pulls the crossings together
XKAn a b vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1   $ weak cross-coupled pair (minimum width)
XKBp b a vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1    $ weak cross-coupled pair
XKBn b a vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1   $ weak cross-coupled pair (minimum width)
* --- output inverters, equal: each drives a predriver input stage (4.8u/2.8u, ~11 fF), its wire and 5 fF between the cells
XOp out a vdd vdd sg13_lv_pmos w=2.6u l=0.13u ng=1   $ out = NOT a = bit; fan-out ~4 into ~16 fF (1.6u gave 80 ps edges at ss)
XOn out a vss vss sg13_lv_nmos w=1.3u l=0.13u ng=1   $ fan-out ~4
XObp outb b vdd vdd sg13_lv_pmos w=2.6u l=0.13u ng=1 $ outb = NOT b = complement; equal to the out inverter
XObn outb b vss vss sg13_lv_nmos w=1.3u l=0.13u ng=1 $ equal to the out inverter
.ends mux4_ea
