* a small extracted-style netlist for tests/test_rep_loads.py (written for the test)
.subckt predrv in b vss
X0 b in vss vss sg13_lv_nmos w=1u l=0.13u
C0 b vss 40f
C1 b x0 2e-15
C2 x0 vss 6f
C3 in vss 0.004p
C4 in0b vss 12f
.ends
