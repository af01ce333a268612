*==============================================================================
* pad_io.sp  the lane's signal pad: ESD pair, pad metal, wire
*==============================================================================
* The kit's bondpad model is empty: the pad is its ESD diodes plus an estimate of
* its metal, 200 fF in all at mid-rail at tt (benches/pad_io.sp).
.subckt pad_io pad core vdd vss
XDP   vdd  pad   vss  diodevdd_2kv   $ kit ESD to vdd, 2 kV class: 25.9 fF at mid-rail, tt
XDN   vdd  pad   vss  diodevss_2kv   $ kit ESD to vss, 2 kV class: 25.9 fF at mid-rail, tt
Cpad  pad  vss   148.2f              $ pad metal, estimated: 200 fF less the diodes' 51.8 fF
Rw    pad  core  0.3                 $ estimated wire, 40 um of TopMetal1 from pad to driver and hybrid
.ends pad_io
