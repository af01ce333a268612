* predrv_rep: replica predriver (quarter scale of predrv), input from the MUX's outb
* Ports: in pu0..pu5 pd0..pd5 gp0..gp6 gn0..gn6 vdd vss. in high -> rep high.
* Path: in -> I0 -> I1 -> b (= in, shared) -> per leg: gating gate -> inverter -> final inverter -> switch gate.
*   gp_i = NOT(z_i), z_i = NOT(x_i), x_i = NAND(b, pu_i): gp_i = NAND(in, pu_i) (low turns the pull-up on).
*   gn_i = NOT(w_i), w_i = NOT(y_i), y_i = NOR(b, not pd_i): gn_i = NOR(in, not pd_i) (high turns the pull-down on).
* The code is static: in the gating gate it drives a wide series device (footer / header, 3x the
* switching device, never toggles) and a minimum keeper that holds a disabled leg off (gp high, gn low).
* Gating sits at the smallest per-leg stage, so a disabled leg toggles only its gating gate's input.
* Leg 6 (base) uses the same cells with the code inputs tied on, so its delay matches the binary legs'.
* Matched paths (design review R7): pad rise = MUX out rising (P) + gp falling here (I0 N, I1 P, x N,
* z P, gp N); the replica's fall = outb falling (N) + gn rising (I0 P, I1 N, y P, w N, gn P). Each path
* has three NMOS- and three PMOS-driven stages, stage for stage the dual of the other, so a P/N strength
* shift over corners moves both alike. Sizes (gp side and gn side) set so that in -> gp falling equals
* in -> gn rising (and the turn-off edges) at tt; checked at ss and ff (datasheet).
* Sizes: final inverters 0.33 (gp, NMOS; PMOS 1.6x) and 0.75 (gn, PMOS; NMOS 0.5x) of the switch
* width; the inverter before at fanout 2.8 (gp side) and 3.3 (gn side); the gating gate at fanout
* 2.8/0.535 (gp side, PMOS:NMOS 1.14) and 2.5/0.65 (gn side). The gating gate is deliberately weak:
* its two factors (0.535, 0.65) and the gp side's PMOS:NMOS ratio set the pad's edge timing against
* the replica's at tt (both edges, benches/drv_skew.sp). Devices: multiples of 4 fingers (predrv_rep
* uses 1/4 as many of the same finger width); junctions given per width (kit's shared-drain values).
* Quarter scale: every device at 1/4 width (0.15 um minimum), except the input inverter, kept at
* full size so that the MUX's outb sees the same load as its out; a dummy inverter (3/4 of the
* next stage) gives that input inverter the main predriver's load and delay.
* Fixed sizing trim (design review R7, in place of a switched-load trim, which would need code
* ports): at exact quarter scale the replica's contribution reached the summing node 20..40 ps
* after the pad's (schematic, tt). So I1 is 2.5x, the gp-side leg cells 2.2x and the gn-side
* leg cells 2.0x the quarter of predrv's, and the gating gate keeps its full (un-weakened) quarter
* size; the dummy is reduced so that the input inverter's load still equals predrv's.
.subckt predrv_rep in pu0 pu1 pu2 pu3 pu4 pu5 pd0 pd1 pd2 pd3 pd4 pd5 gp0 gp1 gp2 gp3 gp4 gp5 gp6 gn0 gn1 gn2 gn3 gn4 gn5 gn6 vdd vss
* input chain: I0 (MUX load), I1 (fanout 3.5) drives b: 31.7 um of gating-gate inputs
XI0P in0b in vdd vdd sg13_lv_pmos w=4.80u l=0.13u ng=4 ad=0.9120p as=0.9120p pd=6.320u ps=6.320u   $ input stage: ~11 fF on the MUX output (mux4_ea sized for ~16 fF with its wire) (full size: equal load on out and outb)
XI0N in0b in vss vss sg13_lv_nmos w=2.80u l=0.13u ng=4 ad=0.5320p as=0.5320p pd=4.320u ps=4.320u
XD0P dmy in0b vdd vdd sg13_lv_pmos w=5.98u l=0.13u ng=4 ad=1.1362p as=1.1362p pd=7.500u ps=7.500u   $ dummy load, 3/4 of I1: the full-size input stage sees the main predriver's load
XD0N dmy in0b vss vss sg13_lv_nmos w=3.99u l=0.13u ng=4 ad=0.7581p as=0.7581p pd=5.510u ps=5.510u   $ dummy's output drives nothing but itself
XI1P b in0b vdd vdd sg13_lv_pmos w=9.97u l=0.13u ng=3 ad=1.8943p as=1.8943p pd=11.110u ps=11.110u   $ drives b (the 14 gating gates' inputs, ~41 fF)
XI1N b in0b vss vss sg13_lv_nmos w=6.65u l=0.13u ng=2 ad=1.2635p as=1.2635p pd=7.410u ps=7.410u
Cw_b b vss 1.25f   $ estimated wire, b spans the 14 legs' gating gates
* pull-down code complements (static)
XCP0 pdb0 pd0 vdd vdd sg13_lv_pmos w=0.30u l=0.13u ng=1 ad=0.0570p as=0.0570p pd=0.680u ps=0.680u   $ static code inverter, minimum
XCN0 pdb0 pd0 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.0285p as=0.0285p pd=0.530u ps=0.530u
XCP1 pdb1 pd1 vdd vdd sg13_lv_pmos w=0.30u l=0.13u ng=1 ad=0.0570p as=0.0570p pd=0.680u ps=0.680u   $ static code inverter, minimum
XCN1 pdb1 pd1 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.0285p as=0.0285p pd=0.530u ps=0.530u
XCP2 pdb2 pd2 vdd vdd sg13_lv_pmos w=0.30u l=0.13u ng=1 ad=0.0570p as=0.0570p pd=0.680u ps=0.680u   $ static code inverter, minimum
XCN2 pdb2 pd2 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.0285p as=0.0285p pd=0.530u ps=0.530u
XCP3 pdb3 pd3 vdd vdd sg13_lv_pmos w=0.30u l=0.13u ng=1 ad=0.0570p as=0.0570p pd=0.680u ps=0.680u   $ static code inverter, minimum
XCN3 pdb3 pd3 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.0285p as=0.0285p pd=0.530u ps=0.530u
XCP4 pdb4 pd4 vdd vdd sg13_lv_pmos w=0.30u l=0.13u ng=1 ad=0.0570p as=0.0570p pd=0.680u ps=0.680u   $ static code inverter, minimum
XCN4 pdb4 pd4 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.0285p as=0.0285p pd=0.530u ps=0.530u
XCP5 pdb5 pd5 vdd vdd sg13_lv_pmos w=0.30u l=0.13u ng=1 ad=0.0570p as=0.0570p pd=0.680u ps=0.680u   $ static code inverter, minimum
XCN5 pdb5 pd5 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.0285p as=0.0285p pd=0.530u ps=0.530u
* base leg (always enabled; code inputs tied on): switch PMOS 28.6 um, NMOS 8.6 um
XGN6 x6 b xf6 vss sg13_lv_nmos w=2.73u l=0.13u ng=1 ad=0.5187p as=0.5187p pd=3.110u ps=3.110u   $ NAND: x falls when b rises (gp on path)
XGF6 xf6 vdd vss vss sg13_lv_nmos w=8.19u l=0.13u ng=3 ad=1.5561p as=1.5561p pd=9.330u ps=9.330u   $ static footer (code), 3x: small stack penalty, never toggles
XGP6 x6 b vdd vdd sg13_lv_pmos w=3.11u l=0.13u ng=1 ad=0.5909p as=0.5909p pd=3.490u ps=3.490u   $ NAND: x rises (gp off path)
XGK6 x6 vdd vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.0285p as=0.0285p pd=0.530u ps=0.530u   $ keeper: holds x high (leg off) when disabled
XZP6 z6 x6 vdd vdd sg13_lv_pmos w=11.86u l=0.13u ng=3 ad=2.2534p as=2.2534p pd=13.000u ps=13.000u   $ fanout 2.8 to the final inverter
XZN6 z6 x6 vss vss sg13_lv_nmos w=7.42u l=0.13u ng=2 ad=1.4098p as=1.4098p pd=8.180u ps=8.180u
XFN6 gp6 z6 vss vss sg13_lv_nmos w=20.76u l=0.13u ng=6 ad=3.9444p as=3.9444p pd=23.040u ps=23.040u   $ pulls gp6 low: switch on (0.33 of the switch width)
XFP6 gp6 z6 vdd vdd sg13_lv_pmos w=33.22u l=0.13u ng=9 ad=6.3118p as=6.3118p pd=36.640u ps=36.640u   $ pulls gp6 high: switch off
XHP6 y6 b yh6 vdd sg13_lv_pmos w=1.56u l=0.13u ng=1 ad=0.2964p as=0.2964p pd=1.940u ps=1.940u   $ NOR: y rises when b falls (gn on path)
XHH6 yh6 vss vdd vdd sg13_lv_pmos w=4.68u l=0.13u ng=2 ad=0.8892p as=0.8892p pd=5.440u ps=5.440u   $ static header (code), 3x: small stack penalty, never toggles
XHN6 y6 b vss vss sg13_lv_nmos w=0.78u l=0.13u ng=1 ad=0.1482p as=0.1482p pd=1.160u ps=1.160u   $ NOR: y falls (gn off path)
XHK6 y6 vss vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.0285p as=0.0285p pd=0.530u ps=0.530u   $ keeper: holds y low (leg off) when disabled
XWP6 w6 y6 vdd vdd sg13_lv_pmos w=2.60u l=0.13u ng=1 ad=0.4940p as=0.4940p pd=2.980u ps=2.980u   $ fanout 3.3 to the final inverter
XWN6 w6 y6 vss vss sg13_lv_nmos w=3.25u l=0.13u ng=1 ad=0.6175p as=0.6175p pd=3.630u ps=3.630u
XEP6 gn6 w6 vdd vdd sg13_lv_pmos w=12.87u l=0.13u ng=4 ad=2.4453p as=2.4453p pd=14.390u ps=14.390u   $ pulls gn6 high: switch on (0.75 of the switch width)
XEN6 gn6 w6 vss vss sg13_lv_nmos w=6.44u l=0.13u ng=2 ad=1.2236p as=1.2236p pd=7.200u ps=7.200u   $ pulls gn6 low: switch off
Cw_gp6 gp6 vss 0.82f   $ estimated wire to the leg's switch
Cw_gn6 gn6 vss 0.42f   $ estimated wire to the leg's switch
* binary leg 0 (weight 1): switch PMOS 1.3 um, NMOS 0.4 um
XGN0 x0 b xf0 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.0285p as=0.0285p pd=0.530u ps=0.530u   $ NAND: x falls when b rises (gp on path)
XGF0 xf0 pu0 vss vss sg13_lv_nmos w=0.37u l=0.13u ng=1 ad=0.0703p as=0.0703p pd=0.750u ps=0.750u   $ static footer (code), 3x: small stack penalty, never toggles
XGP0 x0 b vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.0285p as=0.0285p pd=0.530u ps=0.530u   $ NAND: x rises (gp off path)
XGK0 x0 pu0 vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.0285p as=0.0285p pd=0.530u ps=0.530u   $ keeper: holds x high (leg off) when disabled
XZP0 z0 x0 vdd vdd sg13_lv_pmos w=0.54u l=0.13u ng=1 ad=0.1026p as=0.1026p pd=0.920u ps=0.920u   $ fanout 2.8 to the final inverter
XZN0 z0 x0 vss vss sg13_lv_nmos w=0.33u l=0.13u ng=1 ad=0.0627p as=0.0627p pd=0.710u ps=0.710u
XFN0 gp0 z0 vss vss sg13_lv_nmos w=0.94u l=0.13u ng=1 ad=0.1786p as=0.1786p pd=1.320u ps=1.320u   $ pulls gp0 low: switch on (0.33 of the switch width)
XFP0 gp0 z0 vdd vdd sg13_lv_pmos w=1.50u l=0.13u ng=1 ad=0.2850p as=0.2850p pd=1.880u ps=1.880u   $ pulls gp0 high: switch off
XHP0 y0 b yh0 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.0285p as=0.0285p pd=0.530u ps=0.530u   $ NOR: y rises when b falls (gn on path)
XHH0 yh0 pdb0 vdd vdd sg13_lv_pmos w=0.21u l=0.13u ng=1 ad=0.0399p as=0.0399p pd=0.590u ps=0.590u   $ static header (code), 3x: small stack penalty, never toggles
XHN0 y0 b vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.0285p as=0.0285p pd=0.530u ps=0.530u   $ NOR: y falls (gn off path)
XHK0 y0 pdb0 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.0285p as=0.0285p pd=0.530u ps=0.530u   $ keeper: holds y low (leg off) when disabled
XWP0 w0 y0 vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.0285p as=0.0285p pd=0.530u ps=0.530u   $ fanout 3.3 to the final inverter
XWN0 w0 y0 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.0285p as=0.0285p pd=0.530u ps=0.530u
XEP0 gn0 w0 vdd vdd sg13_lv_pmos w=0.58u l=0.13u ng=1 ad=0.1102p as=0.1102p pd=0.960u ps=0.960u   $ pulls gn0 high: switch on (0.75 of the switch width)
XEN0 gn0 w0 vss vss sg13_lv_nmos w=0.29u l=0.13u ng=1 ad=0.0551p as=0.0551p pd=0.670u ps=0.670u   $ pulls gn0 low: switch off
Cw_gp0 gp0 vss 0.28f   $ estimated wire to the leg's switch
Cw_gn0 gn0 vss 0.26f   $ estimated wire to the leg's switch
* binary leg 1 (weight 2): switch PMOS 2.6 um, NMOS 0.8 um
XGN1 x1 b xf1 vss sg13_lv_nmos w=0.25u l=0.13u ng=1 ad=0.0475p as=0.0475p pd=0.630u ps=0.630u   $ NAND: x falls when b rises (gp on path)
XGF1 xf1 pu1 vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.1406p as=0.1406p pd=1.120u ps=1.120u   $ static footer (code), 3x: small stack penalty, never toggles
XGP1 x1 b vdd vdd sg13_lv_pmos w=0.28u l=0.13u ng=1 ad=0.0532p as=0.0532p pd=0.660u ps=0.660u   $ NAND: x rises (gp off path)
XGK1 x1 pu1 vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.0285p as=0.0285p pd=0.530u ps=0.530u   $ keeper: holds x high (leg off) when disabled
XZP1 z1 x1 vdd vdd sg13_lv_pmos w=1.07u l=0.13u ng=1 ad=0.2033p as=0.2033p pd=1.450u ps=1.450u   $ fanout 2.8 to the final inverter
XZN1 z1 x1 vss vss sg13_lv_nmos w=0.67u l=0.13u ng=1 ad=0.1273p as=0.1273p pd=1.050u ps=1.050u
XFN1 gp1 z1 vss vss sg13_lv_nmos w=1.87u l=0.13u ng=1 ad=0.3553p as=0.3553p pd=2.250u ps=2.250u   $ pulls gp1 low: switch on (0.33 of the switch width)
XFP1 gp1 z1 vdd vdd sg13_lv_pmos w=2.99u l=0.13u ng=1 ad=0.5681p as=0.5681p pd=3.370u ps=3.370u   $ pulls gp1 high: switch off
XHP1 y1 b yh1 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.0285p as=0.0285p pd=0.530u ps=0.530u   $ NOR: y rises when b falls (gn on path)
XHH1 yh1 pdb1 vdd vdd sg13_lv_pmos w=0.42u l=0.13u ng=1 ad=0.0798p as=0.0798p pd=0.800u ps=0.800u   $ static header (code), 3x: small stack penalty, never toggles
XHN1 y1 b vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.0285p as=0.0285p pd=0.530u ps=0.530u   $ NOR: y falls (gn off path)
XHK1 y1 pdb1 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.0285p as=0.0285p pd=0.530u ps=0.530u   $ keeper: holds y low (leg off) when disabled
XWP1 w1 y1 vdd vdd sg13_lv_pmos w=0.23u l=0.13u ng=1 ad=0.0437p as=0.0437p pd=0.610u ps=0.610u   $ fanout 3.3 to the final inverter
XWN1 w1 y1 vss vss sg13_lv_nmos w=0.29u l=0.13u ng=1 ad=0.0551p as=0.0551p pd=0.670u ps=0.670u
XEP1 gn1 w1 vdd vdd sg13_lv_pmos w=1.16u l=0.13u ng=1 ad=0.2204p as=0.2204p pd=1.540u ps=1.540u   $ pulls gn1 high: switch on (0.75 of the switch width)
XEN1 gn1 w1 vss vss sg13_lv_nmos w=0.58u l=0.13u ng=1 ad=0.1102p as=0.1102p pd=0.960u ps=0.960u   $ pulls gn1 low: switch off
Cw_gp1 gp1 vss 0.30f   $ estimated wire to the leg's switch
Cw_gn1 gn1 vss 0.27f   $ estimated wire to the leg's switch
* binary leg 2 (weight 4): switch PMOS 5.2 um, NMOS 1.6 um
XGN2 x2 b xf2 vss sg13_lv_nmos w=0.49u l=0.13u ng=1 ad=0.0931p as=0.0931p pd=0.870u ps=0.870u   $ NAND: x falls when b rises (gp on path)
XGF2 xf2 pu2 vss vss sg13_lv_nmos w=1.47u l=0.13u ng=1 ad=0.2793p as=0.2793p pd=1.850u ps=1.850u   $ static footer (code), 3x: small stack penalty, never toggles
XGP2 x2 b vdd vdd sg13_lv_pmos w=0.56u l=0.13u ng=1 ad=0.1064p as=0.1064p pd=0.940u ps=0.940u   $ NAND: x rises (gp off path)
XGK2 x2 pu2 vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.0285p as=0.0285p pd=0.530u ps=0.530u   $ keeper: holds x high (leg off) when disabled
XZP2 z2 x2 vdd vdd sg13_lv_pmos w=2.14u l=0.13u ng=1 ad=0.4066p as=0.4066p pd=2.520u ps=2.520u   $ fanout 2.8 to the final inverter
XZN2 z2 x2 vss vss sg13_lv_nmos w=1.34u l=0.13u ng=1 ad=0.2546p as=0.2546p pd=1.720u ps=1.720u
XFN2 gp2 z2 vss vss sg13_lv_nmos w=3.74u l=0.13u ng=1 ad=0.7106p as=0.7106p pd=4.120u ps=4.120u   $ pulls gp2 low: switch on (0.33 of the switch width)
XFP2 gp2 z2 vdd vdd sg13_lv_pmos w=5.98u l=0.13u ng=2 ad=1.1362p as=1.1362p pd=6.740u ps=6.740u   $ pulls gp2 high: switch off
XHP2 y2 b yh2 vdd sg13_lv_pmos w=0.28u l=0.13u ng=1 ad=0.0532p as=0.0532p pd=0.660u ps=0.660u   $ NOR: y rises when b falls (gn on path)
XHH2 yh2 pdb2 vdd vdd sg13_lv_pmos w=0.85u l=0.13u ng=1 ad=0.1615p as=0.1615p pd=1.230u ps=1.230u   $ static header (code), 3x: small stack penalty, never toggles
XHN2 y2 b vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.0285p as=0.0285p pd=0.530u ps=0.530u   $ NOR: y falls (gn off path)
XHK2 y2 pdb2 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.0285p as=0.0285p pd=0.530u ps=0.530u   $ keeper: holds y low (leg off) when disabled
XWP2 w2 y2 vdd vdd sg13_lv_pmos w=0.47u l=0.13u ng=1 ad=0.0893p as=0.0893p pd=0.850u ps=0.850u   $ fanout 3.3 to the final inverter
XWN2 w2 y2 vss vss sg13_lv_nmos w=0.59u l=0.13u ng=1 ad=0.1121p as=0.1121p pd=0.970u ps=0.970u
XEP2 gn2 w2 vdd vdd sg13_lv_pmos w=2.33u l=0.13u ng=1 ad=0.4427p as=0.4427p pd=2.710u ps=2.710u   $ pulls gn2 high: switch on (0.75 of the switch width)
XEN2 gn2 w2 vss vss sg13_lv_nmos w=1.16u l=0.13u ng=1 ad=0.2204p as=0.2204p pd=1.540u ps=1.540u   $ pulls gn2 low: switch off
Cw_gp2 gp2 vss 0.35f   $ estimated wire to the leg's switch
Cw_gn2 gn2 vss 0.28f   $ estimated wire to the leg's switch
* binary leg 3 (weight 8): switch PMOS 10.3 um, NMOS 3.1 um
XGN3 x3 b xf3 vss sg13_lv_nmos w=0.98u l=0.13u ng=1 ad=0.1862p as=0.1862p pd=1.360u ps=1.360u   $ NAND: x falls when b rises (gp on path)
XGF3 xf3 pu3 vss vss sg13_lv_nmos w=2.95u l=0.13u ng=1 ad=0.5605p as=0.5605p pd=3.330u ps=3.330u   $ static footer (code), 3x: small stack penalty, never toggles
XGP3 x3 b vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=0.2128p as=0.2128p pd=1.500u ps=1.500u   $ NAND: x rises (gp off path)
XGK3 x3 pu3 vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.0285p as=0.0285p pd=0.530u ps=0.530u   $ keeper: holds x high (leg off) when disabled
XZP3 z3 x3 vdd vdd sg13_lv_pmos w=4.27u l=0.13u ng=2 ad=0.8113p as=0.8113p pd=5.030u ps=5.030u   $ fanout 2.8 to the final inverter
XZN3 z3 x3 vss vss sg13_lv_nmos w=2.67u l=0.13u ng=1 ad=0.5073p as=0.5073p pd=3.050u ps=3.050u
XFN3 gp3 z3 vss vss sg13_lv_nmos w=7.48u l=0.13u ng=2 ad=1.4212p as=1.4212p pd=8.240u ps=8.240u   $ pulls gp3 low: switch on (0.33 of the switch width)
XFP3 gp3 z3 vdd vdd sg13_lv_pmos w=11.96u l=0.13u ng=3 ad=2.2724p as=2.2724p pd=13.100u ps=13.100u   $ pulls gp3 high: switch off
XHP3 y3 b yh3 vdd sg13_lv_pmos w=0.56u l=0.13u ng=1 ad=0.1064p as=0.1064p pd=0.940u ps=0.940u   $ NOR: y rises when b falls (gn on path)
XHH3 yh3 pdb3 vdd vdd sg13_lv_pmos w=1.69u l=0.13u ng=1 ad=0.3211p as=0.3211p pd=2.070u ps=2.070u   $ static header (code), 3x: small stack penalty, never toggles
XHN3 y3 b vss vss sg13_lv_nmos w=0.28u l=0.13u ng=1 ad=0.0532p as=0.0532p pd=0.660u ps=0.660u   $ NOR: y falls (gn off path)
XHK3 y3 pdb3 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.0285p as=0.0285p pd=0.530u ps=0.530u   $ keeper: holds y low (leg off) when disabled
XWP3 w3 y3 vdd vdd sg13_lv_pmos w=0.94u l=0.13u ng=1 ad=0.1786p as=0.1786p pd=1.320u ps=1.320u   $ fanout 3.3 to the final inverter
XWN3 w3 y3 vss vss sg13_lv_nmos w=1.17u l=0.13u ng=1 ad=0.2223p as=0.2223p pd=1.550u ps=1.550u
XEP3 gn3 w3 vdd vdd sg13_lv_pmos w=4.63u l=0.13u ng=2 ad=0.8797p as=0.8797p pd=5.390u ps=5.390u   $ pulls gn3 high: switch on (0.75 of the switch width)
XEN3 gn3 w3 vss vss sg13_lv_nmos w=2.32u l=0.13u ng=1 ad=0.4408p as=0.4408p pd=2.700u ps=2.700u   $ pulls gn3 low: switch off
Cw_gp3 gp3 vss 0.46f   $ estimated wire to the leg's switch
Cw_gn3 gn3 vss 0.31f   $ estimated wire to the leg's switch
* binary leg 4 (weight 16): switch PMOS 20.6 um, NMOS 6.2 um
XGN4 x4 b xf4 vss sg13_lv_nmos w=1.97u l=0.13u ng=1 ad=0.3743p as=0.3743p pd=2.350u ps=2.350u   $ NAND: x falls when b rises (gp on path)
XGF4 xf4 pu4 vss vss sg13_lv_nmos w=5.90u l=0.13u ng=2 ad=1.1210p as=1.1210p pd=6.660u ps=6.660u   $ static footer (code), 3x: small stack penalty, never toggles
XGP4 x4 b vdd vdd sg13_lv_pmos w=2.24u l=0.13u ng=1 ad=0.4256p as=0.4256p pd=2.620u ps=2.620u   $ NAND: x rises (gp off path)
XGK4 x4 pu4 vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.0285p as=0.0285p pd=0.530u ps=0.530u   $ keeper: holds x high (leg off) when disabled
XZP4 z4 x4 vdd vdd sg13_lv_pmos w=8.54u l=0.13u ng=3 ad=1.6226p as=1.6226p pd=9.680u ps=9.680u   $ fanout 2.8 to the final inverter
XZN4 z4 x4 vss vss sg13_lv_nmos w=5.34u l=0.13u ng=2 ad=1.0146p as=1.0146p pd=6.100u ps=6.100u
XFN4 gp4 z4 vss vss sg13_lv_nmos w=14.95u l=0.13u ng=4 ad=2.8405p as=2.8405p pd=16.470u ps=16.470u   $ pulls gp4 low: switch on (0.33 of the switch width)
XFP4 gp4 z4 vdd vdd sg13_lv_pmos w=23.92u l=0.13u ng=6 ad=4.5448p as=4.5448p pd=26.200u ps=26.200u   $ pulls gp4 high: switch off
XHP4 y4 b yh4 vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=0.2128p as=0.2128p pd=1.500u ps=1.500u   $ NOR: y rises when b falls (gn on path)
XHH4 yh4 pdb4 vdd vdd sg13_lv_pmos w=3.37u l=0.13u ng=1 ad=0.6403p as=0.6403p pd=3.750u ps=3.750u   $ static header (code), 3x: small stack penalty, never toggles
XHN4 y4 b vss vss sg13_lv_nmos w=0.56u l=0.13u ng=1 ad=0.1064p as=0.1064p pd=0.940u ps=0.940u   $ NOR: y falls (gn off path)
XHK4 y4 pdb4 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.0285p as=0.0285p pd=0.530u ps=0.530u   $ keeper: holds y low (leg off) when disabled
XWP4 w4 y4 vdd vdd sg13_lv_pmos w=1.87u l=0.13u ng=1 ad=0.3553p as=0.3553p pd=2.250u ps=2.250u   $ fanout 3.3 to the final inverter
XWN4 w4 y4 vss vss sg13_lv_nmos w=2.34u l=0.13u ng=1 ad=0.4446p as=0.4446p pd=2.720u ps=2.720u
XEP4 gn4 w4 vdd vdd sg13_lv_pmos w=9.27u l=0.13u ng=3 ad=1.7613p as=1.7613p pd=10.410u ps=10.410u   $ pulls gn4 high: switch on (0.75 of the switch width)
XEN4 gn4 w4 vss vss sg13_lv_nmos w=4.63u l=0.13u ng=2 ad=0.8797p as=0.8797p pd=5.390u ps=5.390u   $ pulls gn4 low: switch off
Cw_gp4 gp4 vss 0.66f   $ estimated wire to the leg's switch
Cw_gn4 gn4 vss 0.37f   $ estimated wire to the leg's switch
* binary leg 5 (weight 32): switch PMOS 41.2 um, NMOS 12.4 um
XGN5 x5 b xf5 vss sg13_lv_nmos w=3.93u l=0.13u ng=1 ad=0.7467p as=0.7467p pd=4.310u ps=4.310u   $ NAND: x falls when b rises (gp on path)
XGF5 xf5 pu5 vss vss sg13_lv_nmos w=11.79u l=0.13u ng=3 ad=2.2401p as=2.2401p pd=12.930u ps=12.930u   $ static footer (code), 3x: small stack penalty, never toggles
XGP5 x5 b vdd vdd sg13_lv_pmos w=4.48u l=0.13u ng=2 ad=0.8512p as=0.8512p pd=5.240u ps=5.240u   $ NAND: x rises (gp off path)
XGK5 x5 pu5 vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.0285p as=0.0285p pd=0.530u ps=0.530u   $ keeper: holds x high (leg off) when disabled
XZP5 z5 x5 vdd vdd sg13_lv_pmos w=17.08u l=0.13u ng=5 ad=3.2452p as=3.2452p pd=18.980u ps=18.980u   $ fanout 2.8 to the final inverter
XZN5 z5 x5 vss vss sg13_lv_nmos w=10.68u l=0.13u ng=3 ad=2.0292p as=2.0292p pd=11.820u ps=11.820u
XFN5 gp5 z5 vss vss sg13_lv_nmos w=29.90u l=0.13u ng=8 ad=5.6810p as=5.6810p pd=32.940u ps=32.940u   $ pulls gp5 low: switch on (0.33 of the switch width)
XFP5 gp5 z5 vdd vdd sg13_lv_pmos w=47.83u l=0.13u ng=12 ad=9.0877p as=9.0877p pd=52.390u ps=52.390u   $ pulls gp5 high: switch off
XHP5 y5 b yh5 vdd sg13_lv_pmos w=2.25u l=0.13u ng=1 ad=0.4275p as=0.4275p pd=2.630u ps=2.630u   $ NOR: y rises when b falls (gn on path)
XHH5 yh5 pdb5 vdd vdd sg13_lv_pmos w=6.74u l=0.13u ng=2 ad=1.2806p as=1.2806p pd=7.500u ps=7.500u   $ static header (code), 3x: small stack penalty, never toggles
XHN5 y5 b vss vss sg13_lv_nmos w=1.12u l=0.13u ng=1 ad=0.2128p as=0.2128p pd=1.500u ps=1.500u   $ NOR: y falls (gn off path)
XHK5 y5 pdb5 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.0285p as=0.0285p pd=0.530u ps=0.530u   $ keeper: holds y low (leg off) when disabled
XWP5 w5 y5 vdd vdd sg13_lv_pmos w=3.75u l=0.13u ng=1 ad=0.7125p as=0.7125p pd=4.130u ps=4.130u   $ fanout 3.3 to the final inverter
XWN5 w5 y5 vss vss sg13_lv_nmos w=4.68u l=0.13u ng=2 ad=0.8892p as=0.8892p pd=5.440u ps=5.440u
XEP5 gn5 w5 vdd vdd sg13_lv_pmos w=18.54u l=0.13u ng=5 ad=3.5226p as=3.5226p pd=20.440u ps=20.440u   $ pulls gn5 high: switch on (0.75 of the switch width)
XEN5 gn5 w5 vss vss sg13_lv_nmos w=9.27u l=0.13u ng=3 ad=1.7613p as=1.7613p pd=10.410u ps=10.410u   $ pulls gn5 low: switch off
Cw_gp5 gp5 vss 1.07f   $ estimated wire to the leg's switch
Cw_gn5 gn5 vss 0.50f   $ estimated wire to the leg's switch
.ends predrv_rep
