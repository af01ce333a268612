*==============================================================================
* slicer_ap.sp  slicer's sampling instant by an input step scan
*==============================================================================
.include header.spice
.include cells.spice

*------------------------------------------------------------------------------
* scan
*------------------------------------------------------------------------------
* Copy i sees its input step up 80 mV at ts0 + i*dts; a step before the slicer's
* sampling instant is decided 1, after it 0. The step comes from 50 ohm in 10 ps:
* sum's own RC is in the step responses, not here.
.param tclk = 0.4n
.param ts0  = @TS0@
.param dts  = @DTS@
.param cm   = {0.625*vdd}        $ the lane's common mode at sum
.param lo   = {cm-0.04}
.param hi   = {cm+0.04}
.csparam tclk = {tclk}

*------------------------------------------------------------------------------
* clock, reference and the copies (each on its own ckbuf, as in the lane)
*------------------------------------------------------------------------------
vd     vdd   0  {vdd}
vs     vss   0  0
Vck    cks   0  PULSE(0 {vdd} {tclk} 30p 30p {2*416.667p-30p} {4*416.667p})
Rck    cks   ckin  50
vrf    rfs   0  {cm}
Xb0   ckin   sck0   vdd vss  ckbuf
Vin0  ins0   0  PWL(0 {lo} {ts0+0*dts} {lo} {ts0+0*dts+10p} {hi})
Rin0  ins0   in0   50
Rrf0  rfs    rf0   2.5k
XCr0  rf0    vss  cap_cmim  w=19.5u l=19.5u
Xs0   in0  rf0  sck0   q0  qb0   vdd vss  slicer_sa
Cq0   q0    vss  5f
Xb1   ckin   sck1   vdd vss  ckbuf
Vin1  ins1   0  PWL(0 {lo} {ts0+1*dts} {lo} {ts0+1*dts+10p} {hi})
Rin1  ins1   in1   50
Rrf1  rfs    rf1   2.5k
XCr1  rf1    vss  cap_cmim  w=19.5u l=19.5u
Xs1   in1  rf1  sck1   q1  qb1   vdd vss  slicer_sa
Cq1   q1    vss  5f
Xb2   ckin   sck2   vdd vss  ckbuf
Vin2  ins2   0  PWL(0 {lo} {ts0+2*dts} {lo} {ts0+2*dts+10p} {hi})
Rin2  ins2   in2   50
Rrf2  rfs    rf2   2.5k
XCr2  rf2    vss  cap_cmim  w=19.5u l=19.5u
Xs2   in2  rf2  sck2   q2  qb2   vdd vss  slicer_sa
Cq2   q2    vss  5f
Xb3   ckin   sck3   vdd vss  ckbuf
Vin3  ins3   0  PWL(0 {lo} {ts0+3*dts} {lo} {ts0+3*dts+10p} {hi})
Rin3  ins3   in3   50
Rrf3  rfs    rf3   2.5k
XCr3  rf3    vss  cap_cmim  w=19.5u l=19.5u
Xs3   in3  rf3  sck3   q3  qb3   vdd vss  slicer_sa
Cq3   q3    vss  5f
Xb4   ckin   sck4   vdd vss  ckbuf
Vin4  ins4   0  PWL(0 {lo} {ts0+4*dts} {lo} {ts0+4*dts+10p} {hi})
Rin4  ins4   in4   50
Rrf4  rfs    rf4   2.5k
XCr4  rf4    vss  cap_cmim  w=19.5u l=19.5u
Xs4   in4  rf4  sck4   q4  qb4   vdd vss  slicer_sa
Cq4   q4    vss  5f
Xb5   ckin   sck5   vdd vss  ckbuf
Vin5  ins5   0  PWL(0 {lo} {ts0+5*dts} {lo} {ts0+5*dts+10p} {hi})
Rin5  ins5   in5   50
Rrf5  rfs    rf5   2.5k
XCr5  rf5    vss  cap_cmim  w=19.5u l=19.5u
Xs5   in5  rf5  sck5   q5  qb5   vdd vss  slicer_sa
Cq5   q5    vss  5f
Xb6   ckin   sck6   vdd vss  ckbuf
Vin6  ins6   0  PWL(0 {lo} {ts0+6*dts} {lo} {ts0+6*dts+10p} {hi})
Rin6  ins6   in6   50
Rrf6  rfs    rf6   2.5k
XCr6  rf6    vss  cap_cmim  w=19.5u l=19.5u
Xs6   in6  rf6  sck6   q6  qb6   vdd vss  slicer_sa
Cq6   q6    vss  5f
Xb7   ckin   sck7   vdd vss  ckbuf
Vin7  ins7   0  PWL(0 {lo} {ts0+7*dts} {lo} {ts0+7*dts+10p} {hi})
Rin7  ins7   in7   50
Rrf7  rfs    rf7   2.5k
XCr7  rf7    vss  cap_cmim  w=19.5u l=19.5u
Xs7   in7  rf7  sck7   q7  qb7   vdd vss  slicer_sa
Cq7   q7    vss  5f
Xb8   ckin   sck8   vdd vss  ckbuf
Vin8  ins8   0  PWL(0 {lo} {ts0+8*dts} {lo} {ts0+8*dts+10p} {hi})
Rin8  ins8   in8   50
Rrf8  rfs    rf8   2.5k
XCr8  rf8    vss  cap_cmim  w=19.5u l=19.5u
Xs8   in8  rf8  sck8   q8  qb8   vdd vss  slicer_sa
Cq8   q8    vss  5f
Xb9   ckin   sck9   vdd vss  ckbuf
Vin9  ins9   0  PWL(0 {lo} {ts0+9*dts} {lo} {ts0+9*dts+10p} {hi})
Rin9  ins9   in9   50
Rrf9  rfs    rf9   2.5k
XCr9  rf9    vss  cap_cmim  w=19.5u l=19.5u
Xs9   in9  rf9  sck9   q9  qb9   vdd vss  slicer_sa
Cq9   q9    vss  5f
Xb10  ckin   sck10  vdd vss  ckbuf
Vin10 ins10  0  PWL(0 {lo} {ts0+10*dts} {lo} {ts0+10*dts+10p} {hi})
Rin10 ins10  in10  50
Rrf10 rfs    rf10  2.5k
XCr10 rf10   vss  cap_cmim  w=19.5u l=19.5u
Xs10  in10 rf10 sck10  q10 qb10  vdd vss  slicer_sa
Cq10  q10   vss  5f
Xb11  ckin   sck11  vdd vss  ckbuf
Vin11 ins11  0  PWL(0 {lo} {ts0+11*dts} {lo} {ts0+11*dts+10p} {hi})
Rin11 ins11  in11  50
Rrf11 rfs    rf11  2.5k
XCr11 rf11   vss  cap_cmim  w=19.5u l=19.5u
Xs11  in11 rf11 sck11  q11 qb11  vdd vss  slicer_sa
Cq11  q11   vss  5f

.ic v(q0)=0 v(qb0)={vdd} v(q1)=0 v(qb1)={vdd} v(q2)=0 v(qb2)={vdd} v(q3)=0 v(qb3)={vdd} v(q4)=0 v(qb4)={vdd} v(q5)=0 v(qb5)={vdd} v(q6)=0 v(qb6)={vdd} v(q7)=0 v(qb7)={vdd} v(q8)=0 v(qb8)={vdd} v(q9)=0 v(qb9)={vdd} v(q10)=0 v(qb10)={vdd} v(q11)=0 v(qb11)={vdd}
* time step: 4 ps cap (doc/blocks/model.md, 2.4)
.option klu
.control
set wr_singlescale
set wr_vecnames
option numdgt=9
tran 4p 1n 0 4p
wrdata ap.dat v(sck0) v(q0) v(sck1) v(q1) v(sck2) v(q2) v(sck3) v(q3) v(sck4) v(q4) v(sck5) v(q5) v(sck6) v(q6) v(sck7) v(q7) v(sck8) v(q8) v(sck9) v(q9) v(sck10) v(q10) v(sck11) v(q11)
echo "tclk_s = $&tclk"
.endc
.end
