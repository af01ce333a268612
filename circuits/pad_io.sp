* pad_io: the lane's signal pad. The kit's bondpad model is empty, so a pad is
* its ESD devices plus its metal's capacitance (known traps, SG13G2).
* Target: 200 fF at the pad in all (specification, near pad).
.subckt pad_io pad core vdd vss
XDP vdd pad vss diodevdd_2kv   $ kit ESD to vdd, 2 kV class: ~38 fF at mid-rail
XDN vdd pad vss diodevss_2kv   $ kit ESD to vss, 2 kV class: ~38 fF at mid-rail
Cpad pad vss 125f              $ estimated pad metal (60 um x 60 um, M1..TopMetal2 stack) to substrate: 200 fF less the diodes
Rw pad core 0.3                $ estimated wire, 40 um of TopMetal1 from pad to driver and hybrid
.ends pad_io
