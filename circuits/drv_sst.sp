* drv_sst: segmented source-series-terminated driver, rsil legs and switches
* Ports: gp0..gp6 gn0..gn6 pad vdd vss. Leg i (0..5) has binary weight 2^i, leg 6 is
* the base leg. gp_i low turns on the PMOS pull-up of leg i, gn_i high its NMOS pull-down.
* Each leg is a switch at the supply and an rsil resistor at the output: the rsil
* carries 80% of the leg's resistance (switch 20% <= 25%), so the leg is linear and
* follows rsil over corners (rsil x1.49 at ss/125 C, x0.69 at ff/-40 C; switches move alike).
* Sizes from hand calculation, see the block's datasheet section (driver):
*   rsil R = 7 ohm/sq * l/(w+0.01) + 9 ohm*um/w (the kit's typical model);
*   switch on-resistance (triode, ~0.1 V): PMOS ~2.3 kohm*um, NMOS ~0.69 kohm*um (tt).
* rsil widths: >= 2 um in drv_sst (~1.2 mA/um at VDD/2 on the wide legs), so that drv_rep's
* copy of every leg can be 1/4 wide (>= 0.5 um, rsil's minimum): 4x the resistance.  rsil's
* capacitance does not scale with width alone (~25 aF/um of length at each end), so drv_rep's
* base leg and legs 4, 5 are 4x R and 1/4 C by width and length both; legs 0..3 are held at
* 0.5 um and carry more than a quarter (doc/blocks/driver.md, rep's capacitance).
* Switches: drv_sst uses multiples of 4 fingers, drv_rep 1/4 as many of the same finger width;
* junction areas and perimeters are given as the kit's shared-drain (even-finger) values per
* width, so drv_rep's are exactly 1/4 of drv_sst's.
.subckt drv_sst gp0 gp1 gp2 gp3 gp4 gp5 gp6 gn0 gn1 gn2 gn3 gn4 gn5 gn6 pad vdd vss
* base leg (always enabled): 10 mS, 100 ohm, rsil 80 ohm + switch ~20 ohm (20%)
XMP6 up6 gp6 vdd vdd sg13_lv_pmos w=114.40u l=0.13u ng=32 ad=21.7360p as=21.7360p pd=126.560u ps=126.560u   $ pull-up switch: ~20 ohm in triode (20% of the leg)
XRP6 up6 pad vss rsil w=4.00u l=44.54u b=0   $ pull-up rsil 80 ohm, 4.00 um wide
XMN6 dn6 gn6 vss vss sg13_lv_nmos w=34.32u l=0.13u ng=12 ad=6.5208p as=6.5208p pd=38.880u ps=38.880u   $ pull-down switch: ~20 ohm
XRN6 dn6 pad vss rsil w=4.00u l=44.54u b=0   $ pull-down rsil, same as the pull-up's
* binary leg 0 (weight 1, the LSB): 0.45 mS, 2222 ohm, rsil 1778 ohm + switch ~444 ohm (20%)
XMP0 up0 gp0 vdd vdd sg13_lv_pmos w=5.16u l=0.13u ng=4 ad=0.9804p as=0.9804p pd=6.680u ps=6.680u   $ pull-up switch: ~444 ohm in triode (20% of the leg)
XRP0 up0 pad vss rsil w=2.00u l=509.18u b=0   $ pull-up rsil 1778 ohm, 2.00 um wide
XMN0 dn0 gn0 vss vss sg13_lv_nmos w=1.56u l=0.13u ng=4 ad=0.2964p as=0.2964p pd=3.080u ps=3.080u   $ pull-down switch: ~444 ohm
XRN0 dn0 pad vss rsil w=2.00u l=509.18u b=0   $ pull-down rsil, same as the pull-up's
* binary leg 1 (weight 2): 0.9 mS, 1111 ohm, rsil 889 ohm + switch ~222 ohm (20%)
XMP1 up1 gp1 vdd vdd sg13_lv_pmos w=10.28u l=0.13u ng=4 ad=1.9532p as=1.9532p pd=11.800u ps=11.800u   $ pull-up switch: ~222 ohm in triode (20% of the leg)
XRP1 up1 pad vss rsil w=2.00u l=253.95u b=0   $ pull-up rsil 889 ohm, 2.00 um wide
XMN1 dn1 gn1 vss vss sg13_lv_nmos w=3.08u l=0.13u ng=4 ad=0.5852p as=0.5852p pd=4.600u ps=4.600u   $ pull-down switch: ~222 ohm
XRN1 dn1 pad vss rsil w=2.00u l=253.95u b=0   $ pull-down rsil, same as the pull-up's
* binary leg 2 (weight 4): 1.8 mS, 556 ohm, rsil 444 ohm + switch ~111 ohm (20%)
XMP2 up2 gp2 vdd vdd sg13_lv_pmos w=20.60u l=0.13u ng=8 ad=3.9140p as=3.9140p pd=23.640u ps=23.640u   $ pull-up switch: ~111 ohm in triode (20% of the leg)
XRP2 up2 pad vss rsil w=2.00u l=126.33u b=0   $ pull-up rsil 444 ohm, 2.00 um wide
XMN2 dn2 gn2 vss vss sg13_lv_nmos w=6.20u l=0.13u ng=4 ad=1.1780p as=1.1780p pd=7.720u ps=7.720u   $ pull-down switch: ~111 ohm
XRN2 dn2 pad vss rsil w=2.00u l=126.33u b=0   $ pull-down rsil, same as the pull-up's
* binary leg 3 (weight 8): 3.6 mS, 278 ohm, rsil 222 ohm + switch ~56 ohm (20%)
XMP3 up3 gp3 vdd vdd sg13_lv_pmos w=41.20u l=0.13u ng=12 ad=7.8280p as=7.8280p pd=45.760u ps=45.760u   $ pull-up switch: ~56 ohm in triode (20% of the leg)
XRP3 up3 pad vss rsil w=2.00u l=62.52u b=0   $ pull-up rsil 222 ohm, 2.00 um wide
XMN3 dn3 gn3 vss vss sg13_lv_nmos w=12.36u l=0.13u ng=4 ad=2.3484p as=2.3484p pd=13.880u ps=13.880u   $ pull-down switch: ~56 ohm
XRN3 dn3 pad vss rsil w=2.00u l=62.52u b=0   $ pull-down rsil, same as the pull-up's
* binary leg 4 (weight 16): 7.2 mS, 139 ohm, rsil 111 ohm + switch ~28 ohm (20%)
XMP4 up4 gp4 vdd vdd sg13_lv_pmos w=82.36u l=0.13u ng=24 ad=15.6484p as=15.6484p pd=91.480u ps=91.480u   $ pull-up switch: ~28 ohm in triode (20% of the leg)
XRP4 up4 pad vss rsil w=2.88u l=44.58u b=0   $ pull-up rsil 111 ohm, 2.88 um wide
XMN4 dn4 gn4 vss vss sg13_lv_nmos w=24.72u l=0.13u ng=8 ad=4.6968p as=4.6968p pd=27.760u ps=27.760u   $ pull-down switch: ~28 ohm
XRN4 dn4 pad vss rsil w=2.88u l=44.58u b=0   $ pull-down rsil, same as the pull-up's
* binary leg 5 (weight 32): 14.4 mS, 69 ohm, rsil 56 ohm + switch ~14 ohm (20%)
XMP5 up5 gp5 vdd vdd sg13_lv_pmos w=164.72u l=0.13u ng=44 ad=31.2968p as=31.2968p pd=181.440u ps=181.440u   $ pull-up switch: ~14 ohm in triode (20% of the leg)
XRP5 up5 pad vss rsil w=5.76u l=44.51u b=0   $ pull-up rsil 56 ohm, 5.76 um wide
XMN5 dn5 gn5 vss vss sg13_lv_nmos w=49.44u l=0.13u ng=16 ad=9.3936p as=9.3936p pd=55.520u ps=55.520u   $ pull-down switch: ~14 ohm
XRN5 dn5 pad vss rsil w=5.76u l=44.51u b=0   $ pull-down rsil, same as the pull-up's
* wire from the predriver's final stage to each leg's switch gates (estimated; predrv is drawn
* and extracted up to its output ports, this is the route from its edge to the switches)
Cw_gp6   gp6  vss   3.29f
Cw_gn6   gn6  vss   1.69f
Cw_gp0   gp0  vss   1.10f
Cw_gn0   gn0  vss   1.03f
Cw_gp1   gp1  vss   1.21f
Cw_gn1   gn1  vss   1.06f
Cw_gp2   gp2  vss   1.41f
Cw_gn2   gn2  vss   1.12f
Cw_gp3   gp3  vss   1.82f
Cw_gn3   gn3  vss   1.25f
Cw_gp4   gp4  vss   2.65f
Cw_gn4   gn4  vss   1.49f
Cw_gp5   gp5  vss   4.29f
Cw_gn5   gn5  vss   1.99f
.ends drv_sst
