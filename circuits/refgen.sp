* refgen: the four slicers' references, 64 codes each over 0.45..0.80 VDD.
*
* One rppd string from VDD to VSS gives 9 coarse taps t0..t8, one segment
* (8 LSB, LSB = 0.35*VDD/63) apart: tap j sits at (0.45 + j*8*0.35/63)*VDD.
* Each slicer has its own subdivider (refgen_sel): two 8:1 switch trees pick
* the ends of segment c = code[5:3] (bottom tap c onto bus bb, top tap c+1
* onto bus tb), and a fine chain of 7 binary-weighted rppd pieces between the
* two buses sets the tap inside the segment by shorting pieces: the bottom half
* holds f*rf (f = code[2:0]), the top half (7-f)*rf, so the chain's total is
* the same at every code and the output node is its f-th eighth.  The fine
* chain is the only load on the string (a few uA), so the string is one piece
* for all four outputs; the switches carry only the fine chain's current.
*
* Why this scheme: a direct 64-way tap mux needs at least 64 switches an
* output (plus decoding), ~300+ devices for four; the subdivider needs 55.
*
* Switch types: taps t0, t1 (<= 0.5 VDD) pass through NMOS, taps t2..t8
* (>= 0.54 VDD) through PMOS, nodes that carry both through a transmission
* gate; widths are set for ~400 ohm at tt at each tap's own voltage (the
* measured Ron*W at 10 mV drop: NMOS 6 kohm*um at 0.45 VDD, 11 at 0.5; PMOS 11
* at 0.54 VDD, 6 at 0.63, 3 at 0.8), so the paths are alike along the string
* (larger switches load the string with more capacitance and settle slower).
* The fine chain's eighth piece rx is one rf less the switch paths and the
* shorted gates' residue (~3.3 kohm in all, found by the code sweep), so that
* the step across a segment boundary equals the step inside a segment.
* rf = 3.9 kohm: the path residue varies ~+-1 kohm over taps and corners, so
* DNL stays within ~0.3 LSB; it loads a 569 ohm segment by only 1.8%.
*
* Settling: a 0 -> 32 code step moves 0.57 pF by 0.21 V, 0.12 pC, which the
* string (Thevenin ~3 kohm at its taps, fixed by the 120 uA limit) can only
* give slowly, and the other outputs' capacitors hang on the same taps.  Each
* tap therefore holds a 10 pF cap_cmim reservoir: the step's charge dips the
* taps by about 1 LSB, and the step settles within 1 LSB in < 20 ns at every
* corner (on the continuous waveform, before the slicers' kick was in the
* bench: 4 pF a tap gave 37 ns at tt, 8 pF 21.7 ns at ss, 10 pF 19.4 ns at ss).
* Cost: 90 pF of MIM, ~0.06 mm^2 (it can sit over the switches).
*
* Devices: 4 x (15 + 16 coarse, 12 fine, 12 inverter) = 220 MOS;
* 24 rppd and 9 cap_cmim in the string, 7 rppd and one 0.57 pF cap_cmim an output.

* ---- inverter for the complements of the code bits (static, drives ~0.2 pF of switch gates)
.subckt refgen_inv a y vdd vss
XMN y a vss vss sg13_lv_nmos w=1u l=0.13u ng=1   $ static: ~2 kohm into ~0.2 pF of gates, < 1 ns
XMP y a vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1   $ 2x for equal edges
.ends refgen_inv

* ---- one output: coarse trees, fine chain, output capacitor
* s0..s5 = code bits (s0 LSB), t0..t8 = coarse taps of the string
.subckt refgen_sel s0 s1 s2 s3 s4 s5 t0 t1 t2 t3 t4 t5 t6 t7 t8 ref vdd vss
XI0 s0 f0b vdd vss refgen_inv
XI1 s1 f1b vdd vss refgen_inv
XI2 s2 f2b vdd vss refgen_inv
XI3 s3 c0b vdd vss refgen_inv
XI4 s4 c1b vdd vss refgen_inv
XI5 s5 c2b vdd vss refgen_inv
* bottom tree: tap c -> bb (c = 4*s5 + 2*s4 + s3)
XMB0 t0 c0b n01 vss sg13_lv_nmos w=15u l=0.13u ng=2    $ t0 0.45 VDD: NMOS 6 kohm*um -> 400 ohm
XMB1 t1 s3 n01 vss sg13_lv_nmos w=27u l=0.13u ng=4     $ t1 0.49 VDD: NMOS ~11 kohm*um -> 400 ohm
XMB2 t2 s3 n23 vdd sg13_lv_pmos w=28u l=0.13u ng=4     $ t2 0.54 VDD: PMOS ~11 kohm*um -> 400 ohm
XMB3 t3 c0b n23 vdd sg13_lv_pmos w=20u l=0.13u ng=3    $ t3 0.58 VDD: PMOS ~8 kohm*um
XMB4 t4 s3 n45 vdd sg13_lv_pmos w=15u l=0.13u ng=2     $ t4 0.63 VDD: PMOS ~6 kohm*um
XMB5 t5 c0b n45 vdd sg13_lv_pmos w=12u l=0.13u ng=2    $ t5 0.67 VDD: PMOS ~4.6 kohm*um
XMB6 t6 s3 n67 vdd sg13_lv_pmos w=10u l=0.13u ng=1     $ t6 0.72 VDD: PMOS ~3.8 kohm*um
XMB7 t7 c0b n67 vdd sg13_lv_pmos w=8u l=0.13u ng=1    $ t7 0.76 VDD: PMOS ~3.2 kohm*um
XMB01 n01 c1b m03 vss sg13_lv_nmos w=27u l=0.13u ng=4  $ passes t0/t1: sized as t1's
XMB23 n23 c1b m03 vdd sg13_lv_pmos w=28u l=0.13u ng=4  $ passes t2/t3: sized as t2's
XMB45 n45 s4 m47 vdd sg13_lv_pmos w=15u l=0.13u ng=2   $ passes t4/t5: sized as t4's
XMB67 n67 c1b m47 vdd sg13_lv_pmos w=10u l=0.13u ng=1  $ passes t6/t7: sized as t6's
XMB03N m03 c2b bb vss sg13_lv_nmos w=27u l=0.13u ng=4  $ passes t0..t3 (0.45..0.58 VDD): gate pair
XMB03P m03 s5 bb vdd sg13_lv_pmos w=28u l=0.13u ng=4   $ PMOS half of that gate pair
XMB47 m47 c2b bb vdd sg13_lv_pmos w=15u l=0.13u ng=2   $ passes t4..t7: sized as t4's
* top tree: tap c+1 -> tb
XMT1 t1 c0b k12 vss sg13_lv_nmos w=27u l=0.13u ng=4    $ t1: NMOS, as XMB1
XMT2 t2 c0b k12 vdd sg13_lv_pmos w=28u l=0.13u ng=4    $ t2: PMOS, as XMB2
XMT3 t3 s3 k34 vdd sg13_lv_pmos w=20u l=0.13u ng=3     $ t3
XMT4 t4 c0b k34 vdd sg13_lv_pmos w=15u l=0.13u ng=2    $ t4
XMT5 t5 s3 k56 vdd sg13_lv_pmos w=12u l=0.13u ng=2     $ t5
XMT6 t6 c0b k56 vdd sg13_lv_pmos w=10u l=0.13u ng=1    $ t6
XMT7 t7 s3 k78 vdd sg13_lv_pmos w=8u l=0.13u ng=1     $ t7
XMT8 t8 c0b k78 vdd sg13_lv_pmos w=7u l=0.13u ng=1    $ t8 0.81 VDD: PMOS ~2.8 kohm*um
XMT12N k12 c1b j14 vss sg13_lv_nmos w=27u l=0.13u ng=4 $ passes t1/t2: gate pair
XMT12P k12 s4 j14 vdd sg13_lv_pmos w=28u l=0.13u ng=4  $ PMOS half
XMT34 k34 c1b j14 vdd sg13_lv_pmos w=20u l=0.13u ng=3  $ passes t3/t4: sized as t3's
XMT56 k56 s4 j58 vdd sg13_lv_pmos w=12u l=0.13u ng=2   $ passes t5/t6: sized as t5's
XMT78 k78 c1b j58 vdd sg13_lv_pmos w=8u l=0.13u ng=1  $ passes t7/t8: sized as t7's
XMT14N j14 c2b tb vss sg13_lv_nmos w=27u l=0.13u ng=4  $ passes t1..t4: gate pair
XMT14P j14 s5 tb vdd sg13_lv_pmos w=28u l=0.13u ng=4   $ PMOS half
XMT58 j58 c2b tb vdd sg13_lv_pmos w=12u l=0.13u ng=2   $ passes t5..t8: sized as t5's
* fine chain bb - rb0 - rb1 - rb2 - ref - rt2 - rt1 - rt0 - rx - tb, rf ~3.9 kohm
* (the output resistance is <= 2*rf + string + paths: ~10 kohm mid-segment)
XRB0 bb x1 vss rppd w=1u l=15.08u b=0   $ rf = 3.9 kohm (bit 0 in the bottom half)
XRB1 x1 x2 vss rppd w=1u l=30.26u b=0    $ 2 rf (one piece; length corrected for the 28 ohm ends)
XRB2 x2 ref vss rppd w=1u l=60.64u b=0   $ 4 rf
XRT2 ref y2 vss rppd w=1u l=60.64u b=0   $ 4 rf (bit 2 in the top half)
XRT1 y2 y1 vss rppd w=1u l=30.26u b=0    $ 2 rf
XRT0 y1 y0 vss rppd w=1u l=15.08u b=0     $ rf
XRX y0 tb vss rppd w=1u l=2.225u b=0   $ rx = 600 ohm: rf less paths and residues (code sweep, tt)
* shorting gate pairs: a bottom piece is shorted when its bit is 0, a top piece when it is 1
XSB0N bb f0b x1 vss sg13_lv_nmos w=40u l=0.13u ng=6  $ ~200 ohm over the whole range (0.45..0.8 VDD);
XSB0P bb s0 x1 vdd sg13_lv_pmos w=40u l=0.13u ng=6   $ its residue is 0.05 rf: a 0.05 LSB pattern
XSB1N x1 f1b x2 vss sg13_lv_nmos w=40u l=0.13u ng=6
XSB1P x1 s1 x2 vdd sg13_lv_pmos w=40u l=0.13u ng=6
XSB2N x2 f2b ref vss sg13_lv_nmos w=40u l=0.13u ng=6
XSB2P x2 s2 ref vdd sg13_lv_pmos w=40u l=0.13u ng=6
XST2N ref s2 y2 vss sg13_lv_nmos w=40u l=0.13u ng=6
XST2P ref f2b y2 vdd sg13_lv_pmos w=40u l=0.13u ng=6
XST1N y2 s1 y1 vss sg13_lv_nmos w=40u l=0.13u ng=6
XST1P y2 f1b y1 vdd sg13_lv_pmos w=40u l=0.13u ng=6
XST0N y1 s0 y0 vss sg13_lv_nmos w=40u l=0.13u ng=6
XST0P y1 f0b y0 vdd sg13_lv_pmos w=40u l=0.13u ng=6
* output capacitor: >= 0.5 pF at every corner (cap_cmim -10% at bcs: 0.513 pF)
XCR ref vss cap_cmim w=19.5u l=19.5u   $ 0.57 pF typ: absorbs the slicer's kick
Cw_ref ref vss 5f                       $ estimated wire, 50 um of M2 to the slicer
.ends refgen_sel

.subckt refgen c0_0 c0_1 c0_2 c0_3 c0_4 c0_5 c1_0 c1_1 c1_2 c1_3 c1_4 c1_5
+ c2_0 c2_1 c2_2 c2_3 c2_4 c2_5 c3_0 c3_1 c3_2 c3_3 c3_4 c3_5 ref0 ref1 ref2 ref3 vdd vss
* string: R_T ~12.8 kohm at tt (94 uA; ~110 uA at ff, -10% rppd and 1.26 V);
* one segment = 0.35/63*8 of R_T = 569 ohm (rppd w=2u l=4.13u); identical units
* for the ratios, so the taps track over process; fractions from short pieces.
XRB00 vss b1 vss rppd w=2u l=4.13u b=0   $ bottom: 10 1/8 segments = 0.45 of R_T
XRB01 b1 b2 vss rppd w=2u l=4.13u b=0
XRB02 b2 b3 vss rppd w=2u l=4.13u b=0
XRB03 b3 b4 vss rppd w=2u l=4.13u b=0
XRB04 b4 b5 vss rppd w=2u l=4.13u b=0
XRB05 b5 b6 vss rppd w=2u l=4.13u b=0
XRB06 b6 b7 vss rppd w=2u l=4.13u b=0
XRB07 b7 b8 vss rppd w=2u l=4.13u b=0
XRB08 b8 b9 vss rppd w=2u l=4.13u b=0
XRB09 b9 b10 vss rppd w=2u l=4.13u b=0
XRB10 b10 t0 vss rppd w=6u l=0.6u b=0    $ 1/8 segment (71 ohm) less the 3 mV the switch paths add: ~37 ohm
XRS0 t0 t1 vss rppd w=2u l=4.13u b=0     $ segment 0 (codes 0..7)
XRS1 t1 t2 vss rppd w=2u l=4.13u b=0
XRS2 t2 t3 vss rppd w=2u l=4.13u b=0
XRS3 t3 t4 vss rppd w=2u l=4.13u b=0
XRS4 t4 t5 vss rppd w=2u l=4.13u b=0
XRS5 t5 t6 vss rppd w=2u l=4.13u b=0
XRS6 t6 t7 vss rppd w=2u l=4.13u b=0
XRS7 t7 t8 vss rppd w=2u l=4.13u b=0     $ segment 7 (codes 56..63)
XRT00 t8 u1 vss rppd w=2u l=1.38u b=0    $ top: 4 3/8 segments = 0.194 of R_T; 3/8 piece
XRT01 u1 u2 vss rppd w=2u l=4.13u b=0
XRT02 u2 u3 vss rppd w=2u l=4.13u b=0
XRT03 u3 u4 vss rppd w=2u l=4.13u b=0
XRT04 u4 vdd vss rppd w=2u l=4.13u b=0
Cw_t0 t0 vss 10f   $ estimated wire: each tap runs ~100 um of M2 to the four selectors
Cw_t1 t1 vss 10f
Cw_t2 t2 vss 10f
Cw_t3 t3 vss 10f
Cw_t4 t4 vss 10f
Cw_t5 t5 vss 10f
Cw_t6 t6 vss 10f
Cw_t7 t7 vss 10f
Cw_t8 t8 vss 10f
XCT0 t0 vss cap_cmim w=81.6u l=81.6u   $ tap reservoir, 10 pF (see the header)
XCT1 t1 vss cap_cmim w=81.6u l=81.6u
XCT2 t2 vss cap_cmim w=81.6u l=81.6u
XCT3 t3 vss cap_cmim w=81.6u l=81.6u
XCT4 t4 vss cap_cmim w=81.6u l=81.6u
XCT5 t5 vss cap_cmim w=81.6u l=81.6u
XCT6 t6 vss cap_cmim w=81.6u l=81.6u
XCT7 t7 vss cap_cmim w=81.6u l=81.6u
XCT8 t8 vss cap_cmim w=81.6u l=81.6u
XS0 c0_0 c0_1 c0_2 c0_3 c0_4 c0_5 t0 t1 t2 t3 t4 t5 t6 t7 t8 ref0 vdd vss refgen_sel
XS1 c1_0 c1_1 c1_2 c1_3 c1_4 c1_5 t0 t1 t2 t3 t4 t5 t6 t7 t8 ref1 vdd vss refgen_sel
XS2 c2_0 c2_1 c2_2 c2_3 c2_4 c2_5 t0 t1 t2 t3 t4 t5 t6 t7 t8 ref2 vdd vss refgen_sel
XS3 c3_0 c3_1 c3_2 c3_3 c3_4 c3_5 t0 t1 t2 t3 t4 t5 t6 t7 t8 ref3 vdd vss refgen_sel
.ends refgen
