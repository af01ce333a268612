*==============================================================================
* zq_rep.sp  quarter-scale calibration legs on the calibration pin
*==============================================================================
.subckt zq_rep zq zqm pu0 pu1 pu2 pu3 pu4 pu5 pd0 pd1 pd2 pd3 pd4 pd5 en vdd vss

*------------------------------------------------------------------------------
* code gating by en (static: DC only, no predriver)
*------------------------------------------------------------------------------
* en gates the code, not the legs' supply: every leg's gate goes to its off rail, so no
* DC path is left, and with en high each gate is at the same rail as before, so the
* legs' resistance (the calibrated code) is unchanged. A header or footer switch
* would add its own resistance in series with every copy.
XEP1  enb  en   vdd  vdd  sg13_lv_pmos  w=0.30u l=0.13u ng=1 ad=0.0570p as=0.0570p pd=0.680u ps=0.680u  $ en's only load on the logic: one minimum gate
XEN1  enb  en   vss  vss  sg13_lv_nmos  w=0.15u l=0.13u ng=1 ad=0.0285p as=0.0285p pd=0.530u ps=0.530u
XEP2  enl  enb  vdd  vdd  sg13_lv_pmos  w=0.60u l=0.13u ng=1 ad=0.1140p as=0.1140p pd=0.980u ps=0.980u  $ 12 NAND inputs and the pull-down base leg's gate
XEN2  enl  enb  vss  vss  sg13_lv_nmos  w=0.30u l=0.13u ng=1 ad=0.0570p as=0.0570p pd=0.680u ps=0.680u
XEP3  pbg  enl  vdd  vdd  sg13_lv_pmos  w=1.20u l=0.13u ng=1 ad=0.2280p as=0.2280p pd=1.580u ps=1.580u  $ both pull-up base legs' gates, ~60 um of PMOS
XEN3  pbg  enl  vss  vss  sg13_lv_nmos  w=0.60u l=0.13u ng=1 ad=0.1140p as=0.1140p pd=0.980u ps=0.980u
* pull-up legs: gate = not (pu_i and en) (low turns the PMOS on), one NAND feeds both copies
XCP0  pub0 pu0  vdd  vdd  sg13_lv_pmos  w=0.30u l=0.13u ng=1 ad=0.0570p as=0.0570p pd=0.680u ps=0.680u  $ static code NAND, minimum
XCE0  pub0 enl  vdd  vdd  sg13_lv_pmos  w=0.30u l=0.13u ng=1 ad=0.0570p as=0.0570p pd=0.680u ps=0.680u
XCN0  pub0 pu0  cs0  vss  sg13_lv_nmos  w=0.30u l=0.13u ng=1 ad=0.0570p as=0.0570p pd=0.680u ps=0.680u  $ two in series: each twice the inverter's 0.15 um
XCF0  cs0  enl  vss  vss  sg13_lv_nmos  w=0.30u l=0.13u ng=1 ad=0.0570p as=0.0570p pd=0.680u ps=0.680u
XCP1  pub1 pu1  vdd  vdd  sg13_lv_pmos  w=0.30u l=0.13u ng=1 ad=0.0570p as=0.0570p pd=0.680u ps=0.680u
XCE1  pub1 enl  vdd  vdd  sg13_lv_pmos  w=0.30u l=0.13u ng=1 ad=0.0570p as=0.0570p pd=0.680u ps=0.680u
XCN1  pub1 pu1  cs1  vss  sg13_lv_nmos  w=0.30u l=0.13u ng=1 ad=0.0570p as=0.0570p pd=0.680u ps=0.680u
XCF1  cs1  enl  vss  vss  sg13_lv_nmos  w=0.30u l=0.13u ng=1 ad=0.0570p as=0.0570p pd=0.680u ps=0.680u
XCP2  pub2 pu2  vdd  vdd  sg13_lv_pmos  w=0.30u l=0.13u ng=1 ad=0.0570p as=0.0570p pd=0.680u ps=0.680u
XCE2  pub2 enl  vdd  vdd  sg13_lv_pmos  w=0.30u l=0.13u ng=1 ad=0.0570p as=0.0570p pd=0.680u ps=0.680u
XCN2  pub2 pu2  cs2  vss  sg13_lv_nmos  w=0.30u l=0.13u ng=1 ad=0.0570p as=0.0570p pd=0.680u ps=0.680u
XCF2  cs2  enl  vss  vss  sg13_lv_nmos  w=0.30u l=0.13u ng=1 ad=0.0570p as=0.0570p pd=0.680u ps=0.680u
XCP3  pub3 pu3  vdd  vdd  sg13_lv_pmos  w=0.30u l=0.13u ng=1 ad=0.0570p as=0.0570p pd=0.680u ps=0.680u
XCE3  pub3 enl  vdd  vdd  sg13_lv_pmos  w=0.30u l=0.13u ng=1 ad=0.0570p as=0.0570p pd=0.680u ps=0.680u
XCN3  pub3 pu3  cs3  vss  sg13_lv_nmos  w=0.30u l=0.13u ng=1 ad=0.0570p as=0.0570p pd=0.680u ps=0.680u
XCF3  cs3  enl  vss  vss  sg13_lv_nmos  w=0.30u l=0.13u ng=1 ad=0.0570p as=0.0570p pd=0.680u ps=0.680u
XCP4  pub4 pu4  vdd  vdd  sg13_lv_pmos  w=0.30u l=0.13u ng=1 ad=0.0570p as=0.0570p pd=0.680u ps=0.680u
XCE4  pub4 enl  vdd  vdd  sg13_lv_pmos  w=0.30u l=0.13u ng=1 ad=0.0570p as=0.0570p pd=0.680u ps=0.680u
XCN4  pub4 pu4  cs4  vss  sg13_lv_nmos  w=0.30u l=0.13u ng=1 ad=0.0570p as=0.0570p pd=0.680u ps=0.680u
XCF4  cs4  enl  vss  vss  sg13_lv_nmos  w=0.30u l=0.13u ng=1 ad=0.0570p as=0.0570p pd=0.680u ps=0.680u
XCP5  pub5 pu5  vdd  vdd  sg13_lv_pmos  w=0.30u l=0.13u ng=1 ad=0.0570p as=0.0570p pd=0.680u ps=0.680u
XCE5  pub5 enl  vdd  vdd  sg13_lv_pmos  w=0.30u l=0.13u ng=1 ad=0.0570p as=0.0570p pd=0.680u ps=0.680u
XCN5  pub5 pu5  cs5  vss  sg13_lv_nmos  w=0.30u l=0.13u ng=1 ad=0.0570p as=0.0570p pd=0.680u ps=0.680u
XCF5  cs5  enl  vss  vss  sg13_lv_nmos  w=0.30u l=0.13u ng=1 ad=0.0570p as=0.0570p pd=0.680u ps=0.680u
* pull-down legs: gate = pd_i and en, at the rails (NAND, then a minimum inverter)
XIP0  pdb0 pd0  vdd  vdd  sg13_lv_pmos  w=0.30u l=0.13u ng=1 ad=0.0570p as=0.0570p pd=0.680u ps=0.680u  $ static code NAND, minimum
XIE0  pdb0 enl  vdd  vdd  sg13_lv_pmos  w=0.30u l=0.13u ng=1 ad=0.0570p as=0.0570p pd=0.680u ps=0.680u
XIN0  pdb0 pd0  ds0  vss  sg13_lv_nmos  w=0.30u l=0.13u ng=1 ad=0.0570p as=0.0570p pd=0.680u ps=0.680u
XIF0  ds0  enl  vss  vss  sg13_lv_nmos  w=0.30u l=0.13u ng=1 ad=0.0570p as=0.0570p pd=0.680u ps=0.680u
XJP0  pdg0 pdb0 vdd  vdd  sg13_lv_pmos  w=0.30u l=0.13u ng=1 ad=0.0570p as=0.0570p pd=0.680u ps=0.680u  $ inverter: the leg's gate at a rail
XJN0  pdg0 pdb0 vss  vss  sg13_lv_nmos  w=0.15u l=0.13u ng=1 ad=0.0285p as=0.0285p pd=0.530u ps=0.530u
XIP1  pdb1 pd1  vdd  vdd  sg13_lv_pmos  w=0.30u l=0.13u ng=1 ad=0.0570p as=0.0570p pd=0.680u ps=0.680u
XIE1  pdb1 enl  vdd  vdd  sg13_lv_pmos  w=0.30u l=0.13u ng=1 ad=0.0570p as=0.0570p pd=0.680u ps=0.680u
XIN1  pdb1 pd1  ds1  vss  sg13_lv_nmos  w=0.30u l=0.13u ng=1 ad=0.0570p as=0.0570p pd=0.680u ps=0.680u
XIF1  ds1  enl  vss  vss  sg13_lv_nmos  w=0.30u l=0.13u ng=1 ad=0.0570p as=0.0570p pd=0.680u ps=0.680u
XJP1  pdg1 pdb1 vdd  vdd  sg13_lv_pmos  w=0.30u l=0.13u ng=1 ad=0.0570p as=0.0570p pd=0.680u ps=0.680u
XJN1  pdg1 pdb1 vss  vss  sg13_lv_nmos  w=0.15u l=0.13u ng=1 ad=0.0285p as=0.0285p pd=0.530u ps=0.530u
XIP2  pdb2 pd2  vdd  vdd  sg13_lv_pmos  w=0.30u l=0.13u ng=1 ad=0.0570p as=0.0570p pd=0.680u ps=0.680u
XIE2  pdb2 enl  vdd  vdd  sg13_lv_pmos  w=0.30u l=0.13u ng=1 ad=0.0570p as=0.0570p pd=0.680u ps=0.680u
XIN2  pdb2 pd2  ds2  vss  sg13_lv_nmos  w=0.30u l=0.13u ng=1 ad=0.0570p as=0.0570p pd=0.680u ps=0.680u
XIF2  ds2  enl  vss  vss  sg13_lv_nmos  w=0.30u l=0.13u ng=1 ad=0.0570p as=0.0570p pd=0.680u ps=0.680u
XJP2  pdg2 pdb2 vdd  vdd  sg13_lv_pmos  w=0.30u l=0.13u ng=1 ad=0.0570p as=0.0570p pd=0.680u ps=0.680u
XJN2  pdg2 pdb2 vss  vss  sg13_lv_nmos  w=0.15u l=0.13u ng=1 ad=0.0285p as=0.0285p pd=0.530u ps=0.530u
XIP3  pdb3 pd3  vdd  vdd  sg13_lv_pmos  w=0.30u l=0.13u ng=1 ad=0.0570p as=0.0570p pd=0.680u ps=0.680u
XIE3  pdb3 enl  vdd  vdd  sg13_lv_pmos  w=0.30u l=0.13u ng=1 ad=0.0570p as=0.0570p pd=0.680u ps=0.680u
XIN3  pdb3 pd3  ds3  vss  sg13_lv_nmos  w=0.30u l=0.13u ng=1 ad=0.0570p as=0.0570p pd=0.680u ps=0.680u
XIF3  ds3  enl  vss  vss  sg13_lv_nmos  w=0.30u l=0.13u ng=1 ad=0.0570p as=0.0570p pd=0.680u ps=0.680u
XJP3  pdg3 pdb3 vdd  vdd  sg13_lv_pmos  w=0.30u l=0.13u ng=1 ad=0.0570p as=0.0570p pd=0.680u ps=0.680u
XJN3  pdg3 pdb3 vss  vss  sg13_lv_nmos  w=0.15u l=0.13u ng=1 ad=0.0285p as=0.0285p pd=0.530u ps=0.530u
XIP4  pdb4 pd4  vdd  vdd  sg13_lv_pmos  w=0.30u l=0.13u ng=1 ad=0.0570p as=0.0570p pd=0.680u ps=0.680u
XIE4  pdb4 enl  vdd  vdd  sg13_lv_pmos  w=0.30u l=0.13u ng=1 ad=0.0570p as=0.0570p pd=0.680u ps=0.680u
XIN4  pdb4 pd4  ds4  vss  sg13_lv_nmos  w=0.30u l=0.13u ng=1 ad=0.0570p as=0.0570p pd=0.680u ps=0.680u
XIF4  ds4  enl  vss  vss  sg13_lv_nmos  w=0.30u l=0.13u ng=1 ad=0.0570p as=0.0570p pd=0.680u ps=0.680u
XJP4  pdg4 pdb4 vdd  vdd  sg13_lv_pmos  w=0.30u l=0.13u ng=1 ad=0.0570p as=0.0570p pd=0.680u ps=0.680u
XJN4  pdg4 pdb4 vss  vss  sg13_lv_nmos  w=0.15u l=0.13u ng=1 ad=0.0285p as=0.0285p pd=0.530u ps=0.530u
XIP5  pdb5 pd5  vdd  vdd  sg13_lv_pmos  w=0.30u l=0.13u ng=1 ad=0.0570p as=0.0570p pd=0.680u ps=0.680u
XIE5  pdb5 enl  vdd  vdd  sg13_lv_pmos  w=0.30u l=0.13u ng=1 ad=0.0570p as=0.0570p pd=0.680u ps=0.680u
XIN5  pdb5 pd5  ds5  vss  sg13_lv_nmos  w=0.30u l=0.13u ng=1 ad=0.0570p as=0.0570p pd=0.680u ps=0.680u
XIF5  ds5  enl  vss  vss  sg13_lv_nmos  w=0.30u l=0.13u ng=1 ad=0.0570p as=0.0570p pd=0.680u ps=0.680u
XJP5  pdg5 pdb5 vdd  vdd  sg13_lv_pmos  w=0.30u l=0.13u ng=1 ad=0.0570p as=0.0570p pd=0.680u ps=0.680u
XJN5  pdg5 pdb5 vss  vss  sg13_lv_nmos  w=0.15u l=0.13u ng=1 ad=0.0285p as=0.0285p pd=0.530u ps=0.530u

*------------------------------------------------------------------------------
* pull-up copy A: vdd to the calibration pin zq
*------------------------------------------------------------------------------
* Every leg is drv_rep's pull-up leg device for device (1/4 of drv_sst's fingers, rsil 1/4
* wide at the same length, 1.5% longer on the narrow legs for exactly 4x R).
XAP6  ua6 pbg  vdd vdd  sg13_lv_pmos  w=28.60u l=0.13u ng=8  ad=5.4340p as=5.4340p pd=31.640u ps=31.640u  $ base leg switch ~80 ohm (20% of 400)
XAR6  ua6 zq   vss      rsil          w=1.00u  l=44.87u  b=0                                               $ base leg rsil 320 ohm, 1/4 of drv_sst's 4 um
XAP0  ua0 pub0 vdd vdd  sg13_lv_pmos  w=1.29u  l=0.13u ng=1  ad=0.2451p as=0.2451p pd=1.670u  ps=1.670u   $ leg 0 switch ~1778 ohm (20% of 8889)
XAR0  ua0 zq   vss      rsil          w=0.50u  l=516.78u b=0                                               $ leg 0 rsil 7111 ohm
XAP1  ua1 pub1 vdd vdd  sg13_lv_pmos  w=2.57u  l=0.13u ng=1  ad=0.4883p as=0.4883p pd=2.950u  ps=2.950u   $ leg 1 switch ~889 ohm
XAR1  ua1 zq   vss      rsil          w=0.50u  l=257.74u b=0                                               $ leg 1 rsil 3556 ohm
XAP2  ua2 pub2 vdd vdd  sg13_lv_pmos  w=5.15u  l=0.13u ng=2  ad=0.9785p as=0.9785p pd=5.910u  ps=5.910u   $ leg 2 switch ~444 ohm
XAR2  ua2 zq   vss      rsil          w=0.50u  l=128.21u b=0                                               $ leg 2 rsil 1778 ohm
XAP3  ua3 pub3 vdd vdd  sg13_lv_pmos  w=10.30u l=0.13u ng=3  ad=1.9570p as=1.9570p pd=11.440u ps=11.440u  $ leg 3 switch ~222 ohm
XAR3  ua3 zq   vss      rsil          w=0.50u  l=63.45u  b=0                                               $ leg 3 rsil 889 ohm
XAP4  ua4 pub4 vdd vdd  sg13_lv_pmos  w=20.59u l=0.13u ng=6  ad=3.9121p as=3.9121p pd=22.870u ps=22.870u  $ leg 4 switch ~111 ohm
XAR4  ua4 zq   vss      rsil          w=0.72u  l=45.05u  b=0                                               $ leg 4 rsil 444 ohm
XAP5  ua5 pub5 vdd vdd  sg13_lv_pmos  w=41.18u l=0.13u ng=11 ad=7.8242p as=7.8242p pd=45.360u ps=45.360u  $ leg 5 switch ~56 ohm
XAR5  ua5 zq   vss      rsil          w=1.44u  l=44.74u  b=0                                               $ leg 5 rsil 222 ohm

*------------------------------------------------------------------------------
* pull-up copy B: vdd to zqm (the pull-down's reference), same as copy A
*------------------------------------------------------------------------------
XBP6  ub6 pbg  vdd vdd  sg13_lv_pmos  w=28.60u l=0.13u ng=8  ad=5.4340p as=5.4340p pd=31.640u ps=31.640u  $ as XAP6
XBR6  ub6 zqm  vss      rsil          w=1.00u  l=44.87u  b=0
XBP0  ub0 pub0 vdd vdd  sg13_lv_pmos  w=1.29u  l=0.13u ng=1  ad=0.2451p as=0.2451p pd=1.670u  ps=1.670u
XBR0  ub0 zqm  vss      rsil          w=0.50u  l=516.78u b=0
XBP1  ub1 pub1 vdd vdd  sg13_lv_pmos  w=2.57u  l=0.13u ng=1  ad=0.4883p as=0.4883p pd=2.950u  ps=2.950u
XBR1  ub1 zqm  vss      rsil          w=0.50u  l=257.74u b=0
XBP2  ub2 pub2 vdd vdd  sg13_lv_pmos  w=5.15u  l=0.13u ng=2  ad=0.9785p as=0.9785p pd=5.910u  ps=5.910u
XBR2  ub2 zqm  vss      rsil          w=0.50u  l=128.21u b=0
XBP3  ub3 pub3 vdd vdd  sg13_lv_pmos  w=10.30u l=0.13u ng=3  ad=1.9570p as=1.9570p pd=11.440u ps=11.440u
XBR3  ub3 zqm  vss      rsil          w=0.50u  l=63.45u  b=0
XBP4  ub4 pub4 vdd vdd  sg13_lv_pmos  w=20.59u l=0.13u ng=6  ad=3.9121p as=3.9121p pd=22.870u ps=22.870u
XBR4  ub4 zqm  vss      rsil          w=0.72u  l=45.05u  b=0
XBP5  ub5 pub5 vdd vdd  sg13_lv_pmos  w=41.18u l=0.13u ng=11 ad=7.8242p as=7.8242p pd=45.360u ps=45.360u
XBR5  ub5 zqm  vss      rsil          w=1.44u  l=44.74u  b=0

*------------------------------------------------------------------------------
* pull-down copy: zqm to vss
*------------------------------------------------------------------------------
* drv_rep's pull-down legs device for device.
XDN6  dd6 enl  vss vss  sg13_lv_nmos  w=8.58u  l=0.13u ng=3  ad=1.6302p as=1.6302p pd=9.720u  ps=9.720u   $ base leg switch ~80 ohm (20% of 400)
XDR6  dd6 zqm  vss      rsil          w=1.00u  l=44.87u  b=0                                               $ base leg rsil 320 ohm
XDN0  dd0 pdg0 vss vss  sg13_lv_nmos  w=0.39u  l=0.13u ng=1  ad=0.0741p as=0.0741p pd=0.770u  ps=0.770u   $ leg 0 switch ~1778 ohm
XDR0  dd0 zqm  vss      rsil          w=0.50u  l=516.78u b=0                                               $ leg 0 rsil 7111 ohm
XDN1  dd1 pdg1 vss vss  sg13_lv_nmos  w=0.77u  l=0.13u ng=1  ad=0.1463p as=0.1463p pd=1.150u  ps=1.150u   $ leg 1 switch ~889 ohm
XDR1  dd1 zqm  vss      rsil          w=0.50u  l=257.74u b=0                                               $ leg 1 rsil 3556 ohm
XDN2  dd2 pdg2 vss vss  sg13_lv_nmos  w=1.55u  l=0.13u ng=1  ad=0.2945p as=0.2945p pd=1.930u  ps=1.930u   $ leg 2 switch ~444 ohm
XDR2  dd2 zqm  vss      rsil          w=0.50u  l=128.21u b=0                                               $ leg 2 rsil 1778 ohm
XDN3  dd3 pdg3 vss vss  sg13_lv_nmos  w=3.09u  l=0.13u ng=1  ad=0.5871p as=0.5871p pd=3.470u  ps=3.470u   $ leg 3 switch ~222 ohm
XDR3  dd3 zqm  vss      rsil          w=0.50u  l=63.45u  b=0                                               $ leg 3 rsil 889 ohm
XDN4  dd4 pdg4 vss vss  sg13_lv_nmos  w=6.18u  l=0.13u ng=2  ad=1.1742p as=1.1742p pd=6.940u  ps=6.940u   $ leg 4 switch ~111 ohm
XDR4  dd4 zqm  vss      rsil          w=0.72u  l=45.05u  b=0                                               $ leg 4 rsil 444 ohm
XDN5  dd5 pdg5 vss vss  sg13_lv_nmos  w=12.36u l=0.13u ng=4  ad=2.3484p as=2.3484p pd=13.880u ps=13.880u  $ leg 5 switch ~56 ohm
XDR5  dd5 zqm  vss      rsil          w=1.44u  l=44.74u  b=0                                               $ leg 5 rsil 222 ohm

*------------------------------------------------------------------------------
* estimated wire loads
*------------------------------------------------------------------------------
Cw_zq   zq   vss  5f  $ 50 um of M3 from the legs to the calibration pad
Cw_zqm  zqm  vss  2f  $ the legs' common node and its run to zq_cmp

.ends zq_rep
