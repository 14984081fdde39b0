* refbuf amplifier core: three stages with hybrid cascode feedforward compensation
.subckt amp_core vdd vss inp fb out vtail vbleed vbp vcp vb2 range_slow ready hold2 assist pdb

* stage 1 tail
* 13.4u/2u copies the whole master current, two 6.7u fingers keep it out of strong inversion
xm0  t    vtail vss vss sg13_lv_nmos w=13.4u l=2u ng=2 as=4.56p ad=2.55p ps=28.16u pd=14.16u

* input pair
* 4u/8u runs in moderate inversion: its Vgs drops t far enough for the stack above at inp 0.65 V
xm1  b    fb    t   vss sg13_lv_nmos w=4u l=8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm2  f    inp   t   vss sg13_lv_nmos w=4u l=8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* cascode bleed
* 8u/16u, 1.5 times the pair current in both speeds, long and dense so gm stays near 1.3 gm1
xmb1 b    vbleed vss vss sg13_lv_nmos w=8u l=16u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmb2 f    vbleed vss vss sg13_lv_nmos w=8u l=16u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u

* NMOS cascodes
* 10u/0.5u in weak inversion, gmC2 = gm8 near 5 gm1
xm7  d    vcn   b   vss sg13_lv_nmos w=10u l=0.5u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
xm8  v1   vcn   f   vss sg13_lv_nmos w=10u l=0.5u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u

* PMOS mirror
* 128u/1u in 4u fingers: weak inversion for the least Vsg, 128 um2 for its offset share
xm3  c    d     vdd vdd sg13_lv_pmos w=128u l=1u ng=32 as=25.5p ad=24.3p ps=148.8u pd=140.2u
xm4  e    d     vdd vdd sg13_lv_pmos w=128u l=1u ng=32 as=25.5p ad=24.3p ps=148.8u pd=140.2u

* PMOS cascodes
* 24u/0.5u in 6u fingers, deep enough in weak inversion for the least saturation voltage at ff_hot
xm5  d    vcp   c   vdd sg13_lv_pmos w=24u l=0.5u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u
xm6  v1   vcp   e   vdd sg13_lv_pmos w=24u l=0.5u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u

* compensation
* 14.5 um units of 0.32 pF, six for CC1 and seven for CC2, so gm6/CC1 = gm8/CC2. With
* 13.8 um units and xcs at f the extracted core rang after a 0.1 V step for one ring more.
xcc1a out e cap_cmim w=14.5u l=14.5u
xcc1b out e cap_cmim w=14.5u l=14.5u
xcc1c out e cap_cmim w=14.5u l=14.5u
xcc1d out e cap_cmim w=14.5u l=14.5u
xcc1e out e cap_cmim w=14.5u l=14.5u
xcc1f out e cap_cmim w=14.5u l=14.5u
xcc2a out f cap_cmim w=14.5u l=14.5u
xcc2b out f cap_cmim w=14.5u l=14.5u
xcc2c out f cap_cmim w=14.5u l=14.5u
xcc2d out f cap_cmim w=14.5u l=14.5u
xcc2e out f cap_cmim w=14.5u l=14.5u
xcc2f out f cap_cmim w=14.5u l=14.5u
xcc2g out f cap_cmim w=14.5u l=14.5u

* supply cancellation
* V1 follows vdd to hold the output current, so the out-to-V1 capacitor and V1's own
* capacitance pull a current from V1 on a supply step. 0.88 pF from vdd into f returns it
* through xm8 with the opposite sign. The bottom plate is on vdd, so that its own
* capacitance to the substrate stays off f. 0.8 pF left the worst supply rejection at
* 200 pF, low power, ss_cold at 9.96 dB once the wake assist was drawn (extracted core).
xcs  f    vdd  cap_cmim w=24u l=24u

* cascode gate replica
* A flipped voltage follower copies t at tr. The follower xm1r carries only its own
* source current, and the shunt xm0r takes the string current whatever it is.
* 1u/4u source of 0.15 master, so xm1r runs at the pair's current density
xmrf x    vb2   vdd vdd sg13_lv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* 1.2u/8u, 0.3 of the pair device
xm1r x    inp   tr  vss sg13_lv_nmos w=1.2u l=8u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
* 1u/4u shunt, strong inversion so x sits above tr
xm0r tr   x     vss vss sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* 0.15 pF on the follower loop's high-impedance node
xcx  x    vss cap_cmim w=10u l=10u
* 1.25 pF holds the cascode gates still above a few hundred kHz. With 0.5 pF the extracted
* coupling into vcn made the follower loop and the cascodes ring near 8 MHz, and the supply
* still reached f through the replica's sources.
xcn  vcn  vss cap_cmim w=28.9u l=28.9u
* string: xm7r at half the cascodes' density, the resistor sets the pair's drain-source voltage
xmrs vcn  vb2   vdd vdd sg13_lv_pmos w=0.47u l=2u ng=1 as=0.16p ad=0.16p ps=1.62u pd=1.62u
xm7r vcn  vcn   nh  vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* 2u/0.13u, wide and short for a small drop in the running string, opens the string in
* power-down, so the 1.25 pF keeps vcn. Discharged, vcn came back after ready at a wake, and
* with the NMOS cascodes short V1 fell and the line overshot by up to 30 mV (ss_cold, fast,
* 1 nF, from 0.5 V, power_down bench, schematic).
xvh  nh   pdb   nr  vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* 2u/2u copies iref into the resistor alone, so its drop does not move with range
xmrp nr   vbp   vdd vdd sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* 169 squares in four stripes, the reference resistor's width, so iref*R tracks the saturation voltage
xrr  nr   tr vss rppd w=1u l=41.2u b=3

* stage 2
* 4.8u/0.3u, a twelfth of the output PMOS, inverting gain from V1
xm9  n9   v1    vdd vdd sg13_lv_pmos w=4.8u l=0.3u ng=1 as=1.63p ad=1.63p ps=10.28u pd=10.28u
* 2u/1u mirror turns the stage back to non-inverting at V2
xm10 n9   n9    vss vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm11 v2   n9    vss vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* V2 source: 0.6u/2u from iref holds part of the output current in low-power speed,
* 3.8u/2u from the master scales the rest, so V1 rises with stage 1 at low power
xm13 v2   vbp   s13 vdd sg13_lv_pmos w=0.6u l=2u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
* 4u/0.13u, wide and short for a small drop once closed, takes the iref part out while assist
* is high, so that V2 released with V1 high overshoots less (see wake assist below).
xs13 s13  assist vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm14 v2   vb2   vdd vdd sg13_lv_pmos w=3.8u l=2u ng=1 as=1.29p ad=1.29p ps=8.28u pd=8.28u
* Output NMOS hold: while hold2 is high, 1u/0.5u pulls V2 to vss against its sources, so the
* output NMOS leaves the line alone. hold2 falls slowly after V1 is released, so V2 comes up
* after V1 has started down. A switch in V2's sources instead cost the sink current and the
* headroom above V1 through its drop.
xh2  v2   hold2 vss vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* 1u/0.5u diode sets the output NMOS current
xm12 v2   v2    vss vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* output stage
* 1u/0.5u holds V1 near vdd while ready is low (power-up, a supply dip), and leaks at most
* 0.3 nA once off
xmh  v1   ready vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* 0.39 pF from out to V1 damps the local loop that CC1 and CC2 close through the output
* stage, which rang near 8 MHz at 200 pF in low-power speed while the loop broken at fb
* still showed 19 dB of gain margin
xcm  out  v1  cap_cmim w=16u l=16u
* Low-power damping of the same loop at 200 pF, where it peaks near 4 MHz, above the
* cascode poles. 0.33 pF in series with 58 kohm from V1 to vdd; of 33 to 96 kohm with this
* capacitor, about 60 kohm damped most. The switch opens it in fast speed, where it would
* cost gain-bandwidth. A larger capacitor damps more but lengthens the recovery from a burst at
* low power and 1 nF past 0.7 us (0.34 pF: 0.704 us at ss_hot, burst bench, extracted core).
xcd  v1   nd  cap_cmim w=14.7u l=14.7u
* 228 squares in four stripes
xrd  nd   nk  vss rppd w=0.5u l=28u b=3
* 1u/0.13u, a few kohm against the resistor; on while range_slow is low
xmsd nk   range_slow vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* 56u/0.3u in ten fingers: its Vsg sets V1 between the inp column at ss_hot and the top at ff_hot
xmop out  v1    vdd vdd sg13_lv_pmos w=56u l=0.3u ng=10 as=12.3p ad=10.6p ps=71.6u pd=59.8u
* 20u/0.5u pulls as hard as the PMOS pushes at the quiescent point
xmon out  v2    vss vss sg13_lv_nmos w=20u l=0.5u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u

* wake assist
* After a wake from a held line the loop has no reason to pull V1 off the supply, so when V2
* is released the output NMOS sinks up to four times its idle current with the PMOS off, and
* stage 1 moves V1 only as fast as the line's error drives it (125 mV lost at tt, fast,
* 200 pF, power_down bench, schematic). While ready and assist are both high, a copy of each
* output device is compared at z, and xpv pulls V1 down whenever the NMOS copy wins, which
* brings the PMOS in with the NMOS. At idle the two carry the same current, z stays high,
* and the window closes without a step.
* 5.6u/0.3u, one finger of the output PMOS
xcl  z    v1    vdd vdd sg13_lv_pmos w=5.6u l=0.3u ng=1 as=1.9p ad=1.9p ps=11.88u pd=11.88u
* 2.8u/0.5u, half a finger of the output NMOS, the widest copy that leaves z high at idle at
* every corner (3.1u acted at idle at ff_hot, low power, power_down bench, schematic). 1u, like
* the V2 diode, tracked the output NMOS 29 to 56 times over the corners through its narrow
* width (operating points of the schematic).
xnc  z    v2    za  vss sg13_lv_nmos w=2.8u l=0.5u ng=1 as=0.95p ad=0.95p ps=6.28u pd=6.28u
* 0.5u/0.13u enables, short against the copy's 0.5 um
xen1 za   ready zb  vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xen2 zb   assist vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* 0.15u/20u keeps z high while the window is shut and V1 sits at vdd
xzp  z    vss   vdd vdd sg13_lv_pmos w=0.15u l=20u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* 3u/0.13u follower; 1u left a held line falling 21.6 mV at ss_cold, low power, 200 pF
* (extracted core, before xcs and xcd were widened). An NMOS pull-down driven through an inverter took V1 far past its
* balance and sent the line up by 120 mV (ss_cold, fast, 200 pF, power_down bench, schematic).
xpv  vss  z     v1  vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u

.ends
