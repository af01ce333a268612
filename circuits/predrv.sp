* predrv: gating and taper from the MUX output to drv_sst's switch gates
* Ports: in pu0..pu5 pd0..pd5 gp0..gp6 gn0..gn6 vdd vss. in high -> pad high.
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
.subckt predrv in pu0 pu1 pu2 pu3 pu4 pu5 pd0 pd1 pd2 pd3 pd4 pd5 gp0 gp1 gp2 gp3 gp4 gp5 gp6 gn0 gn1 gn2 gn3 gn4 gn5 gn6 vdd vss
* input chain: I0 (MUX load), I1 (fanout 3.5) drives b: 38.2 um of gating-gate inputs
XI0P in0b in vdd vdd sg13_lv_pmos w=4.80u l=0.13u ng=4 ad=0.9120p as=0.9120p pd=6.320u ps=6.320u   $ input stage: ~11 fF on the MUX output (mux4_ea sized for ~16 fF with its wire)
XI0N in0b in vss vss sg13_lv_nmos w=2.80u l=0.13u ng=4 ad=0.5320p as=0.5320p pd=4.320u ps=4.320u
XI1P b in0b vdd vdd sg13_lv_pmos w=15.96u l=0.13u ng=4 ad=3.0324p as=3.0324p pd=17.480u ps=17.480u   $ drives b (the 14 gating gates' inputs, ~50 fF)
XI1N b in0b vss vss sg13_lv_nmos w=10.64u l=0.13u ng=4 ad=2.0216p as=2.0216p pd=12.160u ps=12.160u
Cw_b b vss 5.00f   $ estimated wire, b spans the 14 legs' gating gates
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
* base leg (always enabled; code inputs tied on): switch PMOS 114.4 um, NMOS 34.3 um
XGN6 x6 b xf6 vss sg13_lv_nmos w=2.66u l=0.13u ng=4 ad=0.5054p as=0.5054p pd=4.180u ps=4.180u   $ NAND: x falls when b rises (gp on path)
XGF6 xf6 vdd vss vss sg13_lv_nmos w=7.97u l=0.13u ng=4 ad=1.5143p as=1.5143p pd=9.490u ps=9.490u   $ static footer (code), 3x: small stack penalty, never toggles
XGP6 x6 b vdd vdd sg13_lv_pmos w=3.03u l=0.13u ng=4 ad=0.5757p as=0.5757p pd=4.550u ps=4.550u   $ NAND: x rises (gp off path)
XGK6 x6 vdd vdd vdd sg13_lv_pmos w=0.60u l=0.13u ng=4 ad=0.1140p as=0.1140p pd=2.120u ps=2.120u   $ keeper: holds x high (leg off) when disabled
XZP6 z6 x6 vdd vdd sg13_lv_pmos w=21.57u l=0.13u ng=8 ad=4.0983p as=4.0983p pd=24.610u ps=24.610u   $ fanout 2.8 to the final inverter
XZN6 z6 x6 vss vss sg13_lv_nmos w=13.48u l=0.13u ng=4 ad=2.5612p as=2.5612p pd=15.000u ps=15.000u
XFN6 gp6 z6 vss vss sg13_lv_nmos w=37.75u l=0.13u ng=12 ad=7.1725p as=7.1725p pd=42.310u ps=42.310u   $ pulls gp6 low: switch on (0.33 of the switch width)
XFP6 gp6 z6 vdd vdd sg13_lv_pmos w=60.40u l=0.13u ng=16 ad=11.4760p as=11.4760p pd=66.480u ps=66.480u   $ pulls gp6 high: switch off
XHP6 y6 b yh6 vdd sg13_lv_pmos w=2.03u l=0.13u ng=4 ad=0.3857p as=0.3857p pd=3.550u ps=3.550u   $ NOR: y rises when b falls (gn on path)
XHH6 yh6 vss vdd vdd sg13_lv_pmos w=6.08u l=0.13u ng=4 ad=1.1552p as=1.1552p pd=7.600u ps=7.600u   $ static header (code), 3x: small stack penalty, never toggles
XHN6 y6 b vss vss sg13_lv_nmos w=1.01u l=0.13u ng=4 ad=0.1919p as=0.1919p pd=2.530u ps=2.530u   $ NOR: y falls (gn off path)
XHK6 y6 vss vss vss sg13_lv_nmos w=0.60u l=0.13u ng=4 ad=0.1140p as=0.1140p pd=2.120u ps=2.120u   $ keeper: holds y low (leg off) when disabled
XWP6 w6 y6 vdd vdd sg13_lv_pmos w=5.20u l=0.13u ng=4 ad=0.9880p as=0.9880p pd=6.720u ps=6.720u   $ fanout 3.3 to the final inverter
XWN6 w6 y6 vss vss sg13_lv_nmos w=6.50u l=0.13u ng=4 ad=1.2350p as=1.2350p pd=8.020u ps=8.020u
XEP6 gn6 w6 vdd vdd sg13_lv_pmos w=25.74u l=0.13u ng=8 ad=4.8906p as=4.8906p pd=28.780u ps=28.780u   $ pulls gn6 high: switch on (0.75 of the switch width)
XEN6 gn6 w6 vss vss sg13_lv_nmos w=12.87u l=0.13u ng=4 ad=2.4453p as=2.4453p pd=14.390u ps=14.390u   $ pulls gn6 low: switch off
Cw_gp6 gp6 vss 3.29f   $ estimated wire to the leg's switch
Cw_gn6 gn6 vss 1.69f   $ estimated wire to the leg's switch
* binary leg 0 (weight 1): switch PMOS 5.2 um, NMOS 1.6 um
XGN0 x0 b xf0 vss sg13_lv_nmos w=0.60u l=0.13u ng=4 ad=0.1140p as=0.1140p pd=2.120u ps=2.120u   $ NAND: x falls when b rises (gp on path)
XGF0 xf0 pu0 vss vss sg13_lv_nmos w=0.60u l=0.13u ng=4 ad=0.1140p as=0.1140p pd=2.120u ps=2.120u   $ static footer (code), 3x: small stack penalty, never toggles
XGP0 x0 b vdd vdd sg13_lv_pmos w=0.60u l=0.13u ng=4 ad=0.1140p as=0.1140p pd=2.120u ps=2.120u   $ NAND: x rises (gp off path)
XGK0 x0 pu0 vdd vdd sg13_lv_pmos w=0.60u l=0.13u ng=4 ad=0.1140p as=0.1140p pd=2.120u ps=2.120u   $ keeper: holds x high (leg off) when disabled
XZP0 z0 x0 vdd vdd sg13_lv_pmos w=0.97u l=0.13u ng=4 ad=0.1843p as=0.1843p pd=2.490u ps=2.490u   $ fanout 2.8 to the final inverter
XZN0 z0 x0 vss vss sg13_lv_nmos w=0.61u l=0.13u ng=4 ad=0.1159p as=0.1159p pd=2.130u ps=2.130u
XFN0 gp0 z0 vss vss sg13_lv_nmos w=1.70u l=0.13u ng=4 ad=0.3230p as=0.3230p pd=3.220u ps=3.220u   $ pulls gp0 low: switch on (0.33 of the switch width)
XFP0 gp0 z0 vdd vdd sg13_lv_pmos w=2.72u l=0.13u ng=4 ad=0.5168p as=0.5168p pd=4.240u ps=4.240u   $ pulls gp0 high: switch off
XHP0 y0 b yh0 vdd sg13_lv_pmos w=0.60u l=0.13u ng=4 ad=0.1140p as=0.1140p pd=2.120u ps=2.120u   $ NOR: y rises when b falls (gn on path)
XHH0 yh0 pdb0 vdd vdd sg13_lv_pmos w=0.60u l=0.13u ng=4 ad=0.1140p as=0.1140p pd=2.120u ps=2.120u   $ static header (code), 3x: small stack penalty, never toggles
XHN0 y0 b vss vss sg13_lv_nmos w=0.60u l=0.13u ng=4 ad=0.1140p as=0.1140p pd=2.120u ps=2.120u   $ NOR: y falls (gn off path)
XHK0 y0 pdb0 vss vss sg13_lv_nmos w=0.60u l=0.13u ng=4 ad=0.1140p as=0.1140p pd=2.120u ps=2.120u   $ keeper: holds y low (leg off) when disabled
XWP0 w0 y0 vdd vdd sg13_lv_pmos w=0.60u l=0.13u ng=4 ad=0.1140p as=0.1140p pd=2.120u ps=2.120u   $ fanout 3.3 to the final inverter
XWN0 w0 y0 vss vss sg13_lv_nmos w=0.60u l=0.13u ng=4 ad=0.1140p as=0.1140p pd=2.120u ps=2.120u
XEP0 gn0 w0 vdd vdd sg13_lv_pmos w=1.17u l=0.13u ng=4 ad=0.2223p as=0.2223p pd=2.690u ps=2.690u   $ pulls gn0 high: switch on (0.75 of the switch width)
XEN0 gn0 w0 vss vss sg13_lv_nmos w=0.60u l=0.13u ng=4 ad=0.1140p as=0.1140p pd=2.120u ps=2.120u   $ pulls gn0 low: switch off
Cw_gp0 gp0 vss 1.10f   $ estimated wire to the leg's switch
Cw_gn0 gn0 vss 1.03f   $ estimated wire to the leg's switch
* binary leg 1 (weight 2): switch PMOS 10.3 um, NMOS 3.1 um
XGN1 x1 b xf1 vss sg13_lv_nmos w=0.60u l=0.13u ng=4 ad=0.1140p as=0.1140p pd=2.120u ps=2.120u   $ NAND: x falls when b rises (gp on path)
XGF1 xf1 pu1 vss vss sg13_lv_nmos w=0.72u l=0.13u ng=4 ad=0.1368p as=0.1368p pd=2.240u ps=2.240u   $ static footer (code), 3x: small stack penalty, never toggles
XGP1 x1 b vdd vdd sg13_lv_pmos w=0.60u l=0.13u ng=4 ad=0.1140p as=0.1140p pd=2.120u ps=2.120u   $ NAND: x rises (gp off path)
XGK1 x1 pu1 vdd vdd sg13_lv_pmos w=0.60u l=0.13u ng=4 ad=0.1140p as=0.1140p pd=2.120u ps=2.120u   $ keeper: holds x high (leg off) when disabled
XZP1 z1 x1 vdd vdd sg13_lv_pmos w=1.94u l=0.13u ng=4 ad=0.3686p as=0.3686p pd=3.460u ps=3.460u   $ fanout 2.8 to the final inverter
XZN1 z1 x1 vss vss sg13_lv_nmos w=1.21u l=0.13u ng=4 ad=0.2299p as=0.2299p pd=2.730u ps=2.730u
XFN1 gp1 z1 vss vss sg13_lv_nmos w=3.39u l=0.13u ng=4 ad=0.6441p as=0.6441p pd=4.910u ps=4.910u   $ pulls gp1 low: switch on (0.33 of the switch width)
XFP1 gp1 z1 vdd vdd sg13_lv_pmos w=5.43u l=0.13u ng=4 ad=1.0317p as=1.0317p pd=6.950u ps=6.950u   $ pulls gp1 high: switch off
XHP1 y1 b yh1 vdd sg13_lv_pmos w=0.60u l=0.13u ng=4 ad=0.1140p as=0.1140p pd=2.120u ps=2.120u   $ NOR: y rises when b falls (gn on path)
XHH1 yh1 pdb1 vdd vdd sg13_lv_pmos w=0.60u l=0.13u ng=4 ad=0.1140p as=0.1140p pd=2.120u ps=2.120u   $ static header (code), 3x: small stack penalty, never toggles
XHN1 y1 b vss vss sg13_lv_nmos w=0.60u l=0.13u ng=4 ad=0.1140p as=0.1140p pd=2.120u ps=2.120u   $ NOR: y falls (gn off path)
XHK1 y1 pdb1 vss vss sg13_lv_nmos w=0.60u l=0.13u ng=4 ad=0.1140p as=0.1140p pd=2.120u ps=2.120u   $ keeper: holds y low (leg off) when disabled
XWP1 w1 y1 vdd vdd sg13_lv_pmos w=0.60u l=0.13u ng=4 ad=0.1140p as=0.1140p pd=2.120u ps=2.120u   $ fanout 3.3 to the final inverter
XWN1 w1 y1 vss vss sg13_lv_nmos w=0.60u l=0.13u ng=4 ad=0.1140p as=0.1140p pd=2.120u ps=2.120u
XEP1 gn1 w1 vdd vdd sg13_lv_pmos w=2.31u l=0.13u ng=4 ad=0.4389p as=0.4389p pd=3.830u ps=3.830u   $ pulls gn1 high: switch on (0.75 of the switch width)
XEN1 gn1 w1 vss vss sg13_lv_nmos w=1.16u l=0.13u ng=4 ad=0.2204p as=0.2204p pd=2.680u ps=2.680u   $ pulls gn1 low: switch off
Cw_gp1 gp1 vss 1.21f   $ estimated wire to the leg's switch
Cw_gn1 gn1 vss 1.06f   $ estimated wire to the leg's switch
* binary leg 2 (weight 4): switch PMOS 20.6 um, NMOS 6.2 um
XGN2 x2 b xf2 vss sg13_lv_nmos w=0.60u l=0.13u ng=4 ad=0.1140p as=0.1140p pd=2.120u ps=2.120u   $ NAND: x falls when b rises (gp on path)
XGF2 xf2 pu2 vss vss sg13_lv_nmos w=1.43u l=0.13u ng=4 ad=0.2717p as=0.2717p pd=2.950u ps=2.950u   $ static footer (code), 3x: small stack penalty, never toggles
XGP2 x2 b vdd vdd sg13_lv_pmos w=0.60u l=0.13u ng=4 ad=0.1140p as=0.1140p pd=2.120u ps=2.120u   $ NAND: x rises (gp off path)
XGK2 x2 pu2 vdd vdd sg13_lv_pmos w=0.60u l=0.13u ng=4 ad=0.1140p as=0.1140p pd=2.120u ps=2.120u   $ keeper: holds x high (leg off) when disabled
XZP2 z2 x2 vdd vdd sg13_lv_pmos w=3.88u l=0.13u ng=4 ad=0.7372p as=0.7372p pd=5.400u ps=5.400u   $ fanout 2.8 to the final inverter
XZN2 z2 x2 vss vss sg13_lv_nmos w=2.43u l=0.13u ng=4 ad=0.4617p as=0.4617p pd=3.950u ps=3.950u
XFN2 gp2 z2 vss vss sg13_lv_nmos w=6.80u l=0.13u ng=4 ad=1.2920p as=1.2920p pd=8.320u ps=8.320u   $ pulls gp2 low: switch on (0.33 of the switch width)
XFP2 gp2 z2 vdd vdd sg13_lv_pmos w=10.88u l=0.13u ng=4 ad=2.0672p as=2.0672p pd=12.400u ps=12.400u   $ pulls gp2 high: switch off
XHP2 y2 b yh2 vdd sg13_lv_pmos w=0.60u l=0.13u ng=4 ad=0.1140p as=0.1140p pd=2.120u ps=2.120u   $ NOR: y rises when b falls (gn on path)
XHH2 yh2 pdb2 vdd vdd sg13_lv_pmos w=1.10u l=0.13u ng=4 ad=0.2090p as=0.2090p pd=2.620u ps=2.620u   $ static header (code), 3x: small stack penalty, never toggles
XHN2 y2 b vss vss sg13_lv_nmos w=0.60u l=0.13u ng=4 ad=0.1140p as=0.1140p pd=2.120u ps=2.120u   $ NOR: y falls (gn off path)
XHK2 y2 pdb2 vss vss sg13_lv_nmos w=0.60u l=0.13u ng=4 ad=0.1140p as=0.1140p pd=2.120u ps=2.120u   $ keeper: holds y low (leg off) when disabled
XWP2 w2 y2 vdd vdd sg13_lv_pmos w=0.94u l=0.13u ng=4 ad=0.1786p as=0.1786p pd=2.460u ps=2.460u   $ fanout 3.3 to the final inverter
XWN2 w2 y2 vss vss sg13_lv_nmos w=1.17u l=0.13u ng=4 ad=0.2223p as=0.2223p pd=2.690u ps=2.690u
XEP2 gn2 w2 vdd vdd sg13_lv_pmos w=4.65u l=0.13u ng=4 ad=0.8835p as=0.8835p pd=6.170u ps=6.170u   $ pulls gn2 high: switch on (0.75 of the switch width)
XEN2 gn2 w2 vss vss sg13_lv_nmos w=2.33u l=0.13u ng=4 ad=0.4427p as=0.4427p pd=3.850u ps=3.850u   $ pulls gn2 low: switch off
Cw_gp2 gp2 vss 1.41f   $ estimated wire to the leg's switch
Cw_gn2 gn2 vss 1.12f   $ estimated wire to the leg's switch
* binary leg 3 (weight 8): switch PMOS 41.2 um, NMOS 12.4 um
XGN3 x3 b xf3 vss sg13_lv_nmos w=0.96u l=0.13u ng=4 ad=0.1824p as=0.1824p pd=2.480u ps=2.480u   $ NAND: x falls when b rises (gp on path)
XGF3 xf3 pu3 vss vss sg13_lv_nmos w=2.87u l=0.13u ng=4 ad=0.5453p as=0.5453p pd=4.390u ps=4.390u   $ static footer (code), 3x: small stack penalty, never toggles
XGP3 x3 b vdd vdd sg13_lv_pmos w=1.09u l=0.13u ng=4 ad=0.2071p as=0.2071p pd=2.610u ps=2.610u   $ NAND: x rises (gp off path)
XGK3 x3 pu3 vdd vdd sg13_lv_pmos w=0.60u l=0.13u ng=4 ad=0.1140p as=0.1140p pd=2.120u ps=2.120u   $ keeper: holds x high (leg off) when disabled
XZP3 z3 x3 vdd vdd sg13_lv_pmos w=7.77u l=0.13u ng=4 ad=1.4763p as=1.4763p pd=9.290u ps=9.290u   $ fanout 2.8 to the final inverter
XZN3 z3 x3 vss vss sg13_lv_nmos w=4.86u l=0.13u ng=4 ad=0.9234p as=0.9234p pd=6.380u ps=6.380u
XFN3 gp3 z3 vss vss sg13_lv_nmos w=13.60u l=0.13u ng=4 ad=2.5840p as=2.5840p pd=15.120u ps=15.120u   $ pulls gp3 low: switch on (0.33 of the switch width)
XFP3 gp3 z3 vdd vdd sg13_lv_pmos w=21.75u l=0.13u ng=8 ad=4.1325p as=4.1325p pd=24.790u ps=24.790u   $ pulls gp3 high: switch off
XHP3 y3 b yh3 vdd sg13_lv_pmos w=0.73u l=0.13u ng=4 ad=0.1387p as=0.1387p pd=2.250u ps=2.250u   $ NOR: y rises when b falls (gn on path)
XHH3 yh3 pdb3 vdd vdd sg13_lv_pmos w=2.19u l=0.13u ng=4 ad=0.4161p as=0.4161p pd=3.710u ps=3.710u   $ static header (code), 3x: small stack penalty, never toggles
XHN3 y3 b vss vss sg13_lv_nmos w=0.60u l=0.13u ng=4 ad=0.1140p as=0.1140p pd=2.120u ps=2.120u   $ NOR: y falls (gn off path)
XHK3 y3 pdb3 vss vss sg13_lv_nmos w=0.60u l=0.13u ng=4 ad=0.1140p as=0.1140p pd=2.120u ps=2.120u   $ keeper: holds y low (leg off) when disabled
XWP3 w3 y3 vdd vdd sg13_lv_pmos w=1.87u l=0.13u ng=4 ad=0.3553p as=0.3553p pd=3.390u ps=3.390u   $ fanout 3.3 to the final inverter
XWN3 w3 y3 vss vss sg13_lv_nmos w=2.34u l=0.13u ng=4 ad=0.4446p as=0.4446p pd=3.860u ps=3.860u
XEP3 gn3 w3 vdd vdd sg13_lv_pmos w=9.27u l=0.13u ng=4 ad=1.7613p as=1.7613p pd=10.790u ps=10.790u   $ pulls gn3 high: switch on (0.75 of the switch width)
XEN3 gn3 w3 vss vss sg13_lv_nmos w=4.63u l=0.13u ng=4 ad=0.8797p as=0.8797p pd=6.150u ps=6.150u   $ pulls gn3 low: switch off
Cw_gp3 gp3 vss 1.82f   $ estimated wire to the leg's switch
Cw_gn3 gn3 vss 1.25f   $ estimated wire to the leg's switch
* binary leg 4 (weight 16): switch PMOS 82.4 um, NMOS 24.7 um
XGN4 x4 b xf4 vss sg13_lv_nmos w=1.91u l=0.13u ng=4 ad=0.3629p as=0.3629p pd=3.430u ps=3.430u   $ NAND: x falls when b rises (gp on path)
XGF4 xf4 pu4 vss vss sg13_lv_nmos w=5.74u l=0.13u ng=4 ad=1.0906p as=1.0906p pd=7.260u ps=7.260u   $ static footer (code), 3x: small stack penalty, never toggles
XGP4 x4 b vdd vdd sg13_lv_pmos w=2.18u l=0.13u ng=4 ad=0.4142p as=0.4142p pd=3.700u ps=3.700u   $ NAND: x rises (gp off path)
XGK4 x4 pu4 vdd vdd sg13_lv_pmos w=0.60u l=0.13u ng=4 ad=0.1140p as=0.1140p pd=2.120u ps=2.120u   $ keeper: holds x high (leg off) when disabled
XZP4 z4 x4 vdd vdd sg13_lv_pmos w=15.53u l=0.13u ng=4 ad=2.9507p as=2.9507p pd=17.050u ps=17.050u   $ fanout 2.8 to the final inverter
XZN4 z4 x4 vss vss sg13_lv_nmos w=9.71u l=0.13u ng=4 ad=1.8449p as=1.8449p pd=11.230u ps=11.230u
XFN4 gp4 z4 vss vss sg13_lv_nmos w=27.18u l=0.13u ng=8 ad=5.1642p as=5.1642p pd=30.220u ps=30.220u   $ pulls gp4 low: switch on (0.33 of the switch width)
XFP4 gp4 z4 vdd vdd sg13_lv_pmos w=43.49u l=0.13u ng=12 ad=8.2631p as=8.2631p pd=48.050u ps=48.050u   $ pulls gp4 high: switch off
XHP4 y4 b yh4 vdd sg13_lv_pmos w=1.46u l=0.13u ng=4 ad=0.2774p as=0.2774p pd=2.980u ps=2.980u   $ NOR: y rises when b falls (gn on path)
XHH4 yh4 pdb4 vdd vdd sg13_lv_pmos w=4.38u l=0.13u ng=4 ad=0.8322p as=0.8322p pd=5.900u ps=5.900u   $ static header (code), 3x: small stack penalty, never toggles
XHN4 y4 b vss vss sg13_lv_nmos w=0.73u l=0.13u ng=4 ad=0.1387p as=0.1387p pd=2.250u ps=2.250u   $ NOR: y falls (gn off path)
XHK4 y4 pdb4 vss vss sg13_lv_nmos w=0.60u l=0.13u ng=4 ad=0.1140p as=0.1140p pd=2.120u ps=2.120u   $ keeper: holds y low (leg off) when disabled
XWP4 w4 y4 vdd vdd sg13_lv_pmos w=3.75u l=0.13u ng=4 ad=0.7125p as=0.7125p pd=5.270u ps=5.270u   $ fanout 3.3 to the final inverter
XWN4 w4 y4 vss vss sg13_lv_nmos w=4.68u l=0.13u ng=4 ad=0.8892p as=0.8892p pd=6.200u ps=6.200u
XEP4 gn4 w4 vdd vdd sg13_lv_pmos w=18.54u l=0.13u ng=8 ad=3.5226p as=3.5226p pd=21.580u ps=21.580u   $ pulls gn4 high: switch on (0.75 of the switch width)
XEN4 gn4 w4 vss vss sg13_lv_nmos w=9.27u l=0.13u ng=4 ad=1.7613p as=1.7613p pd=10.790u ps=10.790u   $ pulls gn4 low: switch off
Cw_gp4 gp4 vss 2.65f   $ estimated wire to the leg's switch
Cw_gn4 gn4 vss 1.49f   $ estimated wire to the leg's switch
* binary leg 5 (weight 32): switch PMOS 164.7 um, NMOS 49.4 um
XGN5 x5 b xf5 vss sg13_lv_nmos w=3.82u l=0.13u ng=4 ad=0.7258p as=0.7258p pd=5.340u ps=5.340u   $ NAND: x falls when b rises (gp on path)
XGF5 xf5 pu5 vss vss sg13_lv_nmos w=11.47u l=0.13u ng=4 ad=2.1793p as=2.1793p pd=12.990u ps=12.990u   $ static footer (code), 3x: small stack penalty, never toggles
XGP5 x5 b vdd vdd sg13_lv_pmos w=4.36u l=0.13u ng=4 ad=0.8284p as=0.8284p pd=5.880u ps=5.880u   $ NAND: x rises (gp off path)
XGK5 x5 pu5 vdd vdd sg13_lv_pmos w=0.60u l=0.13u ng=4 ad=0.1140p as=0.1140p pd=2.120u ps=2.120u   $ keeper: holds x high (leg off) when disabled
XZP5 z5 x5 vdd vdd sg13_lv_pmos w=31.06u l=0.13u ng=8 ad=5.9014p as=5.9014p pd=34.100u ps=34.100u   $ fanout 2.8 to the final inverter
XZN5 z5 x5 vss vss sg13_lv_nmos w=19.41u l=0.13u ng=8 ad=3.6879p as=3.6879p pd=22.450u ps=22.450u
XFN5 gp5 z5 vss vss sg13_lv_nmos w=54.36u l=0.13u ng=16 ad=10.3284p as=10.3284p pd=60.440u ps=60.440u   $ pulls gp5 low: switch on (0.33 of the switch width)
XFP5 gp5 z5 vdd vdd sg13_lv_pmos w=86.97u l=0.13u ng=24 ad=16.5243p as=16.5243p pd=96.090u ps=96.090u   $ pulls gp5 high: switch off
XHP5 y5 b yh5 vdd sg13_lv_pmos w=2.92u l=0.13u ng=4 ad=0.5548p as=0.5548p pd=4.440u ps=4.440u   $ NOR: y rises when b falls (gn on path)
XHH5 yh5 pdb5 vdd vdd sg13_lv_pmos w=8.76u l=0.13u ng=4 ad=1.6644p as=1.6644p pd=10.280u ps=10.280u   $ static header (code), 3x: small stack penalty, never toggles
XHN5 y5 b vss vss sg13_lv_nmos w=1.46u l=0.13u ng=4 ad=0.2774p as=0.2774p pd=2.980u ps=2.980u   $ NOR: y falls (gn off path)
XHK5 y5 pdb5 vss vss sg13_lv_nmos w=0.60u l=0.13u ng=4 ad=0.1140p as=0.1140p pd=2.120u ps=2.120u   $ keeper: holds y low (leg off) when disabled
XWP5 w5 y5 vdd vdd sg13_lv_pmos w=7.49u l=0.13u ng=4 ad=1.4231p as=1.4231p pd=9.010u ps=9.010u   $ fanout 3.3 to the final inverter
XWN5 w5 y5 vss vss sg13_lv_nmos w=9.36u l=0.13u ng=4 ad=1.7784p as=1.7784p pd=10.880u ps=10.880u
XEP5 gn5 w5 vdd vdd sg13_lv_pmos w=37.08u l=0.13u ng=12 ad=7.0452p as=7.0452p pd=41.640u ps=41.640u   $ pulls gn5 high: switch on (0.75 of the switch width)
XEN5 gn5 w5 vss vss sg13_lv_nmos w=18.54u l=0.13u ng=8 ad=3.5226p as=3.5226p pd=21.580u ps=21.580u   $ pulls gn5 low: switch off
Cw_gp5 gp5 vss 4.29f   $ estimated wire to the leg's switch
Cw_gn5 gn5 vss 1.99f   $ estimated wire to the leg's switch
.ends predrv
