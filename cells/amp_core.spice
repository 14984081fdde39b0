* refbuf amplifier core: three stages with hybrid cascode feedforward compensation
.subckt amp_core vdd vss inp fb out vtail vbleed vbp vcp vb2

* stage 1 tail and input pair
xm0  t    vtail vss vss sg13_lv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm1  b    fb    t   vss sg13_lv_nmos w=2u l=8u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm2  f    inp   t   vss sg13_lv_nmos w=2u l=8u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* cascode bleed
xmb1 b    vbleed vss vss sg13_lv_nmos w=4u l=8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmb2 f    vbleed vss vss sg13_lv_nmos w=4u l=8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* NMOS cascodes
xm7  d    vcn   b   vss sg13_lv_nmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xm8  v1   vcn   f   vss sg13_lv_nmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u

* PMOS low-voltage cascode mirror
xm3  c    d     vdd vdd sg13_lv_pmos w=40u l=1u ng=4 as=8.5p ad=6.8p ps=50u pd=40u
xm4  e    d     vdd vdd sg13_lv_pmos w=40u l=1u ng=4 as=8.5p ad=6.8p ps=50u pd=40u
xm5  d    vcp   c   vdd sg13_lv_pmos w=20u l=0.5u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
xm6  v1   vcp   e   vdd sg13_lv_pmos w=20u l=0.5u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u

* compensation
xcc1 out  e   cap_cmim w=28.9u l=28.9u
xcc2 out  f   cap_cmim w=28.9u l=28.9u

* cascode gate replica
xm1r vdd  inp   tr  vss sg13_lv_nmos w=2u l=8u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm0r tr   vtail vss vss sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmrb tr   vbleed vss vss sg13_lv_nmos w=4u l=8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmrp vcn  vbp   vdd vdd sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm7r vcn  vcn   nr  vss sg13_lv_nmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xrr  nr   tr vss rppd w=0.5u l=68u b=0

* stage 2
xm9  n9   v1    vdd vdd sg13_lv_pmos w=4.8u l=0.3u ng=1 as=1.63p ad=1.63p ps=10.28u pd=10.28u
xm10 n9   n9    vss vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm11 v2   n9    vss vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmb2 v2   vb2   vdd vdd sg13_lv_pmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xm12 v2   v2    vss vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* output stage
xmop out  v1    vdd vdd sg13_lv_pmos w=48u l=0.3u ng=8 as=9.8p ad=8.2p ps=60u pd=52u
xmon out  v2    vss vss sg13_lv_nmos w=20u l=0.5u ng=4 as=4.1p ad=3.4p ps=28u pd=24u
.ends
