* rx_lat4to8: four slicer bits (each held 4 UI) -> 8 consecutive bits held 8 UI, launched on falling ck300.
*
* Timing it assumes (UI = 416.667 ps): slicer k is clocked by p_(90k) and its SR-latch output s_k
* changes 100..150 ps after rising p_(90k); ck300 toggles ~50..100 ps after a rising p0 (a div2 on
* p0/p180), with either polarity. Let P be a rising p0 at which ck300 FALLS (falling edge at P + d).
*   B bits: s0..s3 of the slicer decisions at P-4, P-3, P-2, P-1 UI (the latest four bits).
*   A bits: s0..s3 of the decisions at P-8 .. P-5 UI (the four before them).
*   q0..q3 = A, q4..q7 = B (q0 earliest in time). All eight change together just after falling
*   ck300 (P + d + clock-to-q) and hold 8 UI, so the RTL capturing on rising ck300 has ~4 UI of
*   setup and ~4 UI of hold. With the other ck300 polarity the word simply starts 4 bits later.
*   Latency: from the decision of q0's bit to rising ck300 at which the RTL takes it, 12 UI.
* Function (all static CMOS transmission-gate latches with clocked feedback, 8 MOS each):
*   s0 is first held by a latch transparent while p90 is high (p270 low): it then changes at
*   rising p90, 1 UI after the slicer's change, which gives s0 >= 0.6 UI of hold at the ck300 edges
*   (which fall within ~0.25 UI after rising p0, where the raw s0 changes). p0 and p180 are not
*   used (ports kept for the lane's agreed interface).
*   A path: latch L1 (transparent while ck300 low) takes s0', s1, s2, s3 and closes at rising
*   ck300; then latch H (transparent while ck300 high) and latch L2 (transparent while ck300 low):
*   H+L2 are a flip-flop on falling ck300, the launch.
*   B path: H + L2 directly from s0', s1, s2, s3.
* ck300 is buffered locally by two inverters (ckb = complement, cki = true) for the 20 latches.
* Devices: 21 latches x 8 + 2 clock inverters x 2 = 172 MOS.
.subckt rx_lat4to8 s0 s1 s2 s3 p0 p90 p180 p270 ck300 q0 q1 q2 q3 q4 q5 q6 q7 vdd vss
* local ck300 buffer
XMc1 ckb ck300 vss vss sg13_lv_nmos w=2u l=0.13u ng=1    $ first inverter n: ~45 fF (20 latches' TG gates, 10 fF wire, XMc3/4) in ~30 ps
XMc2 ckb ck300 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1    $ first inverter p: 2x n
XMc3 cki ckb vss vss sg13_lv_nmos w=2u l=0.13u ng=1      $ second inverter n: same load, same size, so the skew is ~1 gate
XMc4 cki ckb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1      $ second inverter p
* s0 held one more UI: transparent while p90 high; z output = s0 delayed (s0d)
Xs0 s0 p90 p270 s0n s0d vdd vss rx_lat4to8_lat
* A path, L1: transparent while ck300 low (en = ckb), closes at rising ck300
Xa0 s0d ckb cki a0n a0 vdd vss rx_lat4to8_lat
Xa1 s1 ckb cki a1n a1 vdd vss rx_lat4to8_lat
Xa2 s2 ckb cki a2n a2 vdd vss rx_lat4to8_lat
Xa3 s3 ckb cki a3n a3 vdd vss rx_lat4to8_lat
* H latches: transparent while ck300 high, close at falling ck300; y output (inverted) onwards
Xha0 a0 cki ckb ha0 ha0z vdd vss rx_lat4to8_lat
Xha1 a1 cki ckb ha1 ha1z vdd vss rx_lat4to8_lat
Xha2 a2 cki ckb ha2 ha2z vdd vss rx_lat4to8_lat
Xha3 a3 cki ckb ha3 ha3z vdd vss rx_lat4to8_lat
Xhb0 s0d cki ckb hb0 hb0z vdd vss rx_lat4to8_lat
Xhb1 s1 cki ckb hb1 hb1z vdd vss rx_lat4to8_lat
Xhb2 s2 cki ckb hb2 hb2z vdd vss rx_lat4to8_lat
Xhb3 s3 cki ckb hb3 hb3z vdd vss rx_lat4to8_lat
* L2 launch latches: transparent while ck300 low, open at falling ck300; y output (inverted back) = q
Xq0 ha0 ckb cki q0 q0z vdd vss rx_lat4to8_lat
Xq1 ha1 ckb cki q1 q1z vdd vss rx_lat4to8_lat
Xq2 ha2 ckb cki q2 q2z vdd vss rx_lat4to8_lat
Xq3 ha3 ckb cki q3 q3z vdd vss rx_lat4to8_lat
Xq4 hb0 ckb cki q4 q4z vdd vss rx_lat4to8_lat
Xq5 hb1 ckb cki q5 q5z vdd vss rx_lat4to8_lat
Xq6 hb2 ckb cki q6 q6z vdd vss rx_lat4to8_lat
Xq7 hb3 ckb cki q7 q7z vdd vss rx_lat4to8_lat
* estimated wire loads
Cw_ckb ckb vss 10f      $ estimated wire, ~100 um of M2 along the 20 latches
Cw_cki cki vss 10f      $ estimated wire, ~100 um of M2, same route
Cw_s0d s0d vss 2f       $ estimated wire, 20 um to two latches
Cw_q0 q0 vss 10f        $ estimated wire to the RTL flop (the plan's 10 fF)
Cw_q1 q1 vss 10f        $ estimated wire to the RTL flop
Cw_q2 q2 vss 10f        $ estimated wire to the RTL flop
Cw_q3 q3 vss 10f        $ estimated wire to the RTL flop
Cw_q4 q4 vss 10f        $ estimated wire to the RTL flop
Cw_q5 q5 vss 10f        $ estimated wire to the RTL flop
Cw_q6 q6 vss 10f        $ estimated wire to the RTL flop
Cw_q7 q7 vss 10f        $ estimated wire to the RTL flop
.ends rx_lat4to8

* Static D latch: transparent while en high (enb = complement, supplied).
* y = not d (forward inverter, sized to drive the 13 fF output load), z = d (keeper inverter,
* small: its feedback TG is off while transparent, so it never fights the input).
.subckt rx_lat4to8_lat d en enb y z vdd vss
XM1 d en x vss sg13_lv_nmos w=0.5u l=0.13u ng=1    $ input TG n: passes d well within 1 UI
XM2 d enb x vdd sg13_lv_pmos w=0.5u l=0.13u ng=1   $ input TG p
XM3 y x vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1   $ forward inverter n: 13 fF in ~40 ps
XM4 y x vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1     $ forward inverter p: 2x n
XM5 z y vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1   $ keeper inverter n (also drives the next latch)
XM6 z y vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1   $ keeper inverter p
XM7 z enb x vss sg13_lv_nmos w=0.3u l=0.13u ng=1   $ feedback TG n, on while en low
XM8 z en x vdd sg13_lv_pmos w=0.3u l=0.13u ng=1    $ feedback TG p
.ends rx_lat4to8_lat
