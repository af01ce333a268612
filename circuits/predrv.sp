*==============================================================================
* predrv.sp  gating and taper, MUX out to drv_sst's switch gates
*==============================================================================
.subckt predrv in pu0 pu1 pu2 pu3 pu4 pu5 pd0 pd1 pd2 pd3 pd4 pd5 gp0 gp1 gp2 gp3 gp4 gp5 gp6 gn0 gn1 gn2 gn3 gn4 gn5 gn6 vdd vss

*------------------------------------------------------------------------------
* input chain: I0 (MUX load), I1 drives b
*------------------------------------------------------------------------------
* Every MOS is written as single fingers, m of them, as the extraction gives it back; predrv_rep
* carries a quarter of each leg device's fingers, the same device, so the two paths have one delay.
XI0P   in0b  in    vdd   vdd    sg13_lv_pmos  w=1.2u     l=0.13u ng=1 m=4 ad=0.22800p as=0.22800p pd=1.5800u ps=1.5800u                     $ input stage: ~11 fF on the MUX output (mux4_ea sized for ~16 fF with its wire)
XI0N   in0b  in    vss   vss    sg13_lv_nmos  w=0.7u     l=0.13u ng=1 m=4 ad=0.13300p as=0.13300p pd=1.0800u ps=1.0800u
XI1P   b     in0b  vdd   vdd    sg13_lv_pmos  w=3.59u    l=0.13u ng=1 m=8 ad=0.68210p as=0.68210p pd=3.9700u ps=3.9700u                     $ drives b: the 28 gating gates' inputs (~220 um) and ~125 fF of wire
XI1N   b     in0b  vss   vss    sg13_lv_nmos  w=2.395u   l=0.13u ng=1 m=8 ad=0.45505p as=0.45505p pd=2.7750u ps=2.7750u

*------------------------------------------------------------------------------
* pull-down code complements (static)
*------------------------------------------------------------------------------
XCP0   pdb0  pd0   vdd   vdd    sg13_lv_pmos  w=0.30u l=0.13u ng=1 ad=0.0570p as=0.0570p pd=0.680u ps=0.680u                              $ static code inverter, minimum
XCN0   pdb0  pd0   vss   vss    sg13_lv_nmos  w=0.15u l=0.13u ng=1 ad=0.0285p as=0.0285p pd=0.530u ps=0.530u
XCP1   pdb1  pd1   vdd   vdd    sg13_lv_pmos  w=0.30u l=0.13u ng=1 ad=0.0570p as=0.0570p pd=0.680u ps=0.680u                              $ static code inverter, minimum
XCN1   pdb1  pd1   vss   vss    sg13_lv_nmos  w=0.15u l=0.13u ng=1 ad=0.0285p as=0.0285p pd=0.530u ps=0.530u
XCP2   pdb2  pd2   vdd   vdd    sg13_lv_pmos  w=0.30u l=0.13u ng=1 ad=0.0570p as=0.0570p pd=0.680u ps=0.680u                              $ static code inverter, minimum
XCN2   pdb2  pd2   vss   vss    sg13_lv_nmos  w=0.15u l=0.13u ng=1 ad=0.0285p as=0.0285p pd=0.530u ps=0.530u
XCP3   pdb3  pd3   vdd   vdd    sg13_lv_pmos  w=0.30u l=0.13u ng=1 ad=0.0570p as=0.0570p pd=0.680u ps=0.680u                              $ static code inverter, minimum
XCN3   pdb3  pd3   vss   vss    sg13_lv_nmos  w=0.15u l=0.13u ng=1 ad=0.0285p as=0.0285p pd=0.530u ps=0.530u
XCP4   pdb4  pd4   vdd   vdd    sg13_lv_pmos  w=0.30u l=0.13u ng=1 ad=0.0570p as=0.0570p pd=0.680u ps=0.680u                              $ static code inverter, minimum
XCN4   pdb4  pd4   vss   vss    sg13_lv_nmos  w=0.15u l=0.13u ng=1 ad=0.0285p as=0.0285p pd=0.530u ps=0.530u
XCP5   pdb5  pd5   vdd   vdd    sg13_lv_pmos  w=0.30u l=0.13u ng=1 ad=0.0570p as=0.0570p pd=0.680u ps=0.680u                              $ static code inverter, minimum
XCN5   pdb5  pd5   vss   vss    sg13_lv_nmos  w=0.15u l=0.13u ng=1 ad=0.0285p as=0.0285p pd=0.530u ps=0.530u

*------------------------------------------------------------------------------
* base leg (always enabled; code inputs tied on): switch PMOS 114.4 um, NMOS 34.3 um
*------------------------------------------------------------------------------
* Each chain is skewed: its turn-on devices (GN ZP FN, HP WN EP) strong, its turn-off devices
* (GP ZN FP, HN WP EN) weaker, so the switch turning on leads the one turning off by ~0.6 of a
* gate edge, in MOS delay (constant conductance through the edge; design review E1).  The
* final and middle stages hold the gate edges to 40 ps (10-90 %) at ss.  gp's turn-on and gn's
* take equal time, and so do the turn-offs: the replica pairs the pad's rise with its own fall.
XGN6   x6    b     xf6   vss    sg13_lv_nmos  w=2.18u    l=0.13u ng=1 m=8 ad=0.41420p as=0.41420p pd=2.5600u ps=2.5600u                     $ NAND: x falls when b rises (gp on path)
XGF6   xf6   vdd   vss   vss    sg13_lv_nmos  w=3.27u    l=0.13u ng=1 m=16 ad=0.62130p as=0.62130p pd=3.6500u ps=3.6500u                    $ static footer (code), 3x: small stack penalty, never toggles
XGP6   x6    b     vdd   vdd    sg13_lv_pmos  w=3.65u    l=0.13u ng=1 m=4 ad=0.69350p as=0.69350p pd=4.0300u ps=4.0300u                     $ NAND: x rises (gp off path)
XGK6   x6    vdd   vdd   vdd    sg13_lv_pmos  w=0.15u    l=0.13u ng=1 m=4 ad=0.02850p as=0.02850p pd=0.5300u ps=0.5300u                     $ keeper: holds x high (leg off) when disabled
XZP6   z6    x6    vdd   vdd    sg13_lv_pmos  w=4.12u    l=0.13u ng=1 m=12 ad=0.78280p as=0.78280p pd=4.5000u ps=4.5000u                    $ z rises (gp on path)
XZN6   z6    x6    vss   vss    sg13_lv_nmos  w=2.78u    l=0.13u ng=1 m=12 ad=0.52820p as=0.52820p pd=3.1600u ps=3.1600u                    $ z falls (gp off path)
XFN6   gp6   z6    vss   vss    sg13_lv_nmos  w=3.295u   l=0.13u ng=1 m=24 ad=0.62605p as=0.62605p pd=3.6750u ps=3.6750u                    $ pulls gp low: switch on
XFP6   gp6   z6    vdd   vdd    sg13_lv_pmos  w=4.49u    l=0.13u ng=1 m=28 ad=0.85310p as=0.85310p pd=4.8700u ps=4.8700u                    $ pulls gp high: switch off
XHP6   y6    b     yh6   vdd    sg13_lv_pmos  w=3.08u    l=0.13u ng=1 m=4 ad=0.58520p as=0.58520p pd=3.4600u ps=3.4600u                     $ NOR: y rises when b falls (gn on path), in series with its header
XHH6   yh6   vss   vdd   vdd    sg13_lv_pmos  w=4.055u   l=0.13u ng=1 m=12 ad=0.77045p as=0.77045p pd=4.4350u ps=4.4350u                    $ static header (code), 4x: small stack penalty, never toggles
XHN6   y6    b     vss   vss    sg13_lv_nmos  w=2.0u     l=0.13u ng=1 m=4 ad=0.38000p as=0.38000p pd=2.3800u ps=2.3800u                     $ NOR: y falls (gn off path)
XHK6   y6    vss   vss   vss    sg13_lv_nmos  w=0.15u    l=0.13u ng=1 m=4 ad=0.02850p as=0.02850p pd=0.5300u ps=0.5300u                     $ keeper: holds y low (leg off) when disabled
XWP6   w6    y6    vdd   vdd    sg13_lv_pmos  w=3.04u    l=0.13u ng=1 m=8 ad=0.57760p as=0.57760p pd=3.4200u ps=3.4200u                     $ w rises (gn off path)
XWN6   w6    y6    vss   vss    sg13_lv_nmos  w=3.35u    l=0.13u ng=1 m=8 ad=0.63650p as=0.63650p pd=3.7300u ps=3.7300u                     $ w falls (gn on path)
XEP6   gn6   w6    vdd   vdd    sg13_lv_pmos  w=4.62u    l=0.13u ng=1 m=16 ad=0.87780p as=0.87780p pd=5.0000u ps=5.0000u                    $ pulls gn high: switch on
XEN6   gn6   w6    vss   vss    sg13_lv_nmos  w=2.675u   l=0.13u ng=1 m=16 ad=0.50825p as=0.50825p pd=3.0550u ps=3.0550u                    $ pulls gn low: switch off

*------------------------------------------------------------------------------
* binary leg 0 (weight 1): switch PMOS 5.2 um, NMOS 1.6 um
*------------------------------------------------------------------------------
* Legs 0..5: the base leg's sizes times the leg's share of the switch, each stage grown by its
* net's extracted wire (8..12 fF on the small legs), so every leg keeps the base leg's timing.
XGN0   x0    b     xf0   vss    sg13_lv_nmos  w=0.67u    l=0.13u ng=1 m=4 ad=0.12730p as=0.12730p pd=1.0500u ps=1.0500u                     $ NAND: x falls when b rises (gp on path)
XGF0   xf0   pu0   vss   vss    sg13_lv_nmos  w=2.005u   l=0.13u ng=1 m=4 ad=0.38095p as=0.38095p pd=2.3850u ps=2.3850u                     $ static footer (code), 3x: small stack penalty, never toggles
XGP0   x0    b     vdd   vdd    sg13_lv_pmos  w=0.56u    l=0.13u ng=1 m=4 ad=0.10640p as=0.10640p pd=0.9400u ps=0.9400u                     $ NAND: x rises (gp off path)
XGK0   x0    pu0   vdd   vdd    sg13_lv_pmos  w=0.15u    l=0.13u ng=1 m=4 ad=0.02850p as=0.02850p pd=0.5300u ps=0.5300u                     $ keeper: holds x high (leg off) when disabled
XZP0   z0    x0    vdd   vdd    sg13_lv_pmos  w=1.01u    l=0.13u ng=1 m=4 ad=0.19190p as=0.19190p pd=1.3900u ps=1.3900u                     $ z rises (gp on path)
XZN0   z0    x0    vss   vss    sg13_lv_nmos  w=0.685u   l=0.13u ng=1 m=4 ad=0.13015p as=0.13015p pd=1.0650u ps=1.0650u                     $ z falls (gp off path)
XFN0   gp0   z0    vss   vss    sg13_lv_nmos  w=1.27u    l=0.13u ng=1 m=4 ad=0.24130p as=0.24130p pd=1.6500u ps=1.6500u                     $ pulls gp low: switch on
XFP0   gp0   z0    vdd   vdd    sg13_lv_pmos  w=2.015u   l=0.13u ng=1 m=4 ad=0.38285p as=0.38285p pd=2.3950u ps=2.3950u                     $ pulls gp high: switch off
XHP0   y0    b     yh0   vdd    sg13_lv_pmos  w=0.72u    l=0.13u ng=1 m=4 ad=0.13680p as=0.13680p pd=1.1000u ps=1.1000u                     $ NOR: y rises when b falls (gn on path), in series with its header
XHH0   yh0   pdb0  vdd   vdd    sg13_lv_pmos  w=2.85u    l=0.13u ng=1 m=4 ad=0.54150p as=0.54150p pd=3.2300u ps=3.2300u                     $ static header (code), 4x: small stack penalty, never toggles
XHN0   y0    b     vss   vss    sg13_lv_nmos  w=0.47u    l=0.13u ng=1 m=4 ad=0.08930p as=0.08930p pd=0.8500u ps=0.8500u                     $ NOR: y falls (gn off path)
XHK0   y0    pdb0  vss   vss    sg13_lv_nmos  w=0.15u    l=0.13u ng=1 m=4 ad=0.02850p as=0.02850p pd=0.5300u ps=0.5300u                     $ keeper: holds y low (leg off) when disabled
XWP0   w0    y0    vdd   vdd    sg13_lv_pmos  w=0.815u   l=0.13u ng=1 m=4 ad=0.15485p as=0.15485p pd=1.1950u ps=1.1950u                     $ w rises (gn off path)
XWN0   w0    y0    vss   vss    sg13_lv_nmos  w=0.895u   l=0.13u ng=1 m=4 ad=0.17005p as=0.17005p pd=1.2750u ps=1.2750u                     $ w falls (gn on path)
XEP0   gn0   w0    vdd   vdd    sg13_lv_pmos  w=1.96u    l=0.13u ng=1 m=4 ad=0.37240p as=0.37240p pd=2.3400u ps=2.3400u                     $ pulls gn high: switch on
XEN0   gn0   w0    vss   vss    sg13_lv_nmos  w=1.135u   l=0.13u ng=1 m=4 ad=0.21565p as=0.21565p pd=1.5150u ps=1.5150u                     $ pulls gn low: switch off

*------------------------------------------------------------------------------
* binary leg 1 (weight 2): switch PMOS 10.3 um, NMOS 3.1 um
*------------------------------------------------------------------------------
XGN1   x1    b     xf1   vss    sg13_lv_nmos  w=0.825u   l=0.13u ng=1 m=4 ad=0.15675p as=0.15675p pd=1.2050u ps=1.2050u                     $ NAND: x falls when b rises (gp on path)
XGF1   xf1   pu1   vss   vss    sg13_lv_nmos  w=2.48u    l=0.13u ng=1 m=4 ad=0.47120p as=0.47120p pd=2.8600u ps=2.8600u                     $ static footer (code), 3x: small stack penalty, never toggles
XGP1   x1    b     vdd   vdd    sg13_lv_pmos  w=0.69u    l=0.13u ng=1 m=4 ad=0.13110p as=0.13110p pd=1.0700u ps=1.0700u                     $ NAND: x rises (gp off path)
XGK1   x1    pu1   vdd   vdd    sg13_lv_pmos  w=0.15u    l=0.13u ng=1 m=4 ad=0.02850p as=0.02850p pd=0.5300u ps=0.5300u                     $ keeper: holds x high (leg off) when disabled
XZP1   z1    x1    vdd   vdd    sg13_lv_pmos  w=1.5u     l=0.13u ng=1 m=4 ad=0.28500p as=0.28500p pd=1.8800u ps=1.8800u                     $ z rises (gp on path)
XZN1   z1    x1    vss   vss    sg13_lv_nmos  w=1.015u   l=0.13u ng=1 m=4 ad=0.19285p as=0.19285p pd=1.3950u ps=1.3950u                     $ z falls (gp off path)
XFN1   gp1   z1    vss   vss    sg13_lv_nmos  w=2.105u   l=0.13u ng=1 m=4 ad=0.39995p as=0.39995p pd=2.4850u ps=2.4850u                     $ pulls gp low: switch on
XFP1   gp1   z1    vdd   vdd    sg13_lv_pmos  w=3.345u   l=0.13u ng=1 m=4 ad=0.63555p as=0.63555p pd=3.7250u ps=3.7250u                     $ pulls gp high: switch off
XHP1   y1    b     yh1   vdd    sg13_lv_pmos  w=0.815u   l=0.13u ng=1 m=4 ad=0.15485p as=0.15485p pd=1.1950u ps=1.1950u                     $ NOR: y rises when b falls (gn on path), in series with its header
XHH1   yh1   pdb1  vdd   vdd    sg13_lv_pmos  w=3.225u   l=0.13u ng=1 m=4 ad=0.61275p as=0.61275p pd=3.6050u ps=3.6050u                     $ static header (code), 4x: small stack penalty, never toggles
XHN1   y1    b     vss   vss    sg13_lv_nmos  w=0.53u    l=0.13u ng=1 m=4 ad=0.10070p as=0.10070p pd=0.9100u ps=0.9100u                     $ NOR: y falls (gn off path)
XHK1   y1    pdb1  vss   vss    sg13_lv_nmos  w=0.15u    l=0.13u ng=1 m=4 ad=0.02850p as=0.02850p pd=0.5300u ps=0.5300u                     $ keeper: holds y low (leg off) when disabled
XWP1   w1    y1    vdd   vdd    sg13_lv_pmos  w=1.035u   l=0.13u ng=1 m=4 ad=0.19665p as=0.19665p pd=1.4150u ps=1.4150u                     $ w rises (gn off path)
XWN1   w1    y1    vss   vss    sg13_lv_nmos  w=1.14u    l=0.13u ng=1 m=4 ad=0.21660p as=0.21660p pd=1.5200u ps=1.5200u                     $ w falls (gn on path)
XEP1   gn1   w1    vdd   vdd    sg13_lv_pmos  w=2.68u    l=0.13u ng=1 m=4 ad=0.50920p as=0.50920p pd=3.0600u ps=3.0600u                     $ pulls gn high: switch on
XEN1   gn1   w1    vss   vss    sg13_lv_nmos  w=1.555u   l=0.13u ng=1 m=4 ad=0.29545p as=0.29545p pd=1.9350u ps=1.9350u                     $ pulls gn low: switch off

*------------------------------------------------------------------------------
* binary leg 2 (weight 4): switch PMOS 20.6 um, NMOS 6.2 um
*------------------------------------------------------------------------------
XGN2   x2    b     xf2   vss    sg13_lv_nmos  w=1.185u   l=0.13u ng=1 m=4 ad=0.22515p as=0.22515p pd=1.5650u ps=1.5650u                     $ NAND: x falls when b rises (gp on path)
XGF2   xf2   pu2   vss   vss    sg13_lv_nmos  w=1.78u    l=0.13u ng=1 m=8 ad=0.33820p as=0.33820p pd=2.1600u ps=2.1600u                     $ static footer (code), 3x: small stack penalty, never toggles
XGP2   x2    b     vdd   vdd    sg13_lv_pmos  w=0.99u    l=0.13u ng=1 m=4 ad=0.18810p as=0.18810p pd=1.3700u ps=1.3700u                     $ NAND: x rises (gp off path)
XGK2   x2    pu2   vdd   vdd    sg13_lv_pmos  w=0.15u    l=0.13u ng=1 m=4 ad=0.02850p as=0.02850p pd=0.5300u ps=0.5300u                     $ keeper: holds x high (leg off) when disabled
XZP2   z2    x2    vdd   vdd    sg13_lv_pmos  w=2.625u   l=0.13u ng=1 m=4 ad=0.49875p as=0.49875p pd=3.0050u ps=3.0050u                     $ z rises (gp on path)
XZN2   z2    x2    vss   vss    sg13_lv_nmos  w=1.77u    l=0.13u ng=1 m=4 ad=0.33630p as=0.33630p pd=2.1500u ps=2.1500u                     $ z falls (gp off path)
XFN2   gp2   z2    vss   vss    sg13_lv_nmos  w=1.95u    l=0.13u ng=1 m=8 ad=0.37050p as=0.37050p pd=2.3300u ps=2.3300u                     $ pulls gp low: switch on
XFP2   gp2   z2    vdd   vdd    sg13_lv_pmos  w=3.1u     l=0.13u ng=1 m=8 ad=0.58900p as=0.58900p pd=3.4800u ps=3.4800u                     $ pulls gp high: switch off
XHP2   y2    b     yh2   vdd    sg13_lv_pmos  w=1.05u    l=0.13u ng=1 m=4 ad=0.19950p as=0.19950p pd=1.4300u ps=1.4300u                     $ NOR: y rises when b falls (gn on path), in series with its header
XHH2   yh2   pdb2  vdd   vdd    sg13_lv_pmos  w=4.15u    l=0.13u ng=1 m=4 ad=0.78850p as=0.78850p pd=4.5300u ps=4.5300u                     $ static header (code), 4x: small stack penalty, never toggles
XHN2   y2    b     vss   vss    sg13_lv_nmos  w=0.68u    l=0.13u ng=1 m=4 ad=0.12920p as=0.12920p pd=1.0600u ps=1.0600u                     $ NOR: y falls (gn off path)
XHK2   y2    pdb2  vss   vss    sg13_lv_nmos  w=0.15u    l=0.13u ng=1 m=4 ad=0.02850p as=0.02850p pd=0.5300u ps=0.5300u                     $ keeper: holds y low (leg off) when disabled
XWP2   w2    y2    vdd   vdd    sg13_lv_pmos  w=1.555u   l=0.13u ng=1 m=4 ad=0.29545p as=0.29545p pd=1.9350u ps=1.9350u                     $ w rises (gn off path)
XWN2   w2    y2    vss   vss    sg13_lv_nmos  w=1.71u    l=0.13u ng=1 m=4 ad=0.32490p as=0.32490p pd=2.0900u ps=2.0900u                     $ w falls (gn on path)
XEP2   gn2   w2    vdd   vdd    sg13_lv_pmos  w=4.29u    l=0.13u ng=1 m=4 ad=0.81510p as=0.81510p pd=4.6700u ps=4.6700u                     $ pulls gn high: switch on
XEN2   gn2   w2    vss   vss    sg13_lv_nmos  w=2.485u   l=0.13u ng=1 m=4 ad=0.47215p as=0.47215p pd=2.8650u ps=2.8650u                     $ pulls gn low: switch off

*------------------------------------------------------------------------------
* binary leg 3 (weight 8): switch PMOS 41.2 um, NMOS 12.4 um
*------------------------------------------------------------------------------
XGN3   x3    b     xf3   vss    sg13_lv_nmos  w=1.865u   l=0.13u ng=1 m=4 ad=0.35435p as=0.35435p pd=2.2450u ps=2.2450u                     $ NAND: x falls when b rises (gp on path)
XGF3   xf3   pu3   vss   vss    sg13_lv_nmos  w=2.795u   l=0.13u ng=1 m=8 ad=0.53105p as=0.53105p pd=3.1750u ps=3.1750u                     $ static footer (code), 3x: small stack penalty, never toggles
XGP3   x3    b     vdd   vdd    sg13_lv_pmos  w=1.56u    l=0.13u ng=1 m=4 ad=0.29640p as=0.29640p pd=1.9400u ps=1.9400u                     $ NAND: x rises (gp off path)
XGK3   x3    pu3   vdd   vdd    sg13_lv_pmos  w=0.15u    l=0.13u ng=1 m=4 ad=0.02850p as=0.02850p pd=0.5300u ps=0.5300u                     $ keeper: holds x high (leg off) when disabled
XZP3   z3    x3    vdd   vdd    sg13_lv_pmos  w=4.71u    l=0.13u ng=1 m=4 ad=0.89490p as=0.89490p pd=5.0900u ps=5.0900u                     $ z rises (gp on path)
XZN3   z3    x3    vss   vss    sg13_lv_nmos  w=3.18u    l=0.13u ng=1 m=4 ad=0.60420p as=0.60420p pd=3.5600u ps=3.5600u                     $ z falls (gp off path)
XFN3   gp3   z3    vss   vss    sg13_lv_nmos  w=2.44u    l=0.13u ng=1 m=12 ad=0.46360p as=0.46360p pd=2.8200u ps=2.8200u                    $ pulls gp low: switch on
XFP3   gp3   z3    vdd   vdd    sg13_lv_pmos  w=3.88u    l=0.13u ng=1 m=12 ad=0.73720p as=0.73720p pd=4.2600u ps=4.2600u                    $ pulls gp high: switch off
XHP3   y3    b     yh3   vdd    sg13_lv_pmos  w=1.415u   l=0.13u ng=1 m=4 ad=0.26885p as=0.26885p pd=1.7950u ps=1.7950u                     $ NOR: y rises when b falls (gn on path), in series with its header
XHH3   yh3   pdb3  vdd   vdd    sg13_lv_pmos  w=2.8u     l=0.13u ng=1 m=8 ad=0.53200p as=0.53200p pd=3.1800u ps=3.1800u                     $ static header (code), 4x: small stack penalty, never toggles
XHN3   y3    b     vss   vss    sg13_lv_nmos  w=0.92u    l=0.13u ng=1 m=4 ad=0.17480p as=0.17480p pd=1.3000u ps=1.3000u                     $ NOR: y falls (gn off path)
XHK3   y3    pdb3  vss   vss    sg13_lv_nmos  w=0.15u    l=0.13u ng=1 m=4 ad=0.02850p as=0.02850p pd=0.5300u ps=0.5300u                     $ keeper: holds y low (leg off) when disabled
XWP3   w3    y3    vdd   vdd    sg13_lv_pmos  w=2.485u   l=0.13u ng=1 m=4 ad=0.47215p as=0.47215p pd=2.8650u ps=2.8650u                     $ w rises (gn off path)
XWN3   w3    y3    vss   vss    sg13_lv_nmos  w=2.735u   l=0.13u ng=1 m=4 ad=0.51965p as=0.51965p pd=3.1150u ps=3.1150u                     $ w falls (gn on path)
XEP3   gn3   w3    vdd   vdd    sg13_lv_pmos  w=3.655u   l=0.13u ng=1 m=8 ad=0.69445p as=0.69445p pd=4.0350u ps=4.0350u                     $ pulls gn high: switch on
XEN3   gn3   w3    vss   vss    sg13_lv_nmos  w=2.115u   l=0.13u ng=1 m=8 ad=0.40185p as=0.40185p pd=2.4950u ps=2.4950u                     $ pulls gn low: switch off

*------------------------------------------------------------------------------
* binary leg 4 (weight 16): switch PMOS 82.4 um, NMOS 24.7 um
*------------------------------------------------------------------------------
XGN4   x4    b     xf4   vss    sg13_lv_nmos  w=3.275u   l=0.13u ng=1 m=4 ad=0.62225p as=0.62225p pd=3.6550u ps=3.6550u                     $ NAND: x falls when b rises (gp on path)
XGF4   xf4   pu4   vss   vss    sg13_lv_nmos  w=3.275u   l=0.13u ng=1 m=12 ad=0.62225p as=0.62225p pd=3.6550u ps=3.6550u                    $ static footer (code), 3x: small stack penalty, never toggles
XGP4   x4    b     vdd   vdd    sg13_lv_pmos  w=2.74u    l=0.13u ng=1 m=4 ad=0.52060p as=0.52060p pd=3.1200u ps=3.1200u                     $ NAND: x rises (gp off path)
XGK4   x4    pu4   vdd   vdd    sg13_lv_pmos  w=0.15u    l=0.13u ng=1 m=4 ad=0.02850p as=0.02850p pd=0.5300u ps=0.5300u                     $ keeper: holds x high (leg off) when disabled
XZP4   z4    x4    vdd   vdd    sg13_lv_pmos  w=4.53u    l=0.13u ng=1 m=8 ad=0.86070p as=0.86070p pd=4.9100u ps=4.9100u                     $ z rises (gp on path)
XZN4   z4    x4    vss   vss    sg13_lv_nmos  w=3.055u   l=0.13u ng=1 m=8 ad=0.58045p as=0.58045p pd=3.4350u ps=3.4350u                     $ z falls (gp off path)
XFN4   gp4   z4    vss   vss    sg13_lv_nmos  w=2.875u   l=0.13u ng=1 m=20 ad=0.54625p as=0.54625p pd=3.2550u ps=3.2550u                    $ pulls gp low: switch on
XFP4   gp4   z4    vdd   vdd    sg13_lv_pmos  w=4.565u   l=0.13u ng=1 m=20 ad=0.86735p as=0.86735p pd=4.9450u ps=4.9450u                    $ pulls gp high: switch off
XHP4   y4    b     yh4   vdd    sg13_lv_pmos  w=2.375u   l=0.13u ng=1 m=4 ad=0.45125p as=0.45125p pd=2.7550u ps=2.7550u                     $ NOR: y rises when b falls (gn on path), in series with its header
XHH4   yh4   pdb4  vdd   vdd    sg13_lv_pmos  w=4.69u    l=0.13u ng=1 m=8 ad=0.89110p as=0.89110p pd=5.0700u ps=5.0700u                     $ static header (code), 4x: small stack penalty, never toggles
XHN4   y4    b     vss   vss    sg13_lv_nmos  w=1.54u    l=0.13u ng=1 m=4 ad=0.29260p as=0.29260p pd=1.9200u ps=1.9200u                     $ NOR: y falls (gn off path)
XHK4   y4    pdb4  vss   vss    sg13_lv_nmos  w=0.15u    l=0.13u ng=1 m=4 ad=0.02850p as=0.02850p pd=0.5300u ps=0.5300u                     $ keeper: holds y low (leg off) when disabled
XWP4   w4    y4    vdd   vdd    sg13_lv_pmos  w=4.555u   l=0.13u ng=1 m=4 ad=0.86545p as=0.86545p pd=4.9350u ps=4.9350u                     $ w rises (gn off path)
XWN4   w4    y4    vss   vss    sg13_lv_nmos  w=2.51u    l=0.13u ng=1 m=8 ad=0.47690p as=0.47690p pd=2.8900u ps=2.8900u                     $ w falls (gn on path)
XEP4   gn4   w4    vdd   vdd    sg13_lv_pmos  w=4.555u   l=0.13u ng=1 m=12 ad=0.86545p as=0.86545p pd=4.9350u ps=4.9350u                    $ pulls gn high: switch on
XEN4   gn4   w4    vss   vss    sg13_lv_nmos  w=2.64u    l=0.13u ng=1 m=12 ad=0.50160p as=0.50160p pd=3.0200u ps=3.0200u                    $ pulls gn low: switch off

*------------------------------------------------------------------------------
* binary leg 5 (weight 32): switch PMOS 164.7 um, NMOS 49.4 um
*------------------------------------------------------------------------------
XGN5   x5    b     xf5   vss    sg13_lv_nmos  w=3.04u    l=0.13u ng=1 m=8 ad=0.57760p as=0.57760p pd=3.4200u ps=3.4200u                     $ NAND: x falls when b rises (gp on path)
XGF5   xf5   pu5   vss   vss    sg13_lv_nmos  w=3.04u    l=0.13u ng=1 m=24 ad=0.57760p as=0.57760p pd=3.4200u ps=3.4200u                    $ static footer (code), 3x: small stack penalty, never toggles
XGP5   x5    b     vdd   vdd    sg13_lv_pmos  w=2.54u    l=0.13u ng=1 m=8 ad=0.48260p as=0.48260p pd=2.9200u ps=2.9200u                     $ NAND: x rises (gp off path)
XGK5   x5    pu5   vdd   vdd    sg13_lv_pmos  w=0.15u    l=0.13u ng=1 m=4 ad=0.02850p as=0.02850p pd=0.5300u ps=0.5300u                     $ keeper: holds x high (leg off) when disabled
XZP5   z5    x5    vdd   vdd    sg13_lv_pmos  w=4.41u    l=0.13u ng=1 m=16 ad=0.83790p as=0.83790p pd=4.7900u ps=4.7900u                    $ z rises (gp on path)
XZN5   z5    x5    vss   vss    sg13_lv_nmos  w=2.975u   l=0.13u ng=1 m=16 ad=0.56525p as=0.56525p pd=3.3550u ps=3.3550u                    $ z falls (gp off path)
XFN5   gp5   z5    vss   vss    sg13_lv_nmos  w=3.15u    l=0.13u ng=1 m=36 ad=0.59850p as=0.59850p pd=3.5300u ps=3.5300u                    $ pulls gp low: switch on
XFP5   gp5   z5    vdd   vdd    sg13_lv_pmos  w=4.5u     l=0.13u ng=1 m=40 ad=0.85500p as=0.85500p pd=4.8800u ps=4.8800u                    $ pulls gp high: switch off
XHP5   y5    b     yh5   vdd    sg13_lv_pmos  w=4.195u   l=0.13u ng=1 m=4 ad=0.79705p as=0.79705p pd=4.5750u ps=4.5750u                     $ NOR: y rises when b falls (gn on path), in series with its header
XHH5   yh5   pdb5  vdd   vdd    sg13_lv_pmos  w=4.14u    l=0.13u ng=1 m=16 ad=0.78660p as=0.78660p pd=4.5200u ps=4.5200u                    $ static header (code), 4x: small stack penalty, never toggles
XHN5   y5    b     vss   vss    sg13_lv_nmos  w=2.72u    l=0.13u ng=1 m=4 ad=0.51680p as=0.51680p pd=3.1000u ps=3.1000u                     $ NOR: y falls (gn off path)
XHK5   y5    pdb5  vss   vss    sg13_lv_nmos  w=0.15u    l=0.13u ng=1 m=4 ad=0.02850p as=0.02850p pd=0.5300u ps=0.5300u                     $ keeper: holds y low (leg off) when disabled
XWP5   w5    y5    vdd   vdd    sg13_lv_pmos  w=4.29u    l=0.13u ng=1 m=8 ad=0.81510p as=0.81510p pd=4.6700u ps=4.6700u                     $ w rises (gn off path)
XWN5   w5    y5    vss   vss    sg13_lv_nmos  w=3.15u    l=0.13u ng=1 m=12 ad=0.59850p as=0.59850p pd=3.5300u ps=3.5300u                    $ w falls (gn on path)
XEP5   gn5   w5    vdd   vdd    sg13_lv_pmos  w=4.38u    l=0.13u ng=1 m=24 ad=0.83220p as=0.83220p pd=4.7600u ps=4.7600u                    $ pulls gn high: switch on
XEN5   gn5   w5    vss   vss    sg13_lv_nmos  w=3.04u    l=0.13u ng=1 m=20 ad=0.57760p as=0.57760p pd=3.4200u ps=3.4200u                    $ pulls gn low: switch off

.ends predrv
