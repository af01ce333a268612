* tx_lat8to4: 8 bits held 8 UI (300 MHz word from the RTL) -> 4 streams of 4 UI for mux4_ea.
*
* Clock phase relation the lane must generate (UI = 416.667 ps):
*   ck300 (300 MHz, 8 UI) rises together with ck0 on every other ck0 rising edge; ck300b is its
*   complement. Call that instant R. ck0..ck270 rise at R, R+1, R+2, R+3 UI (mod 4 UI).
*   The RTL launches word W on rising ck300 (at R, changing a little after R); bit d_k of W is sent
*   in MUX window k of the 4-UI period starting at R+4 UI (the ck0 rise at which ck300 falls), and
*   d_(k+4) in window k of the period starting at R+8 UI. Latency: word launch to its first bit = 4 UI.
* Function:
*   lo half: q_k samples d_k directly on rising ck_(k+2) at R+2+k UI (d settled >= 2 UI before).
*   hi half: d4..d7 are captured on falling ck300 (R+4, mid-way through the word) into a bank of
*   flip-flops (valid R+4..R+12 UI), sampled by q_k's flop on rising ck_(k+2) at R+6+k UI.
*   A 2:1 TG mux in front of each q_k flop picks lo or hi: its select is ck300 for k = 0,1
*   (samples at R+2,R+3 / R+6,R+7 against select edges at R+4, R+8) and ck300 retimed 2 UI later
*   by a flop on ck180 for k = 2,3 (samples R+4,R+5 / R+8,R+9 against edges at R+6, R+10): every
*   select edge is >= 1 UI from the sample it serves.
*   q_k changes on rising ck_(k+2) (= falling ck_k), 1 UI after window k ends and 2 UI before
*   the next window k starts.
* Input timing tolerated (by construction): d may change from R - 2.5 UI to R + 1.5 UI.
* All storage is static CMOS (transmission-gate master-slave flip-flops with clocked feedback).
* Devices: 9 flip-flops x 16 + 4 muxes x 4 = 160 MOS.
.subckt tx_lat8to4 d0 d1 d2 d3 d4 d5 d6 d7 ck300 ck300b ck0 ck90 ck180 ck270 q0 q1 q2 q3 vdd vss
* hi bank: d4..d7 on falling ck300 (= rising ck300b), captured mid-word
Xh0 d4 ck300b ck300 h0 h0b vdd vss tx_lat8to4_dff
Xh1 d5 ck300b ck300 h1 h1b vdd vss tx_lat8to4_dff
Xh2 d6 ck300b ck300 h2 h2b vdd vss tx_lat8to4_dff
Xh3 d7 ck300b ck300 h3 h3b vdd vss tx_lat8to4_dff
* select for q2,q3: ck300 retimed on rising ck180 (2 UI later); ck0 is ck180's complement
Xsd ck300 ck180 ck0 sel2 sel2b vdd vss tx_lat8to4_dff
* 2:1 muxes: select high = lo half (d_k), low = hi half (d_(k+4))
Xm0 d0 h0 ck300 ck300b m0 vdd vss tx_lat8to4_mux
Xm1 d1 h1 ck300 ck300b m1 vdd vss tx_lat8to4_mux
Xm2 d2 h2 sel2 sel2b m2 vdd vss tx_lat8to4_mux
Xm3 d3 h3 sel2 sel2b m3 vdd vss tx_lat8to4_mux
* retiming: q_k on rising ck_(k+2); ck_k is its complement (50% duty, 2 UI apart)
Xr0 m0 ck180 ck0 q0 r0b vdd vss tx_lat8to4_dff wn=1u wp=2u
Xr1 m1 ck270 ck90 q1 r1b vdd vss tx_lat8to4_dff wn=1u wp=2u
Xr2 m2 ck0 ck180 q2 r2b vdd vss tx_lat8to4_dff wn=1u wp=2u
Xr3 m3 ck90 ck270 q3 r3b vdd vss tx_lat8to4_dff wn=1u wp=2u
* estimated wire loads
Cw_ck300 ck300 vss 8f    $ estimated wire, ~80 um of M2 across the hi bank and two muxes
Cw_ck300b ck300b vss 8f  $ estimated wire, ~80 um of M2, same route
Cw_ck0 ck0 vss 4f        $ estimated wire, ~40 um of M2 to two flops
Cw_ck90 ck90 vss 4f      $ estimated wire, ~40 um of M2 to two flops
Cw_ck180 ck180 vss 4f    $ estimated wire, ~40 um of M2 to three flops
Cw_ck270 ck270 vss 4f    $ estimated wire, ~40 um of M2 to two flops
Cw_h0 h0 vss 2f          $ estimated wire, 20 um bank to mux
Cw_h1 h1 vss 2f          $ estimated wire, 20 um bank to mux
Cw_h2 h2 vss 2f          $ estimated wire, 20 um bank to mux
Cw_h3 h3 vss 2f          $ estimated wire, 20 um bank to mux
Cw_sel sel2 vss 2f       $ estimated wire, 20 um to two muxes
Cw_selb sel2b vss 2f     $ estimated wire, 20 um to two muxes
Cw_q0 q0 vss 5f          $ estimated wire to mux4_ea's data input (the plan's 5 fF)
Cw_q1 q1 vss 5f          $ estimated wire to mux4_ea's data input
Cw_q2 q2 vss 5f          $ estimated wire to mux4_ea's data input
Cw_q3 q3 vss 5f          $ estimated wire to mux4_ea's data input
.ends tx_lat8to4

* Static master-slave D flip-flop, captures d on rising ck (ckb = its complement, supplied).
* Master transparent while ck low, slave while ck high; feedback through clocked TGs, so the
* feedback inverters never fight the input and may be minimum size. q = d, qb = not d.
* wn/wp: size of the output inverter (drives q's load).
.subckt tx_lat8to4_dff d ck ckb q qb vdd vss wn=0.5u wp=1u
XM1 d ckb m vss sg13_lv_nmos w=0.5u l=0.13u ng=1   $ master input TG n: 0.5u passes d in << 1 UI
XM2 d ck m vdd sg13_lv_pmos w=0.5u l=0.13u ng=1    $ master input TG p
XM3 mb m vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1  $ master inverter n: drives slave TG and feedback
XM4 mb m vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1    $ master inverter p: 2x n for equal edges
XM5 mf mb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ master keeper inverter, small (clocked feedback)
XM6 mf mb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ master keeper inverter p
XM7 mf ck m vss sg13_lv_nmos w=0.3u l=0.13u ng=1   $ master feedback TG n, on while ck high
XM8 mf ckb m vdd sg13_lv_pmos w=0.3u l=0.13u ng=1  $ master feedback TG p
XM9 mb ck s vss sg13_lv_nmos w=0.5u l=0.13u ng=1   $ slave input TG n, on while ck high
XM10 mb ckb s vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ slave input TG p
XM11 q s vss vss sg13_lv_nmos w={wn} l=0.13u ng=1  $ output inverter n: sized for q's load
XM12 q s vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1  $ output inverter p: 2x n
XM13 qb q vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ slave keeper inverter (also gives qb)
XM14 qb q vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ slave keeper inverter p
XM15 qb ckb s vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ slave feedback TG n, on while ck low
XM16 qb ck s vdd sg13_lv_pmos w=0.3u l=0.13u ng=1  $ slave feedback TG p
.ends tx_lat8to4_dff

* 2:1 transmission-gate mux: y = a while sel high, b while sel low (selb = complement).
.subckt tx_lat8to4_mux a b sel selb y vdd vss
XM1 a sel y vss sg13_lv_nmos w=0.5u l=0.13u ng=1   $ a-path TG n, same size as the flop's input TG
XM2 a selb y vdd sg13_lv_pmos w=0.5u l=0.13u ng=1  $ a-path TG p
XM3 b selb y vss sg13_lv_nmos w=0.5u l=0.13u ng=1  $ b-path TG n
XM4 b sel y vdd sg13_lv_pmos w=0.5u l=0.13u ng=1   $ b-path TG p
.ends tx_lat8to4_mux
