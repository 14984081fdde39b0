* refbuf bias distribution: master current of one or four units, switched by range
.subckt bias_dist vdd vss iref range vtail vbleed vcp vb2 range_slow ready hold2 assist pdb pd inp

* reference input
* 2u/2u diode for iref, also the gate of the constant PMOS sources in amp_core
xmin  iref  iref  vdd vdd sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* range inverter
* minimum length, a static pin
xmip  rangeb range vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmin2 rangeb range vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* master current
* 0.5u/2u is one unit in both speeds, 1.5u/2u adds three more in fast speed
xmu1  vtail  iref vdd vdd sg13_lv_pmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmu3  nsw    iref vdd vdd sg13_lv_pmos w=1.5u l=2u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
* 1u/0.13u switch in series, low resistance against the long source
xmsw  vtail  gsw    nsw vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* 13.4u/2u diode near weak inversion, so every copy keeps a small saturation voltage
xmt   vtail  vtail vss vss sg13_lv_nmos w=13.4u l=2u ng=2 as=4.56p ad=2.55p ps=28.16u pd=14.16u

* switch gate filter
* The switch's gate moves with a 7.5 us time constant, so the three units fade in and out over
* several microseconds and the loop moves V1 with the output NMOS current. A step of the master
* current moved out by up to 30 mV.
* 1.5 Mohm, 30 stripes of 97u/0.5u, the narrowest rppd for the least area
xrsw  rangeb gsw    vss rppd w=0.5u l=97u b=29
* 5 pF in two 40.8 um units, tied to vdd so that the switch stays off while the supply ramps in
* low-power speed
xcsw1 gsw    vdd    cap_cmim w=40.8u l=40.8u
xcsw2 gsw    vdd    cap_cmim w=40.8u l=40.8u

* slow copy of range
* range_slow rises early in the fade to fast speed and falls late in the fade back to low
* power, when gsw passes the pull-up's threshold, so amp_core's low-power damping switch
* closes while V1 is already near its low-power level. It draws 0.17 uA in fast speed only.
* 0.5u/0.5u pull-up, 0.3u/16u sink of 1/27 of the vbn diode's current
xmrsp range_slow gsw  vdd vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmrsn range_slow vbn  vss vss sg13_lv_nmos w=0.3u l=16u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* 0.2 pF so that the sink takes about a microsecond to close the switch, which spreads the
* charge left on the damping capacitor from fast speed
xcrs  range_slow vss  cap_cmim w=12u l=12u

* scaled PMOS bias
* 8u/2u copies 0.6 of the master into the 2u/2u diode vb2
xmt2  vb2    vtail vss vss sg13_lv_nmos w=8u l=2u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xmb2  vb2    vb2   vdd vdd sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* bleed bias, scaled with range
* 2.5u/2u from vb2 gives 0.75 master, 8u/16u diode matches the bleed devices in amp_core
xmbp  vbleed vb2    vdd vdd sg13_lv_pmos w=2.5u l=2u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
xmbn  vbleed vbleed vss vss sg13_lv_nmos w=8u l=16u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u

* constant NMOS bias
* 2u/2u copy of iref into a 2u/4u diode
xmnp  vbn    iref  vdd vdd sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmnd  vbn    vbn   vss vss sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* PMOS cascode gate
* vcp = vdd - iref*R - Vsg of a diode. The resistor carries a constant copy of iref (xmcs)
* besides the diode's scaled current, so the mirror's drain-source voltage does not move
* with range.
* 85 squares, the reference resistor's width
xrcp  vdd    ycp   vss rppd w=1u l=85u b=0
xmcs  ycp    vbn   vss vss sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* 4u/2u diode, denser and longer than the cascodes: its larger Vsg takes the place of
* resistor drop that would grow too fast with temperature. 2.68u/2u sink of 0.2 master.
xmcc  vcpd   vcpd  ycp vdd sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmcn  vcpd   vtail vss vss sg13_lv_nmos w=2.68u l=2u ng=1 as=0.911p ad=0.911p ps=6.04u pd=6.04u

* PMOS cascode gate filter
* vcp follows vdd at DC, which the mirror's headroom needs, and vss above 100 kHz. Tied to
* vdd, the cascode sources followed the supply and CC1 carried it into V1, which passed half
* of every supply step to the line. A MOS capacitor leaked 55 nA through the resistor at
* 85 C, so the capacitor is a cap_cmim.
* 2 Mohm of rhigh in twelve 50 um stripes and 0.75 pF, 1.5 us
xrcf  vcpd   vcpf  vss rhigh w=0.5u l=50u b=11
xccf  vcp    vss   cap_cmim w=22.4u l=22.4u
* 0.3u/0.5u transmission gate, small against the 2 Mohm, opens in power-down
xcfn  vcpf   pdb   vcp vss sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xcfp  vcpf   pd    vcp vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* bias ready
* ready holds the output stage off in amp_core while the master current is missing, the
* supply is low (supervisor below) or pd is high, and then rises slowly from vss. Its
* charge-up copies the cascode gate's: vcn takes 1.25 pF from a 0.47u/2u copy of vb2, ready
* about 0.24 pF from a 0.47u/7.5u one, so ready arrives after vcn even where vb2 is still
* settling. A 0.15u/8u copy into 80 fF ran 2.5 times slower at ss_cold than at tt (its narrow
* width), which held a wake at low power for 11 us.
* 0.15u/60u pull-up, 50 to 175 nA over the corners
xmrdp starved vss     vdd vdd sg13_lv_pmos w=0.15u l=60u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* 6.7u/2u, one finger of the master diode, so half the master current overpowers the pull-up
xmrds starved vtail   vss vss sg13_lv_nmos w=6.7u l=2u ng=1 as=2.28p ad=2.28p ps=14.08u pd=14.08u
* 0.3u/0.13u clears ready while the master current is absent
xmrdn ready   starved vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* 0.47u/7.5u, the width of vcn's source, 0.27 of its current. With 8 um the wake from a held
* line took 10.2 us at ss_cold, low power, 200 pF; with 7 um the line rose 20.4 mV above inp
* after a 1 us supply ramp at ss_hot, low power, 1 nF (signoff runs, extracted core).
xmrdc ready   vb2     vdd vdd sg13_lv_pmos w=0.47u l=7.5u ng=1 as=0.16p ad=0.16p ps=1.62u pd=1.62u
* 0.21 pF, about 0.24 pF with the gates on ready; 0.25 pF held the wake from a held line at
* ss_cold, low power, to 10.3 us (power_down bench on the schematic)
xcrd  ready   vss     cap_cmim w=12u l=12u

* vcp clamp
* A fast fall of vdd leaves the filtered vcp behind, which cuts the PMOS cascodes off and
* lets the output PMOS drive the line to the supply (+481 mV for 1.32 to 1.08 V at ss_cold).
* The comparator pulls vcp down once it stands about 40 mV above vcpd, so small supply
* changes still see the filter. It acts only while ready is high: on the return from a dip
* its mirror comes up before its tail and would pull vcp to vss.
* 0.3u/4u tail of 0.15 iref. With 0.1 iref the clamp came too late on the fall to 0.7 V at
* ff_cold (+30 mV against +9 mV at 200 pF, fast speed, dip bench on the schematic).
xkt   kt    vbn   vss vss sg13_lv_nmos w=0.3u l=4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* 1u/2u against 3u/2u, so the vcp side takes a quarter of the tail when vcp equals vcpd
xk1   kd    vcp   kt  vss sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xk2   vdd   vcpd  kt  vss sg13_lv_nmos w=3u l=2u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
* 1u/1u into 2u/1u against a sink of the whole tail, so clo trips at half the tail on the vcp side
xk3   kd    kd    vdd vdd sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xk4   clo   kd    vdd vdd sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xk5   clo   vbn   vss vss sg13_lv_nmos w=0.3u l=4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* 0.3u/4u sinks a few microamps, enough to follow 0.24 V in 100 ns without a deep overshoot
xkp   vcp   clo   ke  vss sg13_lv_nmos w=0.3u l=4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xke   ke    ready vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* supply supervisor
* vok falls once vdd is below sg plus the sense device's Vsg. sg is inp less an NMOS Vgs, so the
* threshold follows what the stage-1 column needs (inp less the pair's Vgs plus the mirror's
* Vsg) over process, temperature and input, and stays clear of 1.08 V where a sum of an NMOS and
* a PMOS threshold would not. vlow then clears ready through two stacked devices, so that it
* lets go at a higher vlow than the arming below switches at, and the two never act together.
* The hold acts only once armed.
* 20u/4u follower in weak inversion on a 0.3u/20u sink of 0.03 iref. Its size sets the
* threshold's level above the buffer's own limit: 16u/4u left it 3.6 mV below that limit at
* ss_cold, low power, inp 0.65 V (supervisor bench).
xsf   vdd   inp   sg  vss sg13_lv_nmos w=20u l=4u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
xsfk  sg    vbn   vss vss sg13_lv_nmos w=0.3u l=20u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* 0.45u/3u sense against a 0.3u/20u sink of 0.03 iref. 0.3u/3u, deeper in strong inversion,
* raised the threshold about 20 mV more at 85 C than at -40 C (supervisor sweeps of variants
* with a 4u/8u follower).
xsv   vok   sg    vdd vdd sg13_lv_pmos w=0.45u l=3u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u
xsk   vok   vbn   vss vss sg13_lv_nmos w=0.3u l=20u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* 0.3u/0.5u inverters, which draw nothing once their inputs sit at a rail
xvlp  vlow  vok   vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xvln  vlow  vok   vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmrdl ready vlow  nl1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmrdk nl1   vlow  nl2 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmrdm nl2   armed vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* supervisor arming
* A slow power-up crosses the supervisor's threshold with the buffer already running, and a
* hold there restarts it from a discharged line (+40 mV at ss_hot with a 1 ms ramp). armed
* is set once the output NMOS has been released (hold2 low) and the supply is above the
* threshold, and cleared while the master current is missing. Between the two it holds its
* charge, which carries it through a dip. A latch in its place had two operating points
* and left ngspice's at its transient fallback in the loop-gain benches.
* vhigh's 0.3u/2u against 1u/0.13u switches with vlow near the NMOS threshold, below where
* the two stacked devices above let go of ready, and vset follows it
xvhp  vhigh vlow  vdd vdd sg13_lv_pmos w=0.3u l=2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xvhn  vhigh vlow  vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xvsp  vset  vhigh vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xvsn  vset  vhigh vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* 0.3u/0.5u switches, small against 0.1 pF, so armed charges within a microsecond
xs1   as    hold2 vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xs2   armed vset  as  vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* 0.3u/4u clears armed within tens of nanoseconds and leaks little, so 0.1 pF holds it
xar   armed starved vss vss sg13_lv_nmos w=0.3u l=4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xcar  armed vss   cap_cmim w=8u l=8u

* After a collapse of the supply the master current is back within 0.2 us, before the
* supervisor's own bias, so neither sees the event. 0.1 pF from vdd kicks starved high while
* the supply returns, which clears ready from wherever the collapse left it.
xck   starved vdd cap_cmim w=8u l=8u

* output NMOS release
* hold2 follows ready's inverse: it is held at vdd while ready is low, and once ready has
* released V1 it falls slowly, so amp_core lets V2's sources in after V1.
* 0.3u/0.5u, the hold device's length, so it lets go with V1
xq1   hold2 ready vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* 0.3u/20u sink of 0.03 iref into 0.12 pF. With 0.3 pF the line overshot by up to 23 mV after a
* restart from a discharged line, until the output NMOS came in (ff_hot, fast, 200 pF).
xq2   hold2 vbn   vss vss sg13_lv_nmos w=0.3u l=20u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xcq   hold2 vss   cap_cmim w=9u l=9u

* wake assist window
* assist falls like hold2 on four times its capacitance, so amp_core's wake assist acts from
* the release of V1 until some microseconds after it. It is high through power-down and every
* hold. 1.5 and 2 times hold2's capacitance let a held line fall 44 and 21 mV at ss_cold,
* low power, 200 pF (power_down bench, schematic).
* 0.3u/0.5u pull-up and 0.3u/20u sink of 0.03 iref as for hold2, 0.49 pF
xq3p  assist ready vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xq3n  assist vbn   vss vss sg13_lv_nmos w=0.3u l=20u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xc3   assist vss   cap_cmim w=18u l=18u

* power-down
* Every bias root is pulled to the rail that turns its copies off, and ready is cleared at
* once, so that both output devices are held before the bias collapses. vcp keeps its charge
* behind the filter's gate: pulled to vss it came back through the 1.5 us filter, ran the
* PMOS cascodes as switches, and put CC1 on V1, and the wake took 7.8 us at tt (power_down
* bench, schematic). Its node leaks only through junctions.
* 0.5u/0.13u and 0.3u/0.13u, the range inverter's sizes
xpdp  pdb    pd     vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpdn  pdb    pd     vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* 0.3u/0.5u each, strong enough against the few microamps of a running branch and short of
* the length where their own leakage would matter
xpdi  iref   pdb    vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpdb  vb2    pdb    vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpdt  vtail  pd     vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpdv  vbn    pd     vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpdl  vbleed pd     vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpdr  ready  pd     vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpda  armed  pd     vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
.ends
