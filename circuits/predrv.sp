* predrv: gating and taper from the MUX output to drv_sst's switch gates
* Ports: in pu0..pu5 pd0..pd5 gp0..gp6 gn0..gn6 vdd vss. in high -> pad high.
* Per leg i: gp_i = NAND(in, pu_i) (low turns the pull-up on), gn_i = NOR(in, not pd_i)
* (high turns the pull-down on); leg 6 (base) is always enabled (its gates' code inputs
* tied, same gate topology so its delay matches the binary legs'). A disabled leg is off.
* Path: in -> three inverters -> inb -> NOR2/NAND2 per leg -> final inverter -> switch gate.
* The pad's rise (pull-up on: N,P,N,Pser,N,P-switch) and fall (pull-down on: P,N,P,Nser,P,N-switch)
* alternate NMOS- and PMOS-driven stages, so a P/N strength shift over corners moves
* both edges alike (the replica's complementary edge runs the other path, R7).
* Non-overlap: the leg turning off goes through the fast gate (parallel pair) and the leg
* turning on through the stacked pair, so the off switch turns off a few ps first.
* Sizes: final inverters ~1/6 (gp) and ~1/2 (gn) of the switch width, gating gates
* fanout ~2.5, input chain fanout ~3.5 then ~2.5; 0.6 um minimum in predrv so the quarter copy stays >= 0.15 um.
.subckt predrv in pu0 pu1 pu2 pu3 pu4 pu5 pd0 pd1 pd2 pd3 pd4 pd5 gp0 gp1 gp2 gp3 gp4 gp5 gp6 gn0 gn1 gn2 gn3 gn4 gn5 gn6 vdd vss
* input chain: three inverters (odd: inb is the complement of in), fanout ~3.5, ~2.5, ~4
XI0P in0b in vdd vdd sg13_lv_pmos w=4.80u l=0.13u ng=1   $ input stage: ~11 fF on the MUX output (mux4_ea's out is sized for ~16 fF with its wire)
XI0N in0b in vss vss sg13_lv_nmos w=2.80u l=0.13u ng=1
XI1P in1 in0b vdd vdd sg13_lv_pmos w=16.80u l=0.13u ng=1   $ fanout 3.5
XI1N in1 in0b vss vss sg13_lv_nmos w=9.80u l=0.13u ng=1
XI2P inb in1 vdd vdd sg13_lv_pmos w=39.92u l=0.13u ng=10   $ drives the 14 gating inputs, ~361 fF
XI2N inb in1 vss vss sg13_lv_nmos w=24.48u l=0.13u ng=6
Cw_inb inb vss 5.00f   $ estimated wire, inb spans the 14 gating gates
* code complements for the pull-up gating (static)
XCP0 pub0 pu0 vdd vdd sg13_lv_pmos w=0.30u l=0.13u ng=1   $ static code inverter, minimum
XCN0 pub0 pu0 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XCP1 pub1 pu1 vdd vdd sg13_lv_pmos w=0.30u l=0.13u ng=1   $ static code inverter, minimum
XCN1 pub1 pu1 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XCP2 pub2 pu2 vdd vdd sg13_lv_pmos w=0.30u l=0.13u ng=1   $ static code inverter, minimum
XCN2 pub2 pu2 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XCP3 pub3 pu3 vdd vdd sg13_lv_pmos w=0.30u l=0.13u ng=1   $ static code inverter, minimum
XCN3 pub3 pu3 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XCP4 pub4 pu4 vdd vdd sg13_lv_pmos w=0.30u l=0.13u ng=1   $ static code inverter, minimum
XCN4 pub4 pu4 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XCP5 pub5 pu5 vdd vdd sg13_lv_pmos w=0.30u l=0.13u ng=1   $ static code inverter, minimum
XCN5 pub5 pu5 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
* base leg (always enabled): x6 = NOR(inb, not pu6) = in AND pu6; gp6 = NOT x6. y6 = NAND(inb, pd6); gn6 = NOT y6 = (not in) AND pd6
XNP6a xa6 inb vdd vdd sg13_lv_pmos w=38.16u l=0.13u ng=1   $ NOR series PMOS (x rises: leg turns on, pad rise path)
XNP6b x6 vss xa6 vdd sg13_lv_pmos w=38.16u l=0.13u ng=1
XNN6a x6 inb vss vss sg13_lv_nmos w=9.56u l=0.13u ng=1
XNN6b x6 vss vss vss sg13_lv_nmos w=9.56u l=0.13u ng=1   $ base leg: code input tied off, kept so the gate matches the binary legs'
XFP6n gp6 x6 vss vss sg13_lv_nmos w=19.08u l=0.13u ng=5   $ pulls gp6 low: switch on, load 114.4 um PMOS gate
XFP6p gp6 x6 vdd vdd sg13_lv_pmos w=28.64u l=0.13u ng=7   $ pulls gp6 high: switch off
XAN6a y6 inb ya6 vss sg13_lv_nmos w=12.88u l=0.13u ng=1   $ NAND series NMOS (y falls: leg turns on, pad fall path)
XAN6b ya6 vdd vss vss sg13_lv_nmos w=12.88u l=0.13u ng=1
XAP6a y6 inb vdd vdd sg13_lv_pmos w=6.44u l=0.13u ng=1
XAP6b y6 vdd vdd vdd sg13_lv_pmos w=6.44u l=0.13u ng=1   $ base leg: code input tied off, kept so the gate matches the binary legs'
XFN6p gn6 y6 vdd vdd sg13_lv_pmos w=17.16u l=0.13u ng=4   $ pulls gn6 high: switch on, load 34.3 um NMOS gate
XFN6n gn6 y6 vss vss sg13_lv_nmos w=8.56u l=0.13u ng=2   $ pulls gn6 low: switch off
Cw_gp6 gp6 vss 3.29f   $ estimated wire to the leg's switch
Cw_gn6 gn6 vss 1.69f   $ estimated wire to the leg's switch
* binary leg 0 (weight 1, the LSB): x0 = NOR(inb, not pu0) = in AND pu0; gp0 = NOT x0. y0 = NAND(inb, pd0); gn0 = NOT y0 = (not in) AND pd0
XNP0a xa0 inb vdd vdd sg13_lv_pmos w=1.76u l=0.13u ng=1   $ NOR series PMOS (x rises: leg turns on, pad rise path)
XNP0b x0 pub0 xa0 vdd sg13_lv_pmos w=1.76u l=0.13u ng=1
XNN0a x0 inb vss vss sg13_lv_nmos w=0.60u l=0.13u ng=1
XNN0b x0 pub0 vss vss sg13_lv_nmos w=0.60u l=0.13u ng=1   $ holds x low when the leg is disabled
XFP0n gp0 x0 vss vss sg13_lv_nmos w=0.88u l=0.13u ng=1   $ pulls gp0 low: switch on, load 5.2 um PMOS gate
XFP0p gp0 x0 vdd vdd sg13_lv_pmos w=1.32u l=0.13u ng=1   $ pulls gp0 high: switch off
XAN0a y0 inb ya0 vss sg13_lv_nmos w=0.72u l=0.13u ng=1   $ NAND series NMOS (y falls: leg turns on, pad fall path)
XAN0b ya0 pd0 vss vss sg13_lv_nmos w=0.72u l=0.13u ng=1
XAP0a y0 inb vdd vdd sg13_lv_pmos w=0.60u l=0.13u ng=1
XAP0b y0 pd0 vdd vdd sg13_lv_pmos w=0.60u l=0.13u ng=1   $ holds y high when the leg is disabled
XFN0p gn0 y0 vdd vdd sg13_lv_pmos w=0.80u l=0.13u ng=1   $ pulls gn0 high: switch on, load 1.6 um NMOS gate
XFN0n gn0 y0 vss vss sg13_lv_nmos w=0.60u l=0.13u ng=1   $ pulls gn0 low: switch off
Cw_gp0 gp0 vss 1.10f   $ estimated wire to the leg's switch
Cw_gn0 gn0 vss 1.03f   $ estimated wire to the leg's switch
* binary leg 1 (weight 2): x1 = NOR(inb, not pu1) = in AND pu1; gp1 = NOT x1. y1 = NAND(inb, pd1); gn1 = NOT y1 = (not in) AND pd1
XNP1a xa1 inb vdd vdd sg13_lv_pmos w=3.44u l=0.13u ng=1   $ NOR series PMOS (x rises: leg turns on, pad rise path)
XNP1b x1 pub1 xa1 vdd sg13_lv_pmos w=3.44u l=0.13u ng=1
XNN1a x1 inb vss vss sg13_lv_nmos w=0.84u l=0.13u ng=1
XNN1b x1 pub1 vss vss sg13_lv_nmos w=0.84u l=0.13u ng=1   $ holds x low when the leg is disabled
XFP1n gp1 x1 vss vss sg13_lv_nmos w=1.72u l=0.13u ng=1   $ pulls gp1 low: switch on, load 10.3 um PMOS gate
XFP1p gp1 x1 vdd vdd sg13_lv_pmos w=2.56u l=0.13u ng=1   $ pulls gp1 high: switch off
XAN1a y1 inb ya1 vss sg13_lv_nmos w=1.16u l=0.13u ng=1   $ NAND series NMOS (y falls: leg turns on, pad fall path)
XAN1b ya1 pd1 vss vss sg13_lv_nmos w=1.16u l=0.13u ng=1
XAP1a y1 inb vdd vdd sg13_lv_pmos w=0.60u l=0.13u ng=1
XAP1b y1 pd1 vdd vdd sg13_lv_pmos w=0.60u l=0.13u ng=1   $ holds y high when the leg is disabled
XFN1p gn1 y1 vdd vdd sg13_lv_pmos w=1.52u l=0.13u ng=1   $ pulls gn1 high: switch on, load 3.1 um NMOS gate
XFN1n gn1 y1 vss vss sg13_lv_nmos w=0.76u l=0.13u ng=1   $ pulls gn1 low: switch off
Cw_gp1 gp1 vss 1.21f   $ estimated wire to the leg's switch
Cw_gn1 gn1 vss 1.06f   $ estimated wire to the leg's switch
* binary leg 2 (weight 4): x2 = NOR(inb, not pu2) = in AND pu2; gp2 = NOT x2. y2 = NAND(inb, pd2); gn2 = NOT y2 = (not in) AND pd2
XNP2a xa2 inb vdd vdd sg13_lv_pmos w=6.88u l=0.13u ng=1   $ NOR series PMOS (x rises: leg turns on, pad rise path)
XNP2b x2 pub2 xa2 vdd sg13_lv_pmos w=6.88u l=0.13u ng=1
XNN2a x2 inb vss vss sg13_lv_nmos w=1.72u l=0.13u ng=1
XNN2b x2 pub2 vss vss sg13_lv_nmos w=1.72u l=0.13u ng=1   $ holds x low when the leg is disabled
XFP2n gp2 x2 vss vss sg13_lv_nmos w=3.44u l=0.13u ng=1   $ pulls gp2 low: switch on, load 20.6 um PMOS gate
XFP2p gp2 x2 vdd vdd sg13_lv_pmos w=5.16u l=0.13u ng=1   $ pulls gp2 high: switch off
XAN2a y2 inb ya2 vss sg13_lv_nmos w=2.32u l=0.13u ng=1   $ NAND series NMOS (y falls: leg turns on, pad fall path)
XAN2b ya2 pd2 vss vss sg13_lv_nmos w=2.32u l=0.13u ng=1
XAP2a y2 inb vdd vdd sg13_lv_pmos w=1.16u l=0.13u ng=1
XAP2b y2 pd2 vdd vdd sg13_lv_pmos w=1.16u l=0.13u ng=1   $ holds y high when the leg is disabled
XFN2p gn2 y2 vdd vdd sg13_lv_pmos w=3.12u l=0.13u ng=1   $ pulls gn2 high: switch on, load 6.2 um NMOS gate
XFN2n gn2 y2 vss vss sg13_lv_nmos w=1.56u l=0.13u ng=1   $ pulls gn2 low: switch off
Cw_gp2 gp2 vss 1.41f   $ estimated wire to the leg's switch
Cw_gn2 gn2 vss 1.12f   $ estimated wire to the leg's switch
* binary leg 3 (weight 8): x3 = NOR(inb, not pu3) = in AND pu3; gp3 = NOT x3. y3 = NAND(inb, pd3); gn3 = NOT y3 = (not in) AND pd3
XNP3a xa3 inb vdd vdd sg13_lv_pmos w=13.76u l=0.13u ng=1   $ NOR series PMOS (x rises: leg turns on, pad rise path)
XNP3b x3 pub3 xa3 vdd sg13_lv_pmos w=13.76u l=0.13u ng=1
XNN3a x3 inb vss vss sg13_lv_nmos w=3.44u l=0.13u ng=1
XNN3b x3 pub3 vss vss sg13_lv_nmos w=3.44u l=0.13u ng=1   $ holds x low when the leg is disabled
XFP3n gp3 x3 vss vss sg13_lv_nmos w=6.88u l=0.13u ng=2   $ pulls gp3 low: switch on, load 41.2 um PMOS gate
XFP3p gp3 x3 vdd vdd sg13_lv_pmos w=10.32u l=0.13u ng=3   $ pulls gp3 high: switch off
XAN3a y3 inb ya3 vss sg13_lv_nmos w=4.64u l=0.13u ng=1   $ NAND series NMOS (y falls: leg turns on, pad fall path)
XAN3b ya3 pd3 vss vss sg13_lv_nmos w=4.64u l=0.13u ng=1
XAP3a y3 inb vdd vdd sg13_lv_pmos w=2.32u l=0.13u ng=1
XAP3b y3 pd3 vdd vdd sg13_lv_pmos w=2.32u l=0.13u ng=1   $ holds y high when the leg is disabled
XFN3p gn3 y3 vdd vdd sg13_lv_pmos w=6.16u l=0.13u ng=2   $ pulls gn3 high: switch on, load 12.4 um NMOS gate
XFN3n gn3 y3 vss vss sg13_lv_nmos w=3.08u l=0.13u ng=1   $ pulls gn3 low: switch off
Cw_gp3 gp3 vss 1.82f   $ estimated wire to the leg's switch
Cw_gn3 gn3 vss 1.25f   $ estimated wire to the leg's switch
* binary leg 4 (weight 16): x4 = NOR(inb, not pu4) = in AND pu4; gp4 = NOT x4. y4 = NAND(inb, pd4); gn4 = NOT y4 = (not in) AND pd4
XNP4a xa4 inb vdd vdd sg13_lv_pmos w=27.44u l=0.13u ng=1   $ NOR series PMOS (x rises: leg turns on, pad rise path)
XNP4b x4 pub4 xa4 vdd sg13_lv_pmos w=27.44u l=0.13u ng=1
XNN4a x4 inb vss vss sg13_lv_nmos w=6.84u l=0.13u ng=1
XNN4b x4 pub4 vss vss sg13_lv_nmos w=6.84u l=0.13u ng=1   $ holds x low when the leg is disabled
XFP4n gp4 x4 vss vss sg13_lv_nmos w=13.72u l=0.13u ng=3   $ pulls gp4 low: switch on, load 82.4 um PMOS gate
XFP4p gp4 x4 vdd vdd sg13_lv_pmos w=20.56u l=0.13u ng=5   $ pulls gp4 high: switch off
XAN4a y4 inb ya4 vss sg13_lv_nmos w=9.28u l=0.13u ng=1   $ NAND series NMOS (y falls: leg turns on, pad fall path)
XAN4b ya4 pd4 vss vss sg13_lv_nmos w=9.28u l=0.13u ng=1
XAP4a y4 inb vdd vdd sg13_lv_pmos w=4.64u l=0.13u ng=1
XAP4b y4 pd4 vdd vdd sg13_lv_pmos w=4.64u l=0.13u ng=1   $ holds y high when the leg is disabled
XFN4p gn4 y4 vdd vdd sg13_lv_pmos w=12.36u l=0.13u ng=3   $ pulls gn4 high: switch on, load 24.7 um NMOS gate
XFN4n gn4 y4 vss vss sg13_lv_nmos w=6.16u l=0.13u ng=2   $ pulls gn4 low: switch off
Cw_gp4 gp4 vss 2.65f   $ estimated wire to the leg's switch
Cw_gn4 gn4 vss 1.49f   $ estimated wire to the leg's switch
* binary leg 5 (weight 32): x5 = NOR(inb, not pu5) = in AND pu5; gp5 = NOT x5. y5 = NAND(inb, pd5); gn5 = NOT y5 = (not in) AND pd5
XNP5a xa5 inb vdd vdd sg13_lv_pmos w=54.88u l=0.13u ng=1   $ NOR series PMOS (x rises: leg turns on, pad rise path)
XNP5b x5 pub5 xa5 vdd sg13_lv_pmos w=54.88u l=0.13u ng=1
XNN5a x5 inb vss vss sg13_lv_nmos w=13.72u l=0.13u ng=1
XNN5b x5 pub5 vss vss sg13_lv_nmos w=13.72u l=0.13u ng=1   $ holds x low when the leg is disabled
XFP5n gp5 x5 vss vss sg13_lv_nmos w=27.44u l=0.13u ng=7   $ pulls gp5 low: switch on, load 164.7 um PMOS gate
XFP5p gp5 x5 vdd vdd sg13_lv_pmos w=41.16u l=0.13u ng=10   $ pulls gp5 high: switch off
XAN5a y5 inb ya5 vss sg13_lv_nmos w=18.52u l=0.13u ng=1   $ NAND series NMOS (y falls: leg turns on, pad fall path)
XAN5b ya5 pd5 vss vss sg13_lv_nmos w=18.52u l=0.13u ng=1
XAP5a y5 inb vdd vdd sg13_lv_pmos w=9.28u l=0.13u ng=1
XAP5b y5 pd5 vdd vdd sg13_lv_pmos w=9.28u l=0.13u ng=1   $ holds y high when the leg is disabled
XFN5p gn5 y5 vdd vdd sg13_lv_pmos w=24.72u l=0.13u ng=6   $ pulls gn5 high: switch on, load 49.4 um NMOS gate
XFN5n gn5 y5 vss vss sg13_lv_nmos w=12.36u l=0.13u ng=3   $ pulls gn5 low: switch off
Cw_gp5 gp5 vss 4.29f   $ estimated wire to the leg's switch
Cw_gn5 gn5 vss 1.99f   $ estimated wire to the leg's switch
.ends predrv
