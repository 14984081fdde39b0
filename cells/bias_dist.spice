* refbuf bias distribution: master current of one or four units, switched by range
.subckt bias_dist vdd vss iref range vtail vbleed vcp vb2

* reference input
* 2u/2u diode for iref, also the gate of the constant PMOS bias in amp_core
xmin  iref  iref  vdd vdd sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* range inverter
* minimum length, a static pin
xmip  rangeb range vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmin2 rangeb range vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u

* master current
* 0.5u/2u is one unit (1.3 uA) in both speeds, 1.5u/2u adds three more in fast speed
xmu1  vtail  iref vdd vdd sg13_lv_pmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmu3  nsw    iref vdd vdd sg13_lv_pmos w=1.5u l=2u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
* 1u/0.13u switch in series, low resistance against the long source
xmsw  vtail  rangeb nsw vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* 6.7u/4u diode, the tail and its replica copy it
xmt   vtail  vtail vss vss sg13_lv_nmos w=6.7u l=4u ng=1 as=2.28p ad=2.28p ps=14.08u pd=14.08u

* stage-2 source bias
* 4u/4u copies 0.6 of the master current, 2u/2u diode drives the 6u/2u source in amp_core
xmt2  vb2    vtail vss vss sg13_lv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmb2  vb2    vb2   vdd vdd sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* bleed bias, constant in both speeds
* 2u/2u copies iref, 4u/8u diode matches the bleed devices in amp_core
xmbp  vbleed iref vdd vdd sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmbn  vbleed vbleed vss vss sg13_lv_nmos w=4u l=8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* PMOS cascode bias
* The 1.5u/2u device runs at a higher density than the mirror and the 4u/0.5u
* diode stacks on it, so vcp leaves the mirror about 0.17 V of drain-source room at tt.
xmct  ncp    vcp   vdd vdd sg13_lv_pmos w=1.5u l=2u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xmcc  vcp    vcp   ncp vdd sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* 2u/8u sinks half the bleed current, 2.2 uA
xmcn  vcp    vbleed vss vss sg13_lv_nmos w=2u l=8u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends
