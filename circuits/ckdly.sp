* ckdly: clock delay with 16 thermometer codes (code n = t0..t(n-1) high).
* Two identical inverter chains, one per phase (ck -> ck_d, ckb -> ckb_d):
* an input buffer, fifteen weak delay stages, two output buffers (eighteen
* inversions, so ck_d is in phase with ck). Load k (cap_cmim behind an NMOS
* switch, gate t<k>) sits on the output of delay stage k+1, alike on both
* chains: one load per stage, so a stage's added delay (~70 ps at ss) stays
* far below a quarter period and every node keeps its full swing at ss
* (two loads a stage collapsed the swing at ss_1v14_125c, code 15).
* Weak cross-coupled pairs after delay stages 5, 10 and 15 hold the chains
* complementary and average their rise/fall mismatch out of the duty.
.subckt ckdly ck ckb t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 ck_d ckb_d vdd vss
* chain a: ck -> ck_d
XMNIa a0 ck vss vss sg13_lv_nmos w=1u l=0.13u   $ input buffer: ~4 fF on ckrx, isolates it from the loads
XMPIa a0 ck vdd vdd sg13_lv_pmos w=1.7u l=0.13u  $ Wp/Wn 1.7: mid-rail trip, rise ~ fall
XMN1a a1 a0 vss vss sg13_lv_nmos w=0.5u l=0.13u  $ weak delay driver: with one ~14 fF load it sets the step (~31 ps at ff)
XMP1a a1 a0 vdd vdd sg13_lv_pmos w=0.85u l=0.13u
XMN2a a2 a1 vss vss sg13_lv_nmos w=0.5u l=0.13u
XMP2a a2 a1 vdd vdd sg13_lv_pmos w=0.85u l=0.13u
XMN3a a3 a2 vss vss sg13_lv_nmos w=0.5u l=0.13u
XMP3a a3 a2 vdd vdd sg13_lv_pmos w=0.85u l=0.13u
XMN4a a4 a3 vss vss sg13_lv_nmos w=0.5u l=0.13u
XMP4a a4 a3 vdd vdd sg13_lv_pmos w=0.85u l=0.13u
XMN5a a5 a4 vss vss sg13_lv_nmos w=0.5u l=0.13u
XMP5a a5 a4 vdd vdd sg13_lv_pmos w=0.85u l=0.13u
XMN6a a6 a5 vss vss sg13_lv_nmos w=0.5u l=0.13u
XMP6a a6 a5 vdd vdd sg13_lv_pmos w=0.85u l=0.13u
XMN7a a7 a6 vss vss sg13_lv_nmos w=0.5u l=0.13u
XMP7a a7 a6 vdd vdd sg13_lv_pmos w=0.85u l=0.13u
XMN8a a8 a7 vss vss sg13_lv_nmos w=0.5u l=0.13u
XMP8a a8 a7 vdd vdd sg13_lv_pmos w=0.85u l=0.13u
XMN9a a9 a8 vss vss sg13_lv_nmos w=0.5u l=0.13u
XMP9a a9 a8 vdd vdd sg13_lv_pmos w=0.85u l=0.13u
XMN10a a10 a9 vss vss sg13_lv_nmos w=0.5u l=0.13u
XMP10a a10 a9 vdd vdd sg13_lv_pmos w=0.85u l=0.13u
XMN11a a11 a10 vss vss sg13_lv_nmos w=0.5u l=0.13u
XMP11a a11 a10 vdd vdd sg13_lv_pmos w=0.85u l=0.13u
XMN12a a12 a11 vss vss sg13_lv_nmos w=0.5u l=0.13u
XMP12a a12 a11 vdd vdd sg13_lv_pmos w=0.85u l=0.13u
XMN13a a13 a12 vss vss sg13_lv_nmos w=0.5u l=0.13u
XMP13a a13 a12 vdd vdd sg13_lv_pmos w=0.85u l=0.13u
XMN14a a14 a13 vss vss sg13_lv_nmos w=0.5u l=0.13u
XMP14a a14 a13 vdd vdd sg13_lv_pmos w=0.85u l=0.13u
XMN15a a15 a14 vss vss sg13_lv_nmos w=0.5u l=0.13u
XMP15a a15 a14 vdd vdd sg13_lv_pmos w=0.85u l=0.13u
XMNBa ao a15 vss vss sg13_lv_nmos w=0.7u l=0.13u  $ output taper, stage 1
XMPBa ao a15 vdd vdd sg13_lv_pmos w=1.2u l=0.13u
XMNOa ck_d ao vss vss sg13_lv_nmos w=1.5u l=0.13u  $ output taper, stage 2: div2q input (~15 fF) with ~40 ps edges
XMPOa ck_d ao vdd vdd sg13_lv_pmos w=2.55u l=0.13u
XMS0a a1 t0 ac0 vss sg13_lv_nmos w=1u l=0.13u  $ switch: Ron ~ 1/3 of the driver's, so the load counts nearly whole
XCL0a vss ac0 cap_cmim w=3u l=3u  $ switched load, ~14 fF (one code step); kit PLUS (with its series R) on vss: a floating plate behind the 55 mohm R fails the operating point
XMS1a a2 t1 ac1 vss sg13_lv_nmos w=1u l=0.13u
XCL1a vss ac1 cap_cmim w=3u l=3u
XMS2a a3 t2 ac2 vss sg13_lv_nmos w=1u l=0.13u
XCL2a vss ac2 cap_cmim w=3u l=3u
XMS3a a4 t3 ac3 vss sg13_lv_nmos w=1u l=0.13u
XCL3a vss ac3 cap_cmim w=3u l=3u
XMS4a a5 t4 ac4 vss sg13_lv_nmos w=1u l=0.13u
XCL4a vss ac4 cap_cmim w=3u l=3u
XMS5a a6 t5 ac5 vss sg13_lv_nmos w=1u l=0.13u
XCL5a vss ac5 cap_cmim w=3u l=3u
XMS6a a7 t6 ac6 vss sg13_lv_nmos w=1u l=0.13u
XCL6a vss ac6 cap_cmim w=3u l=3u
XMS7a a8 t7 ac7 vss sg13_lv_nmos w=1u l=0.13u
XCL7a vss ac7 cap_cmim w=3u l=3u
XMS8a a9 t8 ac8 vss sg13_lv_nmos w=1u l=0.13u
XCL8a vss ac8 cap_cmim w=3u l=3u
XMS9a a10 t9 ac9 vss sg13_lv_nmos w=1u l=0.13u
XCL9a vss ac9 cap_cmim w=3u l=3u
XMS10a a11 t10 ac10 vss sg13_lv_nmos w=1u l=0.13u
XCL10a vss ac10 cap_cmim w=3u l=3u
XMS11a a12 t11 ac11 vss sg13_lv_nmos w=1u l=0.13u
XCL11a vss ac11 cap_cmim w=3u l=3u
XMS12a a13 t12 ac12 vss sg13_lv_nmos w=1u l=0.13u
XCL12a vss ac12 cap_cmim w=3u l=3u
XMS13a a14 t13 ac13 vss sg13_lv_nmos w=1u l=0.13u
XCL13a vss ac13 cap_cmim w=3u l=3u
XMS14a a15 t14 ac14 vss sg13_lv_nmos w=1u l=0.13u
XCL14a vss ac14 cap_cmim w=3u l=3u
* chain b: ckb -> ckb_d
XMNIb b0 ckb vss vss sg13_lv_nmos w=1u l=0.13u   $ input buffer: ~4 fF on ckrx, isolates it from the loads
XMPIb b0 ckb vdd vdd sg13_lv_pmos w=1.7u l=0.13u  $ Wp/Wn 1.7: mid-rail trip, rise ~ fall
XMN1b b1 b0 vss vss sg13_lv_nmos w=0.5u l=0.13u  $ weak delay driver: with one ~14 fF load it sets the step (~31 ps at ff)
XMP1b b1 b0 vdd vdd sg13_lv_pmos w=0.85u l=0.13u
XMN2b b2 b1 vss vss sg13_lv_nmos w=0.5u l=0.13u
XMP2b b2 b1 vdd vdd sg13_lv_pmos w=0.85u l=0.13u
XMN3b b3 b2 vss vss sg13_lv_nmos w=0.5u l=0.13u
XMP3b b3 b2 vdd vdd sg13_lv_pmos w=0.85u l=0.13u
XMN4b b4 b3 vss vss sg13_lv_nmos w=0.5u l=0.13u
XMP4b b4 b3 vdd vdd sg13_lv_pmos w=0.85u l=0.13u
XMN5b b5 b4 vss vss sg13_lv_nmos w=0.5u l=0.13u
XMP5b b5 b4 vdd vdd sg13_lv_pmos w=0.85u l=0.13u
XMN6b b6 b5 vss vss sg13_lv_nmos w=0.5u l=0.13u
XMP6b b6 b5 vdd vdd sg13_lv_pmos w=0.85u l=0.13u
XMN7b b7 b6 vss vss sg13_lv_nmos w=0.5u l=0.13u
XMP7b b7 b6 vdd vdd sg13_lv_pmos w=0.85u l=0.13u
XMN8b b8 b7 vss vss sg13_lv_nmos w=0.5u l=0.13u
XMP8b b8 b7 vdd vdd sg13_lv_pmos w=0.85u l=0.13u
XMN9b b9 b8 vss vss sg13_lv_nmos w=0.5u l=0.13u
XMP9b b9 b8 vdd vdd sg13_lv_pmos w=0.85u l=0.13u
XMN10b b10 b9 vss vss sg13_lv_nmos w=0.5u l=0.13u
XMP10b b10 b9 vdd vdd sg13_lv_pmos w=0.85u l=0.13u
XMN11b b11 b10 vss vss sg13_lv_nmos w=0.5u l=0.13u
XMP11b b11 b10 vdd vdd sg13_lv_pmos w=0.85u l=0.13u
XMN12b b12 b11 vss vss sg13_lv_nmos w=0.5u l=0.13u
XMP12b b12 b11 vdd vdd sg13_lv_pmos w=0.85u l=0.13u
XMN13b b13 b12 vss vss sg13_lv_nmos w=0.5u l=0.13u
XMP13b b13 b12 vdd vdd sg13_lv_pmos w=0.85u l=0.13u
XMN14b b14 b13 vss vss sg13_lv_nmos w=0.5u l=0.13u
XMP14b b14 b13 vdd vdd sg13_lv_pmos w=0.85u l=0.13u
XMN15b b15 b14 vss vss sg13_lv_nmos w=0.5u l=0.13u
XMP15b b15 b14 vdd vdd sg13_lv_pmos w=0.85u l=0.13u
XMNBb bo b15 vss vss sg13_lv_nmos w=0.7u l=0.13u  $ output taper, stage 1
XMPBb bo b15 vdd vdd sg13_lv_pmos w=1.2u l=0.13u
XMNOb ckb_d bo vss vss sg13_lv_nmos w=1.5u l=0.13u  $ output taper, stage 2: div2q input (~15 fF) with ~40 ps edges
XMPOb ckb_d bo vdd vdd sg13_lv_pmos w=2.55u l=0.13u
XMS0b b1 t0 bc0 vss sg13_lv_nmos w=1u l=0.13u  $ switch: Ron ~ 1/3 of the driver's, so the load counts nearly whole
XCL0b vss bc0 cap_cmim w=3u l=3u  $ switched load, ~14 fF (one code step); kit PLUS (with its series R) on vss: a floating plate behind the 55 mohm R fails the operating point
XMS1b b2 t1 bc1 vss sg13_lv_nmos w=1u l=0.13u
XCL1b vss bc1 cap_cmim w=3u l=3u
XMS2b b3 t2 bc2 vss sg13_lv_nmos w=1u l=0.13u
XCL2b vss bc2 cap_cmim w=3u l=3u
XMS3b b4 t3 bc3 vss sg13_lv_nmos w=1u l=0.13u
XCL3b vss bc3 cap_cmim w=3u l=3u
XMS4b b5 t4 bc4 vss sg13_lv_nmos w=1u l=0.13u
XCL4b vss bc4 cap_cmim w=3u l=3u
XMS5b b6 t5 bc5 vss sg13_lv_nmos w=1u l=0.13u
XCL5b vss bc5 cap_cmim w=3u l=3u
XMS6b b7 t6 bc6 vss sg13_lv_nmos w=1u l=0.13u
XCL6b vss bc6 cap_cmim w=3u l=3u
XMS7b b8 t7 bc7 vss sg13_lv_nmos w=1u l=0.13u
XCL7b vss bc7 cap_cmim w=3u l=3u
XMS8b b9 t8 bc8 vss sg13_lv_nmos w=1u l=0.13u
XCL8b vss bc8 cap_cmim w=3u l=3u
XMS9b b10 t9 bc9 vss sg13_lv_nmos w=1u l=0.13u
XCL9b vss bc9 cap_cmim w=3u l=3u
XMS10b b11 t10 bc10 vss sg13_lv_nmos w=1u l=0.13u
XCL10b vss bc10 cap_cmim w=3u l=3u
XMS11b b12 t11 bc11 vss sg13_lv_nmos w=1u l=0.13u
XCL11b vss bc11 cap_cmim w=3u l=3u
XMS12b b13 t12 bc12 vss sg13_lv_nmos w=1u l=0.13u
XCL12b vss bc12 cap_cmim w=3u l=3u
XMS13b b14 t13 bc13 vss sg13_lv_nmos w=1u l=0.13u
XCL13b vss bc13 cap_cmim w=3u l=3u
XMS14b b15 t14 bc14 vss sg13_lv_nmos w=1u l=0.13u
XCL14b vss bc14 cap_cmim w=3u l=3u
* cross-coupled pairs between the chains (weak: minimum width, ~1/3 of a delay stage's pull)
XMXNa5 b5 a5 vss vss sg13_lv_nmos w=0.15u l=0.13u
XMXPa5 b5 a5 vdd vdd sg13_lv_pmos w=0.26u l=0.13u
XMXNb5 a5 b5 vss vss sg13_lv_nmos w=0.15u l=0.13u
XMXPb5 a5 b5 vdd vdd sg13_lv_pmos w=0.26u l=0.13u
XMXNa10 b10 a10 vss vss sg13_lv_nmos w=0.15u l=0.13u
XMXPa10 b10 a10 vdd vdd sg13_lv_pmos w=0.26u l=0.13u
XMXNb10 a10 b10 vss vss sg13_lv_nmos w=0.15u l=0.13u
XMXPb10 a10 b10 vdd vdd sg13_lv_pmos w=0.26u l=0.13u
XMXNa15 b15 a15 vss vss sg13_lv_nmos w=0.15u l=0.13u
XMXPa15 b15 a15 vdd vdd sg13_lv_pmos w=0.26u l=0.13u
XMXNb15 a15 b15 vss vss sg13_lv_nmos w=0.15u l=0.13u
XMXPb15 a15 b15 vdd vdd sg13_lv_pmos w=0.26u l=0.13u
* estimated wire on every stage node: ~10 um of M2 each
Cw_a0 a0 vss 1f   $ estimated wire, 10 um of M2
Cw_a1 a1 vss 1f   $ estimated wire, 10 um of M2
Cw_a2 a2 vss 1f   $ estimated wire, 10 um of M2
Cw_a3 a3 vss 1f   $ estimated wire, 10 um of M2
Cw_a4 a4 vss 1f   $ estimated wire, 10 um of M2
Cw_a5 a5 vss 1f   $ estimated wire, 10 um of M2
Cw_a6 a6 vss 1f   $ estimated wire, 10 um of M2
Cw_a7 a7 vss 1f   $ estimated wire, 10 um of M2
Cw_a8 a8 vss 1f   $ estimated wire, 10 um of M2
Cw_a9 a9 vss 1f   $ estimated wire, 10 um of M2
Cw_a10 a10 vss 1f   $ estimated wire, 10 um of M2
Cw_a11 a11 vss 1f   $ estimated wire, 10 um of M2
Cw_a12 a12 vss 1f   $ estimated wire, 10 um of M2
Cw_a13 a13 vss 1f   $ estimated wire, 10 um of M2
Cw_a14 a14 vss 1f   $ estimated wire, 10 um of M2
Cw_a15 a15 vss 1f   $ estimated wire, 10 um of M2
Cw_ao ao vss 1f   $ estimated wire, 10 um of M2
Cw_b0 b0 vss 1f   $ estimated wire, 10 um of M2
Cw_b1 b1 vss 1f   $ estimated wire, 10 um of M2
Cw_b2 b2 vss 1f   $ estimated wire, 10 um of M2
Cw_b3 b3 vss 1f   $ estimated wire, 10 um of M2
Cw_b4 b4 vss 1f   $ estimated wire, 10 um of M2
Cw_b5 b5 vss 1f   $ estimated wire, 10 um of M2
Cw_b6 b6 vss 1f   $ estimated wire, 10 um of M2
Cw_b7 b7 vss 1f   $ estimated wire, 10 um of M2
Cw_b8 b8 vss 1f   $ estimated wire, 10 um of M2
Cw_b9 b9 vss 1f   $ estimated wire, 10 um of M2
Cw_b10 b10 vss 1f   $ estimated wire, 10 um of M2
Cw_b11 b11 vss 1f   $ estimated wire, 10 um of M2
Cw_b12 b12 vss 1f   $ estimated wire, 10 um of M2
Cw_b13 b13 vss 1f   $ estimated wire, 10 um of M2
Cw_b14 b14 vss 1f   $ estimated wire, 10 um of M2
Cw_b15 b15 vss 1f   $ estimated wire, 10 um of M2
Cw_bo bo vss 1f   $ estimated wire, 10 um of M2
Cw_ckd ck_d vss 5f   $ estimated wire, 50 um of M3 to div2q
Cw_ckbd ckb_d vss 5f  $ estimated wire, 50 um of M3 to div2q
.ends ckdly
