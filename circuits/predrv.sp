*==============================================================================
* predrv.sp  gating and taper, MUX out to drv_sst's switch gates
*==============================================================================
.subckt predrv in pu0 pu1 pu2 pu3 pu4 pu5 pd0 pd1 pd2 pd3 pd4 pd5 gp0 gp1 gp2 gp3 gp4 gp5 gp6 gn0 gn1 gn2 gn3 gn4 gn5 gn6 vdd vss

*------------------------------------------------------------------------------
* input chain: I0 (MUX load), I1 drives b (43.7 um of gating-gate inputs); every MOS is m units of predrv_rep's
*------------------------------------------------------------------------------
XI0P   i0p   in    vdd   vdd    sg13_lv_pmos  w=1.2000u l=0.13u ng=1 m=4 ad=0.22800p as=0.22800p pd=1.5800u ps=1.5800u                    $ input stage: ~11 fF on the MUX output (mux4_ea sized for ~16 fF with its wire)
XI0N   i0n   in    vss   vss    sg13_lv_nmos  w=0.7000u l=0.13u ng=1 m=4 ad=0.13300p as=0.13300p pd=1.0800u ps=1.0800u
XI1P   b     in0b  vdd   vdd    sg13_lv_pmos  w=3.9900u l=0.13u ng=1 m=4 ad=0.75810p as=0.75810p pd=4.3700u ps=4.3700u                    $ drives b (the 14 gating gates' inputs, ~55 fF)
XI1N   b     in0b  vss   vss    sg13_lv_nmos  w=2.6600u l=0.13u ng=1 m=4 ad=0.50540p as=0.50540p pd=3.0400u ps=3.0400u
XRIN   i0n   in0b  vss          rppd          w=4u l=7.100u b=0                                                                           $ ~470 ohm: delays in0b's fall (the pad's rise) by an RC that does not scale with MOS speed; 9.205u before predrv was drawn
XRIP   i0p   in0b  vss          rppd          w=4u l=0.975u b=0                                                                           $ ~80 ohm: the same for in0b's rise (the pad's fall)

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
XGN6   x6    b     xf6   vss    sg13_lv_nmos  w=1.09u   l=0.13u ng=1 m=4 ad=0.20712p as=0.20712p pd=1.4700u ps=1.4700u                    $ NAND: x falls when b rises (gp on path); 1.64x: balances gp on against gn on
XGF6   xf6   vdd   vss   vss    sg13_lv_nmos  w=3.27u   l=0.13u ng=1 m=4 ad=0.62152p as=0.62152p pd=3.6513u ps=3.6513u                    $ static footer (code), 3x: small stack penalty, never toggles
XGP6   x6    b     vdd   vdd    sg13_lv_pmos  w=0.76u   l=0.13u ng=1 m=4 ad=0.14439p as=0.14439p pd=1.1400u ps=1.1400u                    $ NAND: x rises (gp off path)
XGK6   x6    vdd   vdd   vdd    sg13_lv_pmos  w=0.1500u l=0.13u ng=1 m=4 ad=0.02850p as=0.02850p pd=0.5300u ps=0.5300u                    $ keeper: holds x high (leg off) when disabled
XZP6   z6    x6    vdd   vdd    sg13_lv_pmos  w=4.1u    l=0.13u ng=2 m=4 ad=0.77922p as=0.77922p pd=4.8612u ps=4.8612u                    $ gp chain, middle stage (z rises for gp on)
XZN6   z6    x6    vss   vss    sg13_lv_nmos  w=3.3700u l=0.13u ng=1 m=4 ad=0.64030p as=0.64030p pd=3.7500u ps=3.7500u
XFN6   gp6   z6    vss   vss    sg13_lv_nmos  w=9.33u   l=0.13u ng=3 m=4 ad=1.77292p as=1.77292p pd=10.4713u ps=10.4713u                  $ pulls gp6 low: switch on (~0.33 of the switch width)
XFP6   gp6   z6    vdd   vdd    sg13_lv_pmos  w=19.64u   l=0.13u ng=4 m=4 ad=3.73160p as=3.73160p pd=21.1600u ps=21.1600u                 $ pulls gp6 high: switch off
XHP6   y6    b     yh6   vdd    sg13_lv_pmos  w=0.3850u l=0.13u ng=1 m=4 ad=0.07337p as=0.07337p pd=0.7662u ps=0.7662u                    $ NOR: y rises when b falls (gn on path)
XHH6   yh6   vss   vdd   vdd    sg13_lv_pmos  w=1.5200u l=0.13u ng=1 m=4 ad=0.28880p as=0.28880p pd=1.9000u ps=1.9000u                    $ static header (code), 3x: small stack penalty, never toggles
XHN6   y6    b     vss   vss    sg13_lv_nmos  w=0.25u   l=0.13u ng=1 m=4 ad=0.04750p as=0.04750p pd=0.6300u ps=0.6300u                    $ NOR: y falls (gn off path)
XHK6   y6    vss   vss   vss    sg13_lv_nmos  w=0.1500u l=0.13u ng=1 m=4 ad=0.02850p as=0.02850p pd=0.5300u ps=0.5300u                    $ keeper: holds y low (leg off) when disabled
XWP6   w6    y6    vdd   vdd    sg13_lv_pmos  w=1.3000u l=0.13u ng=1 m=4 ad=0.24700p as=0.24700p pd=1.6800u ps=1.6800u                    $ gn chain, middle stage (w falls for gn on)
XWN6   w6    y6    vss   vss    sg13_lv_nmos  w=1.49u   l=0.13u ng=1 m=4 ad=0.28295p as=0.28295p pd=1.8693u ps=1.8693u
XEP6   gn6   w6    vdd   vdd    sg13_lv_pmos  w=11u      l=0.13u ng=2 m=4 ad=2.08977p as=2.08977p pd=11.7587u ps=11.7587u                 $ pulls gn6 high: switch on (~1.3 of the switch width)
XEN6   gn6   w6    vss   vss    sg13_lv_nmos  w=4.18u   l=0.13u ng=1 m=4 ad=0.79425p as=0.79425p pd=4.5603u ps=4.5603u                    $ pulls gn6 low: switch off

*------------------------------------------------------------------------------
* binary leg 0 (weight 1): switch PMOS 5.2 um, NMOS 1.6 um
*------------------------------------------------------------------------------
XGN0   x0    b     xf0   vss    sg13_lv_nmos  w=0.25u   l=0.13u ng=1 m=4 ad=0.04729p as=0.04729p pd=0.6290u ps=0.6290u                    $ NAND: x falls when b rises (gp on path); 1.64x: balances gp on against gn on
XGF0   xf0   pu0   vss   vss    sg13_lv_nmos  w=0.25u   l=0.13u ng=1 m=4 ad=0.04729p as=0.04729p pd=0.6290u ps=0.6290u                    $ static footer (code), 3x: small stack penalty, never toggles
XGP0   x0    b     vdd   vdd    sg13_lv_pmos  w=0.1500u l=0.13u ng=1 m=4 ad=0.02850p as=0.02850p pd=0.5300u ps=0.5300u                    $ NAND: x rises (gp off path)
XGK0   x0    pu0   vdd   vdd    sg13_lv_pmos  w=0.1500u l=0.13u ng=1 m=4 ad=0.02850p as=0.02850p pd=0.5300u ps=0.5300u                    $ keeper: holds x high (leg off) when disabled
XZP0   z0    x0    vdd   vdd    sg13_lv_pmos  w=0.18u   l=0.13u ng=1 m=4 ad=0.03413p as=0.03413p pd=0.5595u ps=0.5595u                    $ gp chain, middle stage (z rises for gp on)
XZN0   z0    x0    vss   vss    sg13_lv_nmos  w=0.15u   l=0.13u ng=1 m=4 ad=0.02850p as=0.02850p pd=0.5300u ps=0.5300u
XFN0   gp0   z0    vss   vss    sg13_lv_nmos  w=0.4200u l=0.13u ng=1 m=4 ad=0.07985p as=0.07985p pd=0.8003u ps=0.8003u                    $ pulls gp0 low: switch on (~0.33 of the switch width)
XFP0   gp0   z0    vdd   vdd    sg13_lv_pmos  w=0.8850u l=0.13u ng=1 m=4 ad=0.16795p as=0.16795p pd=1.2640u ps=1.2640u                    $ pulls gp0 high: switch off
XHP0   y0    b     yh0   vdd    sg13_lv_pmos  w=0.1500u l=0.13u ng=1 m=4 ad=0.02850p as=0.02850p pd=0.5300u ps=0.5300u                    $ NOR: y rises when b falls (gn on path)
XHH0   yh0   pdb0  vdd   vdd    sg13_lv_pmos  w=0.1500u l=0.13u ng=1 m=4 ad=0.02850p as=0.02850p pd=0.5300u ps=0.5300u                    $ static header (code), 3x: small stack penalty, never toggles
XHN0   y0    b     vss   vss    sg13_lv_nmos  w=0.1500u l=0.13u ng=1 m=4 ad=0.02850p as=0.02850p pd=0.5300u ps=0.5300u                    $ NOR: y falls (gn off path)
XHK0   y0    pdb0  vss   vss    sg13_lv_nmos  w=0.1500u l=0.13u ng=1 m=4 ad=0.02850p as=0.02850p pd=0.5300u ps=0.5300u                    $ keeper: holds y low (leg off) when disabled
XWP0   w0    y0    vdd   vdd    sg13_lv_pmos  w=0.1500u l=0.13u ng=1 m=4 ad=0.02850p as=0.02850p pd=0.5300u ps=0.5300u                    $ gn chain, middle stage (w falls for gn on)
XWN0   w0    y0    vss   vss    sg13_lv_nmos  w=0.1500u l=0.13u ng=1 m=4 ad=0.02850p as=0.02850p pd=0.5300u ps=0.5300u
XEP0   gn0   w0    vdd   vdd    sg13_lv_pmos  w=0.5000u l=0.13u ng=1 m=4 ad=0.09502p as=0.09502p pd=0.8802u ps=0.8802u                    $ pulls gn0 high: switch on (~1.3 of the switch width)
XEN0   gn0   w0    vss   vss    sg13_lv_nmos  w=0.2u    l=0.13u ng=1 m=4 ad=0.03800p as=0.03800p pd=0.5800u ps=0.5800u                    $ pulls gn0 low: switch off

*------------------------------------------------------------------------------
* binary leg 1 (weight 2): switch PMOS 10.3 um, NMOS 3.1 um
*------------------------------------------------------------------------------
XGN1   x1    b     xf1   vss    sg13_lv_nmos  w=0.25u   l=0.13u ng=1 m=4 ad=0.04729p as=0.04729p pd=0.6290u ps=0.6290u                    $ NAND: x falls when b rises (gp on path); 1.64x: balances gp on against gn on
XGF1   xf1   pu1   vss   vss    sg13_lv_nmos  w=0.3u    l=0.13u ng=1 m=4 ad=0.05715p as=0.05715p pd=0.6807u ps=0.6807u                    $ static footer (code), 3x: small stack penalty, never toggles
XGP1   x1    b     vdd   vdd    sg13_lv_pmos  w=0.1500u l=0.13u ng=1 m=4 ad=0.02850p as=0.02850p pd=0.5300u ps=0.5300u                    $ NAND: x rises (gp off path)
XGK1   x1    pu1   vdd   vdd    sg13_lv_pmos  w=0.1500u l=0.13u ng=1 m=4 ad=0.02850p as=0.02850p pd=0.5300u ps=0.5300u                    $ keeper: holds x high (leg off) when disabled
XZP1   z1    x1    vdd   vdd    sg13_lv_pmos  w=0.3700u l=0.13u ng=1 m=4 ad=0.07013p as=0.07013p pd=0.7490u ps=0.7490u                    $ gp chain, middle stage (z rises for gp on)
XZN1   z1    x1    vss   vss    sg13_lv_nmos  w=0.3u    l=0.13u ng=1 m=4 ad=0.05700p as=0.05700p pd=0.6800u ps=0.6800u
XFN1   gp1   z1    vss   vss    sg13_lv_nmos  w=0.84u   l=0.13u ng=1 m=4 ad=0.15973p as=0.15973p pd=1.2208u ps=1.2208u                    $ pulls gp1 low: switch on (~0.33 of the switch width)
XFP1   gp1   z1    vdd   vdd    sg13_lv_pmos  w=1.7650u l=0.13u ng=1 m=4 ad=0.33530p as=0.33530p pd=2.1448u ps=2.1448u                    $ pulls gp1 high: switch off
XHP1   y1    b     yh1   vdd    sg13_lv_pmos  w=0.1500u l=0.13u ng=1 m=4 ad=0.02850p as=0.02850p pd=0.5300u ps=0.5300u                    $ NOR: y rises when b falls (gn on path)
XHH1   yh1   pdb1  vdd   vdd    sg13_lv_pmos  w=0.1500u l=0.13u ng=1 m=4 ad=0.02850p as=0.02850p pd=0.5300u ps=0.5300u                    $ static header (code), 3x: small stack penalty, never toggles
XHN1   y1    b     vss   vss    sg13_lv_nmos  w=0.1500u l=0.13u ng=1 m=4 ad=0.02850p as=0.02850p pd=0.5300u ps=0.5300u                    $ NOR: y falls (gn off path)
XHK1   y1    pdb1  vss   vss    sg13_lv_nmos  w=0.1500u l=0.13u ng=1 m=4 ad=0.02850p as=0.02850p pd=0.5300u ps=0.5300u                    $ keeper: holds y low (leg off) when disabled
XWP1   w1    y1    vdd   vdd    sg13_lv_pmos  w=0.1500u l=0.13u ng=1 m=4 ad=0.02850p as=0.02850p pd=0.5300u ps=0.5300u                    $ gn chain, middle stage (w falls for gn on)
XWN1   w1    y1    vss   vss    sg13_lv_nmos  w=0.1500u l=0.13u ng=1 m=4 ad=0.02850p as=0.02850p pd=0.5300u ps=0.5300u
XEP1   gn1   w1    vdd   vdd    sg13_lv_pmos  w=0.99u   l=0.13u ng=1 m=4 ad=0.18809p as=0.18809p pd=1.3700u ps=1.3700u                    $ pulls gn1 high: switch on (~1.3 of the switch width)
XEN1   gn1   w1    vss   vss    sg13_lv_nmos  w=0.38u   l=0.13u ng=1 m=4 ad=0.07209p as=0.07209p pd=0.7595u ps=0.7595u                    $ pulls gn1 low: switch off

*------------------------------------------------------------------------------
* binary leg 2 (weight 4): switch PMOS 20.6 um, NMOS 6.2 um
*------------------------------------------------------------------------------
XGN2   x2    b     xf2   vss    sg13_lv_nmos  w=0.25u   l=0.13u ng=1 m=4 ad=0.04729p as=0.04729p pd=0.6290u ps=0.6290u                    $ NAND: x falls when b rises (gp on path); 1.64x: balances gp on against gn on
XGF2   xf2   pu2   vss   vss    sg13_lv_nmos  w=0.59u   l=0.13u ng=1 m=4 ad=0.11207p as=0.11207p pd=0.9698u ps=0.9698u                    $ static footer (code), 3x: small stack penalty, never toggles
XGP2   x2    b     vdd   vdd    sg13_lv_pmos  w=0.1500u l=0.13u ng=1 m=4 ad=0.02850p as=0.02850p pd=0.5300u ps=0.5300u                    $ NAND: x rises (gp off path)
XGK2   x2    pu2   vdd   vdd    sg13_lv_pmos  w=0.1500u l=0.13u ng=1 m=4 ad=0.02850p as=0.02850p pd=0.5300u ps=0.5300u                    $ keeper: holds x high (leg off) when disabled
XZP2   z2    x2    vdd   vdd    sg13_lv_pmos  w=0.74u   l=0.13u ng=1 m=4 ad=0.14073p as=0.14073p pd=1.1207u ps=1.1207u                    $ gp chain, middle stage (z rises for gp on)
XZN2   z2    x2    vss   vss    sg13_lv_nmos  w=0.61u   l=0.13u ng=1 m=4 ad=0.11589p as=0.11589p pd=0.9900u ps=0.9900u
XFN2   gp2   z2    vss   vss    sg13_lv_nmos  w=1.68u   l=0.13u ng=1 m=4 ad=0.31898p as=0.31898p pd=2.0587u ps=2.0587u                    $ pulls gp2 low: switch on (~0.33 of the switch width)
XFP2   gp2   z2    vdd   vdd    sg13_lv_pmos  w=3.5350u l=0.13u ng=1 m=4 ad=0.67185p as=0.67185p pd=3.9160u ps=3.9160u                    $ pulls gp2 high: switch off
XHP2   y2    b     yh2   vdd    sg13_lv_pmos  w=0.1500u l=0.13u ng=1 m=4 ad=0.02850p as=0.02850p pd=0.5300u ps=0.5300u                    $ NOR: y rises when b falls (gn on path)
XHH2   yh2   pdb2  vdd   vdd    sg13_lv_pmos  w=0.28u   l=0.13u ng=1 m=4 ad=0.05320p as=0.05320p pd=0.6600u ps=0.6600u                    $ static header (code), 3x: small stack penalty, never toggles
XHN2   y2    b     vss   vss    sg13_lv_nmos  w=0.1500u l=0.13u ng=1 m=4 ad=0.02850p as=0.02850p pd=0.5300u ps=0.5300u                    $ NOR: y falls (gn off path)
XHK2   y2    pdb2  vss   vss    sg13_lv_nmos  w=0.1500u l=0.13u ng=1 m=4 ad=0.02850p as=0.02850p pd=0.5300u ps=0.5300u                    $ keeper: holds y low (leg off) when disabled
XWP2   w2    y2    vdd   vdd    sg13_lv_pmos  w=0.24u   l=0.13u ng=1 m=4 ad=0.04560p as=0.04560p pd=0.6200u ps=0.6200u                    $ gn chain, middle stage (w falls for gn on)
XWN2   w2    y2    vss   vss    sg13_lv_nmos  w=0.27u   l=0.13u ng=1 m=4 ad=0.05151p as=0.05151p pd=0.6510u ps=0.6510u
XEP2   gn2   w2    vdd   vdd    sg13_lv_pmos  w=1.99u   l=0.13u ng=1 m=4 ad=0.37818p as=0.37818p pd=2.3705u ps=2.3705u                    $ pulls gn2 high: switch on (~1.3 of the switch width)
XEN2   gn2   w2    vss   vss    sg13_lv_nmos  w=0.76u   l=0.13u ng=1 m=4 ad=0.14435p as=0.14435p pd=1.1398u ps=1.1398u                    $ pulls gn2 low: switch off

*------------------------------------------------------------------------------
* binary leg 3 (weight 8): switch PMOS 41.2 um, NMOS 12.4 um
*------------------------------------------------------------------------------
XGN3   x3    b     xf3   vss    sg13_lv_nmos  w=0.3950u l=0.13u ng=1 m=4 ad=0.07493p as=0.07493p pd=0.7742u ps=0.7742u                    $ NAND: x falls when b rises (gp on path); 1.64x: balances gp on against gn on
XGF3   xf3   pu3   vss   vss    sg13_lv_nmos  w=1.1800u l=0.13u ng=1 m=4 ad=0.22398p as=0.22398p pd=1.5588u ps=1.5588u                    $ static footer (code), 3x: small stack penalty, never toggles
XGP3   x3    b     vdd   vdd    sg13_lv_pmos  w=0.27u   l=0.13u ng=1 m=4 ad=0.05130p as=0.05130p pd=0.6500u ps=0.6500u                    $ NAND: x rises (gp off path)
XGK3   x3    pu3   vdd   vdd    sg13_lv_pmos  w=0.1500u l=0.13u ng=1 m=4 ad=0.02850p as=0.02850p pd=0.5300u ps=0.5300u                    $ keeper: holds x high (leg off) when disabled
XZP3   z3    x3    vdd   vdd    sg13_lv_pmos  w=1.48u   l=0.13u ng=1 m=4 ad=0.28135p as=0.28135p pd=1.8607u ps=1.8607u                    $ gp chain, middle stage (z rises for gp on)
XZN3   z3    x3    vss   vss    sg13_lv_nmos  w=1.2150u l=0.13u ng=1 m=4 ad=0.23085p as=0.23085p pd=1.5950u ps=1.5950u
XFN3   gp3   z3    vss   vss    sg13_lv_nmos  w=3.36u   l=0.13u ng=1 m=4 ad=0.63842p as=0.63842p pd=3.7400u ps=3.7400u                    $ pulls gp3 low: switch on (~0.33 of the switch width)
XFP3   gp3   z3    vdd   vdd    sg13_lv_pmos  w=7.0700u l=0.13u ng=2 m=4 ad=1.34308p as=1.34308p pd=7.8288u ps=7.8288u                    $ pulls gp3 high: switch off
XHP3   y3    b     yh3   vdd    sg13_lv_pmos  w=0.1500u l=0.13u ng=1 m=4 ad=0.02850p as=0.02850p pd=0.5300u ps=0.5300u                    $ NOR: y rises when b falls (gn on path)
XHH3   yh3   pdb3  vdd   vdd    sg13_lv_pmos  w=0.55u   l=0.13u ng=1 m=4 ad=0.10451p as=0.10451p pd=0.9300u ps=0.9300u                    $ static header (code), 3x: small stack penalty, never toggles
XHN3   y3    b     vss   vss    sg13_lv_nmos  w=0.1500u l=0.13u ng=1 m=4 ad=0.02850p as=0.02850p pd=0.5300u ps=0.5300u                    $ NOR: y falls (gn off path)
XHK3   y3    pdb3  vss   vss    sg13_lv_nmos  w=0.1500u l=0.13u ng=1 m=4 ad=0.02850p as=0.02850p pd=0.5300u ps=0.5300u                    $ keeper: holds y low (leg off) when disabled
XWP3   w3    y3    vdd   vdd    sg13_lv_pmos  w=0.47u   l=0.13u ng=1 m=4 ad=0.08931p as=0.08931p pd=0.8500u ps=0.8500u                    $ gn chain, middle stage (w falls for gn on)
XWN3   w3    y3    vss   vss    sg13_lv_nmos  w=0.54u   l=0.13u ng=1 m=4 ad=0.10250p as=0.10250p pd=0.9195u ps=0.9195u
XEP3   gn3   w3    vdd   vdd    sg13_lv_pmos  w=3.96u   l=0.13u ng=1 m=4 ad=0.75247p as=0.75247p pd=4.3405u ps=4.3405u                    $ pulls gn3 high: switch on (~1.3 of the switch width)
XEN3   gn3   w3    vss   vss    sg13_lv_nmos  w=1.5050u l=0.13u ng=1 m=4 ad=0.28590p as=0.28590p pd=1.8847u ps=1.8847u                    $ pulls gn3 low: switch off

*------------------------------------------------------------------------------
* binary leg 4 (weight 16): switch PMOS 82.4 um, NMOS 24.7 um
*------------------------------------------------------------------------------
XGN4   x4    b     xf4   vss    sg13_lv_nmos  w=0.7850u l=0.13u ng=1 m=4 ad=0.14905p as=0.14905p pd=1.1645u ps=1.1645u                    $ NAND: x falls when b rises (gp on path); 1.64x: balances gp on against gn on
XGF4   xf4   pu4   vss   vss    sg13_lv_nmos  w=2.36u   l=0.13u ng=1 m=4 ad=0.44846p as=0.44846p pd=2.7403u ps=2.7403u                    $ static footer (code), 3x: small stack penalty, never toggles
XGP4   x4    b     vdd   vdd    sg13_lv_pmos  w=0.5450u l=0.13u ng=1 m=4 ad=0.10355p as=0.10355p pd=0.9250u ps=0.9250u                    $ NAND: x rises (gp off path)
XGK4   x4    pu4   vdd   vdd    sg13_lv_pmos  w=0.1500u l=0.13u ng=1 m=4 ad=0.02850p as=0.02850p pd=0.5300u ps=0.5300u                    $ keeper: holds x high (leg off) when disabled
XZP4   z4    x4    vdd   vdd    sg13_lv_pmos  w=2.9550u l=0.13u ng=1 m=4 ad=0.56137p as=0.56137p pd=3.3345u ps=3.3345u                    $ gp chain, middle stage (z rises for gp on)
XZN4   z4    x4    vss   vss    sg13_lv_nmos  w=2.43u   l=0.13u ng=1 m=4 ad=0.46169p as=0.46169p pd=2.8100u ps=2.8100u
XFN4   gp4   z4    vss   vss    sg13_lv_nmos  w=6.7200u l=0.13u ng=2 m=4 ad=1.27685p as=1.27685p pd=7.4802u ps=7.4802u                    $ pulls gp4 low: switch on (~0.33 of the switch width)
XFP4   gp4   z4    vdd   vdd    sg13_lv_pmos  w=14.13u   l=0.13u ng=3 m=4 ad=2.68455p as=2.68455p pd=15.2693u ps=15.2693u                 $ pulls gp4 high: switch off
XHP4   y4    b     yh4   vdd    sg13_lv_pmos  w=0.28u   l=0.13u ng=1 m=4 ad=0.05326p as=0.05326p pd=0.6602u ps=0.6602u                    $ NOR: y rises when b falls (gn on path)
XHH4   yh4   pdb4  vdd   vdd    sg13_lv_pmos  w=1.0950u l=0.13u ng=1 m=4 ad=0.20805p as=0.20805p pd=1.4750u ps=1.4750u                    $ static header (code), 3x: small stack penalty, never toggles
XHN4   y4    b     vss   vss    sg13_lv_nmos  w=0.18u   l=0.13u ng=1 m=4 ad=0.03420p as=0.03420p pd=0.5600u ps=0.5600u                    $ NOR: y falls (gn off path)
XHK4   y4    pdb4  vss   vss    sg13_lv_nmos  w=0.1500u l=0.13u ng=1 m=4 ad=0.02850p as=0.02850p pd=0.5300u ps=0.5300u                    $ keeper: holds y low (leg off) when disabled
XWP4   w4    y4    vdd   vdd    sg13_lv_pmos  w=0.94u   l=0.13u ng=1 m=4 ad=0.17861p as=0.17861p pd=1.3200u ps=1.3200u                    $ gn chain, middle stage (w falls for gn on)
XWN4   w4    y4    vss   vss    sg13_lv_nmos  w=1.0750u l=0.13u ng=1 m=4 ad=0.20408p as=0.20408p pd=1.4540u ps=1.4540u
XEP4   gn4   w4    vdd   vdd    sg13_lv_pmos  w=7.92u   l=0.13u ng=2 m=4 ad=1.50495p as=1.50495p pd=8.6808u ps=8.6808u                    $ pulls gn4 high: switch on (~1.3 of the switch width)
XEN4   gn4   w4    vss   vss    sg13_lv_nmos  w=3.01u   l=0.13u ng=1 m=4 ad=0.57194p as=0.57194p pd=3.3902u ps=3.3902u                    $ pulls gn4 low: switch off

*------------------------------------------------------------------------------
* binary leg 5 (weight 32): switch PMOS 164.7 um, NMOS 49.4 um
*------------------------------------------------------------------------------
XGN5   x5    b     xf5   vss    sg13_lv_nmos  w=1.5700u l=0.13u ng=1 m=4 ad=0.29812p as=0.29812p pd=1.9490u ps=1.9490u                    $ NAND: x falls when b rises (gp on path); 1.64x: balances gp on against gn on
XGF5   xf5   pu5   vss   vss    sg13_lv_nmos  w=4.71u   l=0.13u ng=1 m=4 ad=0.89468p as=0.89468p pd=5.0887u ps=5.0887u                    $ static footer (code), 3x: small stack penalty, never toggles
XGP5   x5    b     vdd   vdd    sg13_lv_pmos  w=1.0900u l=0.13u ng=1 m=4 ad=0.20710p as=0.20710p pd=1.4700u ps=1.4700u                    $ NAND: x rises (gp off path)
XGK5   x5    pu5   vdd   vdd    sg13_lv_pmos  w=0.1500u l=0.13u ng=1 m=4 ad=0.02850p as=0.02850p pd=0.5300u ps=0.5300u                    $ keeper: holds x high (leg off) when disabled
XZP5   z5    x5    vdd   vdd    sg13_lv_pmos  w=5.9100u l=0.13u ng=2 m=4 ad=1.12275p as=1.12275p pd=6.6692u ps=6.6692u                    $ gp chain, middle stage (z rises for gp on)
XZN5   z5    x5    vss   vss    sg13_lv_nmos  w=4.85u   l=0.13u ng=2 m=4 ad=0.92150p as=0.92150p pd=5.6100u ps=5.6100u
XFN5   gp5   z5    vss   vss    sg13_lv_nmos  w=13.4400u l=0.13u ng=4 m=4 ad=2.55370p as=2.55370p pd=14.9605u ps=14.9605u                 $ pulls gp5 low: switch on (~0.33 of the switch width)
XFP5   gp5   z5    vdd   vdd    sg13_lv_pmos  w=28.26u   l=0.13u ng=6 m=4 ad=5.36945p as=5.36945p pd=30.5402u ps=30.5402u                 $ pulls gp5 high: switch off
XHP5   y5    b     yh5   vdd    sg13_lv_pmos  w=0.5550u l=0.13u ng=1 m=4 ad=0.10555p as=0.10555p pd=0.9355u ps=0.9355u                    $ NOR: y rises when b falls (gn on path)
XHH5   yh5   pdb5  vdd   vdd    sg13_lv_pmos  w=2.1900u l=0.13u ng=1 m=4 ad=0.41610p as=0.41610p pd=2.5700u ps=2.5700u                    $ static header (code), 3x: small stack penalty, never toggles
XHN5   y5    b     vss   vss    sg13_lv_nmos  w=0.3650u l=0.13u ng=1 m=4 ad=0.06935p as=0.06935p pd=0.7450u ps=0.7450u                    $ NOR: y falls (gn off path)
XHK5   y5    pdb5  vss   vss    sg13_lv_nmos  w=0.1500u l=0.13u ng=1 m=4 ad=0.02850p as=0.02850p pd=0.5300u ps=0.5300u                    $ keeper: holds y low (leg off) when disabled
XWP5   w5    y5    vdd   vdd    sg13_lv_pmos  w=1.87u   l=0.13u ng=1 m=4 ad=0.35530p as=0.35530p pd=2.2500u ps=2.2500u                    $ gn chain, middle stage (w falls for gn on)
XWN5   w5    y5    vss   vss    sg13_lv_nmos  w=2.15u   l=0.13u ng=1 m=4 ad=0.40863p as=0.40863p pd=2.5305u ps=2.5305u
XEP5   gn5   w5    vdd   vdd    sg13_lv_pmos  w=15.855u  l=0.13u ng=3 m=4 ad=3.01229p as=3.01229p pd=16.9942u ps=16.9942u                 $ pulls gn5 high: switch on (~1.3 of the switch width)
XEN5   gn5   w5    vss   vss    sg13_lv_nmos  w=6.02u   l=0.13u ng=2 m=4 ad=1.14390p as=1.14390p pd=6.7805u ps=6.7805u                    $ pulls gn5 low: switch off

.ends predrv
