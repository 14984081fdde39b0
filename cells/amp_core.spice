* refbuf amplifier core: three stages with hybrid cascode feedforward compensation
.subckt amp_core vdd vss inp fb out vtail vbleed vbp vcp vb2

* stage 1 tail
* 4u/4u copies half the master current, long for output resistance
xm0  t    vtail vss vss sg13_lv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* input pair
* 2u/8u holds gm1 near 13 uS at 1.2 uA a side, so CC stays small for the gain-bandwidth
xm1  b    fb    t   vss sg13_lv_nmos w=2u l=8u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm2  f    inp   t   vss sg13_lv_nmos w=2u l=8u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* cascode bleed
* 4u/8u sinks 4.7 uA at b and f in both speeds, so gmC stays above 2.5 gm1 at low power
xmb1 b    vbleed vss vss sg13_lv_nmos w=4u l=8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmb2 f    vbleed vss vss sg13_lv_nmos w=4u l=8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* NMOS cascodes
* 10u/0.5u in weak inversion, gm/Id near 24, for the largest gmC2 per microampere
xm7  d    vcn   b   vss sg13_lv_nmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xm8  v1   vcn   f   vss sg13_lv_nmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u

* PMOS mirror
* 40u/1u keeps the diode drop small, so d and e leave room above V1 at ss_hot
xm3  c    d     vdd vdd sg13_lv_pmos w=40u l=1u ng=4 as=8.5p ad=6.8p ps=50u pd=40u
xm4  e    d     vdd vdd sg13_lv_pmos w=40u l=1u ng=4 as=8.5p ad=6.8p ps=50u pd=40u

* PMOS cascodes
* 20u/0.5u, gm/Id near 20, gmC1 close to gmC2 with CC1 equal to CC2
xm5  d    vcp   c   vdd sg13_lv_pmos w=20u l=0.5u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
xm6  v1   vcp   e   vdd sg13_lv_pmos w=20u l=0.5u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u

* compensation
* 28.9 um square, 1.25 pF each, sets the gain-bandwidth to gm1/(CC1+CC2)
xcc1 out  e   cap_cmim w=28.9u l=28.9u
xcc2 out  f   cap_cmim w=28.9u l=28.9u

* cascode gate replica
* The follower and its tail repeat the pair's Vgs, so vcn follows inp and M1 keeps its margin.
* xmrb takes the resistor current back out of tr, so the follower runs near the pair's current.
xm1r vdd  inp   tr  vss sg13_lv_nmos w=2u l=8u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm0r tr   vtail vss vss sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmrb tr   vbleed vss vss sg13_lv_nmos w=4u l=8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* 2u/2u copies iref (4.6 uA) into the replica
xmrp vcn  vbp   vdd vdd sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* 8u/0.5u matches the current density of M7 and M8
xm7r vcn  vcn   nr  vss sg13_lv_nmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
* 136 squares drop 0.16 V at tt, most of the 0.2 V drain-source room of M1 and M2
xrr  nr   tr vss rppd w=0.5u l=68u b=0

* stage 2
* 4.8u/0.3u, 6 uA, a fast inverting gain stage from V1
xm9  n9   v1    vdd vdd sg13_lv_pmos w=4.8u l=0.3u ng=1 as=1.63p ad=1.63p ps=10.28u pd=10.28u
* 2u/1u mirror turns the stage back to non-inverting at V2
xm10 n9   n9    vss vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm11 v2   n9    vss vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* 6u/2u source of 8 uA into V2, and a 1u/0.5u diode that sets the output NMOS current
xm13 v2   vb2   vdd vdd sg13_lv_pmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xm12 v2   v2    vss vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* output stage
* 48u/0.3u and 20u/0.5u run 60 uA, near 1.9 mS in all to the load
xmop out  v1    vdd vdd sg13_lv_pmos w=48u l=0.3u ng=8 as=9.8p ad=8.2p ps=60u pd=52u
xmon out  v2    vss vss sg13_lv_nmos w=20u l=0.5u ng=4 as=4.1p ad=3.4p ps=28u pd=24u

* estimated wire loads
cwv1  v1   vss 30f
cwv2  v2   vss 20f
cwe   e    vss 15f
cwf   f    vss 15f
cwout out  vss 40f
cwfb  fb   vss 20f
.ends
