*==============================================================================
* drv_rep.sp  quarter-scale replica of drv_sst
*==============================================================================
* drv_rep: quarter-scale replica of drv_sst (same legs at 1/4 conductance), output rep
* Ports: gp0..gp6 gn0..gn6 rep vdd vss. Leg i (0..5) has binary weight 2^i, leg 6 is
* the base leg. gp_i low turns on the PMOS pull-up of leg i, gn_i high its NMOS pull-down.
* Each leg is a switch at the supply and an rsil resistor at the output: the rsil
* carries 80% of the leg's resistance (switch 20% <= 25%), so the leg is linear and
* follows rsil over corners (rsil x1.49 at ss/125 C, x0.69 at ff/-40 C; switches move alike).
* Sizes from hand calculation, see the block's datasheet section (driver):
*   rsil R = 7 ohm/sq * l/(w+0.01) + 9 ohm*um/w (the kit's typical model);
*   switch on-resistance (triode, ~0.1 V): PMOS ~2.3 kohm*um, NMOS ~0.69 kohm*um (tt).
* rsil: each leg has 4x drv_sst's resistance and, where rsil's 0.5 um minimum width allows,
* 1/4 of its capacitance, so the leg's own RC is drv_sst's and rep's edges are a scaled copy
* of the pad's (design review R7). Per end the kit gives 45 aF/um^2 x w x l + 25 aF/um of
* length, so a 1/4-wide copy at the same length keeps all of the perimeter part: the base
* leg and legs 4, 5 are narrower than 1/4 and shorter (w, l solved for 4x R and 1/4 C by the
* formula above). Legs 0..3 would need 0.35 um: at 0.5 um (1/4 of drv_sst's 2 um, same
* length, 1.5% longer for exactly 4x R) they carry ~1.7x a quarter of drv_sst's, ~50 fF
* over at rep (tt, 1.2 GHz), which is about the near pad's quarter: rep_line has no pad copy.
* Switches: drv_sst uses multiples of 4 fingers, drv_rep 1/4 as many of the same finger width;
* junction areas and perimeters are given as the kit's shared-drain (even-finger) values per
* width, so drv_rep's are exactly 1/4 of drv_sst's.
.subckt drv_rep gp0 gp1 gp2 gp3 gp4 gp5 gp6 gn0 gn1 gn2 gn3 gn4 gn5 gn6 rep vdd vss
* base leg (always enabled): 2.5 mS, 400 ohm, rsil 320 ohm + switch ~80 ohm (20%)
XMP6 up6 gp6 vdd vdd sg13_lv_pmos w=28.60u l=0.13u ng=8 ad=5.4340p as=5.4340p pd=31.640u ps=31.640u   $ pull-up switch: ~80 ohm in triode (20% of the leg)
XRP6 up6 rep vss rsil w=0.822u l=36.73u b=0   $ pull-up rsil 320 ohm; 4x R and 1/4 C of drv_sst's (0.205 w, 0.82 l)
XMN6 dn6 gn6 vss vss sg13_lv_nmos w=8.58u l=0.13u ng=3 ad=1.6302p as=1.6302p pd=9.720u ps=9.720u   $ pull-down switch: ~80 ohm
XRN6 dn6 rep vss rsil w=0.822u l=36.73u b=0   $ pull-down rsil, same as the pull-up's
* binary leg 0 (weight 1, the LSB): 0.1125 mS, 8889 ohm, rsil 7111 ohm + switch ~1778 ohm (20%)
XMP0 up0 gp0 vdd vdd sg13_lv_pmos w=1.29u l=0.13u ng=1 ad=0.2451p as=0.2451p pd=1.670u ps=1.670u   $ pull-up switch: ~1778 ohm in triode (20% of the leg)
XRP0 up0 rep vss rsil w=0.50u l=516.78u b=0   $ pull-up rsil 7111 ohm, 0.50 um wide (1/4 of drv_sst's, same length to 1.5%)
XMN0 dn0 gn0 vss vss sg13_lv_nmos w=0.39u l=0.13u ng=1 ad=0.0741p as=0.0741p pd=0.770u ps=0.770u   $ pull-down switch: ~1778 ohm
XRN0 dn0 rep vss rsil w=0.50u l=516.78u b=0   $ pull-down rsil, same as the pull-up's
* binary leg 1 (weight 2): 0.225 mS, 4444 ohm, rsil 3556 ohm + switch ~889 ohm (20%)
XMP1 up1 gp1 vdd vdd sg13_lv_pmos w=2.57u l=0.13u ng=1 ad=0.4883p as=0.4883p pd=2.950u ps=2.950u   $ pull-up switch: ~889 ohm in triode (20% of the leg)
XRP1 up1 rep vss rsil w=0.50u l=257.74u b=0   $ pull-up rsil 3556 ohm, 0.50 um wide (1/4 of drv_sst's, same length to 1.5%)
XMN1 dn1 gn1 vss vss sg13_lv_nmos w=0.77u l=0.13u ng=1 ad=0.1463p as=0.1463p pd=1.150u ps=1.150u   $ pull-down switch: ~889 ohm
XRN1 dn1 rep vss rsil w=0.50u l=257.74u b=0   $ pull-down rsil, same as the pull-up's
* binary leg 2 (weight 4): 0.45 mS, 2222 ohm, rsil 1778 ohm + switch ~444 ohm (20%)
XMP2 up2 gp2 vdd vdd sg13_lv_pmos w=5.15u l=0.13u ng=2 ad=0.9785p as=0.9785p pd=5.910u ps=5.910u   $ pull-up switch: ~444 ohm in triode (20% of the leg)
XRP2 up2 rep vss rsil w=0.50u l=128.21u b=0   $ pull-up rsil 1778 ohm, 0.50 um wide (1/4 of drv_sst's, same length to 1.5%)
XMN2 dn2 gn2 vss vss sg13_lv_nmos w=1.55u l=0.13u ng=1 ad=0.2945p as=0.2945p pd=1.930u ps=1.930u   $ pull-down switch: ~444 ohm
XRN2 dn2 rep vss rsil w=0.50u l=128.21u b=0   $ pull-down rsil, same as the pull-up's
* binary leg 3 (weight 8): 0.9 mS, 1111 ohm, rsil 889 ohm + switch ~222 ohm (20%)
XMP3 up3 gp3 vdd vdd sg13_lv_pmos w=10.30u l=0.13u ng=3 ad=1.9570p as=1.9570p pd=11.440u ps=11.440u   $ pull-up switch: ~222 ohm in triode (20% of the leg)
XRP3 up3 rep vss rsil w=0.50u l=63.45u b=0   $ pull-up rsil 889 ohm, 0.50 um wide (1/4 of drv_sst's, same length to 1.5%)
XMN3 dn3 gn3 vss vss sg13_lv_nmos w=3.09u l=0.13u ng=1 ad=0.5871p as=0.5871p pd=3.470u ps=3.470u   $ pull-down switch: ~222 ohm
XRN3 dn3 rep vss rsil w=0.50u l=63.45u b=0   $ pull-down rsil, same as the pull-up's
* binary leg 4 (weight 16): 1.8 mS, 556 ohm, rsil 444 ohm + switch ~111 ohm (20%)
XMP4 up4 gp4 vdd vdd sg13_lv_pmos w=20.59u l=0.13u ng=6 ad=3.9121p as=3.9121p pd=22.870u ps=22.870u   $ pull-up switch: ~111 ohm in triode (20% of the leg)
XRP4 up4 rep vss rsil w=0.553u l=34.43u b=0   $ pull-up rsil 444 ohm; 4x R and 1/4 C of drv_sst's (0.192 w, 0.77 l)
XMN4 dn4 gn4 vss vss sg13_lv_nmos w=6.18u l=0.13u ng=2 ad=1.1742p as=1.1742p pd=6.940u ps=6.940u   $ pull-down switch: ~111 ohm
XRN4 dn4 rep vss rsil w=0.553u l=34.43u b=0   $ pull-down rsil, same as the pull-up's
* binary leg 5 (weight 32): 3.6 mS, 278 ohm, rsil 222 ohm + switch ~56 ohm (20%)
XMP5 up5 gp5 vdd vdd sg13_lv_pmos w=41.18u l=0.13u ng=11 ad=7.8242p as=7.8242p pd=45.360u ps=45.360u   $ pull-up switch: ~56 ohm in triode (20% of the leg)
XRP5 up5 rep vss rsil w=1.253u l=38.80u b=0   $ pull-up rsil 222 ohm; 4x R and 1/4 C of drv_sst's (0.218 w, 0.87 l)
XMN5 dn5 gn5 vss vss sg13_lv_nmos w=12.36u l=0.13u ng=4 ad=2.3484p as=2.3484p pd=13.880u ps=13.880u   $ pull-down switch: ~56 ohm
XRN5 dn5 rep vss rsil w=1.253u l=38.80u b=0   $ pull-down rsil, same as the pull-up's
.ends drv_rep
