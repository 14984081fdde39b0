Design notes
============

These notes explain refbuf as it stands and record each design failure met on the way,
with its cause and fix. The amplifier core is judged as its extracted layout (Magic,
capacitance only) and bias_ref and bias_dist as schematics. Unless another run is named,
a figure comes from the CI run recorded in the README, on that view. Operating points
and device currents come from scratch ngspice runs through ``signoff sim`` with device
probes on the schematic (a bench of our own outside the repository, not committed),
because probes into the extracted core do not survive its renumbering.

Stage 1 and its bias
--------------------

Stage 1 is a telescopic stack: tail, NMOS pair, NMOS cascodes, PMOS cascodes and a
low-voltage cascode mirror. At 1.08 V and inp = 0.65 V the stack has about 0.8 V for
four drain-source voltages on the ``fb`` side, so every device runs in weak or moderate
inversion and the cascode gates follow the saturation voltages over the corners. Every
stage-1 current, the bleed included, now scales with ``range``, so gm3/gm1 and the
bleed's share are nearly the same in both speeds.

.. list-table:: Operating point at tt, fast and low-power speed (schematic, scratch run)
   :header-rows: 1

   * - Device
     - Role
     - Id fast / low power (uA)
     - gm fast / low power (uS)
   * - xm0
     - tail, 13.4u/2u
     - 4.93 / 1.51
     - 98 / 39
   * - xm1, xm2
     - pair, 4u/8u, moderate inversion
     - 2.46 / 0.76
     - 26.0 / 12.3
   * - xmb1, xmb2
     - bleed, 8u/16u
     - 3.78 / 1.22
     - 33.9 / 16.9
   * - xm7, xm8
     - NMOS cascodes (gmC2 = gm8)
     - 6.24 / 1.97
     - 148 / 56
   * - xm3, xm4
     - PMOS mirror, 128u/1u in 4u fingers
     - 6.24 / 1.97
     - 165 / 59
   * - xm5, xm6
     - PMOS cascodes (gmC1 = gm6)
     - 6.24 / 1.97
     - 135 / 53
   * - xmop, xmon
     - output pair
     - 60.5 / 29.0
     - 1000, 930 / 598, 561

The pair sits in moderate inversion on purpose. A weak-inversion pair (the first try,
20u/4u) has a Vgs near 0.25 V, which lifts the tail node t and every node above it, and
at ss_hot with inp = 0.65 V the ``fb`` column then ran out of room (xm7 at -107 mV below
its saturation voltage). The 4u/8u pair spends about 0.1 V more in Vgs, which the tail can
give up at inp = 0.55 V, and costs gm1 per microampere.

The cascode gates are set from iref times a resistor. The reference now runs its NMOS pair
in weak inversion (16u/2u units), so iref*R is close to nUT ln4 times a resistor ratio and
follows the weak-inversion saturation voltages with temperature. vcn comes from the replica
described below with a 169-square resistor, vcp from an 85-square resistor in series with a
4u/2u PMOS diode in bias_dist, filtered to vss (A steadier line, below). Each resistor carries a constant copy of iref besides a
scaled current, so its drop does not move with ``range``.

Headroom, judged per device
---------------------------

The headroom bench gives each stage-1 device a replica of its own size in the bench, whose
gate, drain and source copy the core's named nets through B-sources. The kit's PSP model
then gives that device's saturation voltage (vdss) from node voltages alone, which the
extracted core keeps. The row ``headroom`` takes the least Vds - vdss over the tail, the
pair, the bleed, the NMOS cascodes and the output side of the mirror (xm4, xm6), where a
device in triode lowers the gain at V1 or the injection points. Its limit is 0 mV. The
input side of the mirror (xm3, xm5) is printed as ``margin_diode_mv`` without a row.
There Vsg3 = Vsd3 + Vsd5, and at ff_hot in low-power speed Vsg3 is about 0.21 V while the
two saturation voltages add to 0.27 V, so xm5 cannot be saturated at that corner with a
weak-inversion mirror, and a stronger mirror would not fit the ``fb`` column at ss_hot.
xm5 in triode only moves the mirror's drain voltage against xm4's, which shows as the
systematic error of the ``func`` row (-1.27 mV at ff_hot).

In the CI run the least margin is 4.73 mV (ss_hot, the tail xm0 in fast speed at inp
0.55 V), with 6.74 mV at ss_cold (xm4) and 17.7 mV at ff_hot (xm6). They bind together: the
reference resistor trades the tail at ss_hot against the mirror at ss_cold, the vcn
resistor trades the pair (xm2) against the NMOS cascode (xm8) at ss_hot, and the vcp
resistor trades xm4 at ss_cold against xm6 at ff_hot. These were retuned on the extracted
core (reference resistor 45.2 squares, vcn resistor 41.2 um stripes, vcp resistor 85
squares), since the pair's Vgs reads about 9.5 mV higher there than on the schematic
(the tail's margin was 8.3 mV on the schematic and -1.2 mV extracted at ss_hot before the
retune). The ``a0`` row shows that the stack keeps its gain everywhere, with the loop gain
at 10 Hz between 81.5 and 91.6 dB (a device in triode would cost its intrinsic gain, 15 dB
or more). The limit of 75 dB sits between the two.

Offset
------

The kit's mismatch library gives a threshold spread of 3.9 mV um for sg13_lv_nmos and
2.2 mV um for sg13_lv_pmos (parameters ``sg13g2_lv_nmos_delvto_mm`` and
``sg13g2_lv_pmos_delvto_mm``, divided by the square root of the gate area), and a
current-factor spread of 0.5 % um and 0.33 % um, which adds little here. The process
specification itself is not on this machine, so these figures were read from the model
library. Referred to the input, the pair contributes its own spread and the mirror and
bleed theirs times gm/gm1:

.. list-table:: Offset budget against the 30-sample runs (sigma in mV)
   :header-rows: 1

   * - Corner, speed
     - Pair, 32 um2
     - Mirror, 128 um2, x gm3/gm1
     - Bleed, 128 um2, x gmb/gm1
     - Budget
     - CI run
   * - ss_cold, fast
     - 0.98
     - 1.43 (x5.2)
     - 0.60 (x1.2)
     - 1.84
     - 2.19
   * - ss_hot, fast
     - 0.98
     - 1.68 (x6.1)
     - 0.61 (x1.3)
     - 2.04
     - 2.45
   * - ss_cold, low power
     - 0.98
     - 1.06 (x3.8)
     - 0.62 (x1.3)
     - 1.57
     - 1.87
   * - ss_hot, low power
     - 0.98
     - 1.23 (x4.5)
     - 0.64 (x1.3)
     - 1.70
     - 2.03

The CI run's sigma is taken over the 90 fast-speed errors (30 samples at three input
levels) and the 60 low-power ones. In the CI run of this version it lies 19 to 20 % above
the budget. The run before the supervisor's follower read 1.57, 1.71, 1.42 and 1.50 mV, 10 to
16 % below it, the run before the power-down devices 1.85, 2.08, 1.54 and 1.69 mV, within
4 % of it, and an earlier one, before the bias retune, 26 to 31 % above it.
The extracted core draws one mismatch a finger (the mirror is 32 devices a side), so its
samples are not the schematic's, and a sigma from 30 samples is itself uncertain by about
13 %. The seeded draws change whenever devices are added to the netlist, so the samples of
this run are not those of the earlier ones; the power-down devices and the supervisor's
follower changed them again. The worst of the fast-speed errors is now -4.65 mV (ss_hot)
and of the low-power errors -3.72 mV (ss_hot).

The first circuit had a sigma of 5.9 mV because its mirror ran at ten times gm1 and its bleed did not scale, so at low power gm3/gm1 rose to about 30.
The mirror is still the largest share. It is kept in weak inversion because the ``fb``
column has no room for a larger Vsg3, and its area (128 um2 a side) is what holds its
share near 1.5 mV.

The vcn replica
---------------

The NMOS cascode gate must follow inp, since b and f follow t. The first replica ran its
follower on a difference of currents and starved at ss_cold in low-power speed. The
replica is now a flipped voltage follower. The follower xm1r (0.3 of a pair device) is fed
by its own PMOS source xmrf, a copy of the master, so it runs at the pair's current
density. The shunt xm0r, driven from the follower's drain, takes whatever reaches tr, so
the string current (xmrs, xm7r and the resistor) never subtracts from the follower. A
0.15 pF capacitor at the follower's drain closes the small loop.

.. list-table:: Replica under mismatch, 30 samples a corner, inp 0.55 and 0.65 V (schematic, scratch run)
   :header-rows: 1

   * - Corner, speed
     - Follower current (nA)
     - tr - t (mV)
     - b - t (mV)
   * - ss_cold, low power
     - 103 to 125
     - -18.2 to -4.4
     - 115 to 155
   * - ss_cold, fast
     - 369 to 436
     - -17.8 to -2.1
     - 129 to 171
   * - ss_hot, low power
     - 192 to 216
     - -20.0 to -5.6
     - 195 to 236
   * - ss_hot, fast
     - 621 to 701
     - -14.4 to 0.4
     - 220 to 268

vcn moves by 96 mV when inp moves by 100 mV, in every sample.

HCFC ratio and gain-bandwidth
-----------------------------

gm6 is 0.85 to 0.95 of gm8 over the corners, so CC1 is six and CC2 seven units of the same
14.5 um cap_cmim, drawn in one array. The ``hcfc`` bench reads the ratio from node
voltages: with ``out`` driven through 1 F and inp, fb and V1 held, CC1 and CC2 inject
j w CC vout into e and f, which see their cascodes' source admittance, so
Im v(f) / Im v(e) at 100 kHz is (gmC1/CC1)/(gmC2/CC2). The same bench gives gmC/gm1 from
v(b) - v(f) with the signal at fb. A scratch run against device probes at tt agreed with
(gm + gmb + gds)/CC within 0.5 %, about 2 % above gm/CC alone. The CI run reads 0.957 to
1.152. The row's band, 0.8 to 1.25, follows from settling: a mismatch leaves a pole-zero
doublet near gmC/CC (about 6 MHz), whose residue is about the relative mismatch, and even
a 25 % residue decays to 0.1 % of the step in about 0.15 us, against 6 us allowed.

The gain-bandwidth is gm1/(CC1 + CC2), about 4.1 pF in all. In the CI run it is 0.602 MHz
at the worst corner in fast speed (ss_hot) and 0.284 MHz at low power. The spread between
corners (0.60 to 1.09 MHz) comes mostly from iref, which follows T/R.

Inner loop and the load-step row
--------------------------------

The loop broken at ``fb`` does not see the local loop that CC1 and CC2 close around the
output stage, whose crossover is about gm_out CC/(C_V1 CL). On the extracted core at
200 pF, ss_cold, low-power speed, a 2 uA load step overshot by 33 % (load-step bench,
extracted core, run before the fix) while the loop gain showed 19 dB of gain margin, and
the 1 pC kick's ``ring_ratio`` read 2e-6 because the ringing was over before its window.
The fix is a 0.39 pF capacitor from ``out`` to V1, which damps that loop. It costs about
8 % of gain-bandwidth, so the CC units went from 14.5 um to 13.8 um, and in this version
back to 14.5 um (A steadier line, below). The ``overshoot`` row (at most 25 %, the
overshoot of a second-order response at about 45 degrees of phase margin) now reads at
most 2.9 % (ff_hot, 1 nF, low power).

A steadier line: supply rejection and supply steps
--------------------------------------------------

The supply reached the line mainly through CC1. Its plate e is the source of xm6, at
vcp + Vsg6, and vcp was derived from vdd, so e followed vdd and CC1 pulled
s(CC1 + Cm) v out of V1. The open loop then passed about (CC1 + Cm)/(CC1 + CC2 + Cm) =
0.51 of the supply to the line (-5.8 dB), and near the unity-gain frequency the loop no
longer took it out. A capacitor from V1 to vdd does not cut this path: it carries no
current while V1 follows vdd and only lowers the non-dominant pole. The changes:

- **vcp held to vss above 0.1 MHz.** The diode node of the vcp branch in bias_dist is now
  ``vcpd``, and vcp is taken from it through 2 Mohm of rhigh (xrcf) into 0.75 pF of
  cap_cmim (xccf), 1.5 us. At DC vcp is the same voltage as before, so the mirror keeps
  its saturation margin from 1.08 to 1.32 V (the ``headroom`` row); above the filter's
  corner e is ground-referenced and CC1 no longer pulls current out of V1. A MOS
  capacitor of the same value leaked 55 nA through its gate at 85 C, which would move vcp
  by 0.1 V through 2 Mohm, so the capacitor is a cap_cmim.
- **The supply's current into V1 returned at f.** V1 must follow vdd to hold the output
  PMOS's current, so Cm (out to V1) and V1's own capacitance still draw s C v from V1 on
  a supply change. xcs, 0.8 pF from vdd into f, injects a current that reaches V1 through
  xm8 with the opposite sign. Its bottom plate is on vdd, so its own capacitance to the
  substrate stays off f. The trial in the plan used 2.2 pF with vcp still supply-referenced;
  with vcp filtered, 0.8 pF was chosen in scratch AC runs on copies of the extracted core
  (not committed). 0.5 pF lowered the worst PSRR at 1 nF in fast speed from 20.4 to 15.7 dB
  at ff_hot (psrr bench, extracted core, before the CC units grew to 14.5 um).
- **A steadier master current.** The beta multiplier's NMOS copies now have cascodes
  (xn_wcas on the wide devices, xn_ocas on the output copy), whose gate ngc comes from a
  PMOS copy into two stacked diodes. iref moved by 38 %/V of supply before and 5.5 %/V
  after (DC sweep 1.08 to 1.32 V at tt, schematic bias_ref, scratch run). Every bias
  current in the core is a copy of iref, so this also cut the supply's path through the
  output stage's NMOS current.
- **The output stage's local loop damped at low power.** At low power with 200 pF the
  worst PSRR lay near 4 to 5 MHz, more than ten times the unity-gain frequency, where the
  local loop through CC1, CC2 and Cm peaks; the changes above hardly moved it there. xcd
  (0.32 pF) in series with xrd (58 kohm) from V1 to vdd loads V1 with a loss near that
  frequency. The switch xmsd opens it in fast speed, where it would cost gain-bandwidth.
  Its gate is ``range_slow``, a copy of ``range`` from bias_dist that rises early in the
  fade to fast speed and falls late in the fade back, so that the switch closes when V1
  is already near its low-power level.
- **vcn held harder.** xcn, the vcn bypass, grew from 0.5 to 1.25 pF, because the supply
  still reached f through the replica's sources while vcn moved.

The damping's size is a trade between the worst PSRR at low power with 200 pF and two rows
that were met before it: the phase margin at the rated source current (``load_pm_source``,
least at ff_cold, low power, 1 nF) and the recovery after the charge kicks
(``burst_recover``, at most 0.7 us, least at ss_hot, low power, 1 nF). Eight sizes were run
on the extracted core with 14.5 um CC units (``psrr``, ``loadstab``, ``burst`` benches
through ``signoff sim``, one corner each):

.. list-table:: Low-power damping against the rows it costs (extracted core)
   :header-rows: 1

   * - xcd, xrd
     - Worst PSRR, ss_cold, low power, 200 pF
     - Phase margin at the rated source current, ff_cold, low power, 1 nF
     - Recovery after the kicks, ss_hot, low power, 1 nF
   * - 14 um (0.29 pF), 16 um stripes (33 kohm)
     - 9.60 dB
     - 52.5 deg
     - 0.667 us
   * - 14 um, 32 um stripes (64 kohm)
     - 9.94 dB
     - 52.7 deg
     - 0.671 us
   * - 14 um, 48 um stripes (96 kohm)
     - 9.67 dB
     - 52.9 deg
     - 0.675 us
   * - 14.5 um (0.32 pF), 28 um stripes (58 kohm)
     - 10.17 dB
     - 52.3 deg
     - 0.683 us
   * - 15 um, 32 um stripes
     - 10.41 dB
     - 52.0 deg
     - 0.697 us
   * - 15.5 um, 18 um stripes
     - 10.50 dB
     - 51.4 deg
     - 0.705 us
   * - 17 um, 20 um stripes
     - 11.33 dB
     - 50.3 deg
     - 0.746 us
   * - 20 um, 24 um stripes
     - 12.58 dB
     - 48.2 deg
     - 0.836 us

Without the damping the worst PSRR there was about 6 dB (schematic). For a given capacitor
the loss peaks near 60 kohm; a larger capacitor lifts the PSRR but lengthens the kick
recovery towards its row (at most 0.7 us). 14.5 um and 58 kohm meet both, with little
margin on either: 10 dB is the floor of the row, and the recovery is set by the
low-power loop's own speed. A faster low-power loop, which would leave room for more
damping and for the plan's aim of 18 dB at 200 pF, is not part of this version.

In the CI run the worst PSRR from 100 kHz to 100 MHz is 19.5 dB at 1 nF (ff_hot, fast,
1.9 MHz) and 10.2 dB at 200 pF (ss_cold, low power, 4.2 MHz), against 3.0 to 3.6 dB and
-1.1 dB before. The 20 mV supply step with 100 ns edges through 1 ohm moves the line by at
most 1.50 mV at 1 nF and 2.74 mV at 200 pF (ss_cold, low power), against 8.9 and 14 mV
before, and the line is back within 0.6 mV within 2.47 us (low power) or 0.47 us (fast). The
HCFC ratio reads 0.957 to 1.152, and the phase margin is at least 66.0 degrees.

With xcs at f, the extracted core answered the 0.1 V step with one ring more than the
model, and its settling time to 0.1 % jumped to the next ring: 16.5 to 20.5 % above the
model's at ff_hot, ff_cold and ss_hot with 13.8 um CC units (model bench, extracted core,
before the fix). Stripping the extracted wire capacitance of V1, or xcs, each brought it
back (hand runs of the bench's deck on a copy of the extracted netlist). 14.5 um CC units
damp that ring (model within 3.8 to 11.4 % over the corners in the CI run), at 8 % of
gain-bandwidth, which the ``gbw_fast`` row can spare (0.602 MHz at ss_hot). The model
now reads its capacitances at 1 MHz: at 100 kHz the vcp filter's 2 Mohm lets vcp follow e
through xm6's gate capacitance, and e read as a negative capacitance of several pF.

Power-up
--------

With a 1 us supply ramp and the input present, the output stage used to drive before the
bias was up: out peaked at 0.90 V on 1 nF and 1.00 V on 200 pF at tt, and the supply drew
about 1.1 mA during the ramp. V1 starts near vss while the stage-1 currents are absent, so
the output PMOS pulls out towards vdd until the loop takes over.

A bias-ready hold now keeps the output PMOS off until the bias runs:

- bias_dist makes ``ready``. A 0.15u/60u PMOS pulls the node ``starved`` up with 50 to
  175 nA; one finger of the master diode's size (xmrds, gate on vtail) pulls it down once
  the master current flows. While ``starved`` is high, xmrdn holds ``ready`` at vss. Once
  it falls, a 0.15u/8u PMOS copy of about 1 % of the master current from vb2 charges
  ``ready`` with its 80 fF slowly, so that ``ready`` crosses half the supply 2.1 to 7.1 us
  after the start of a 1 us ramp (ff_cold to ss_cold), once the cascode gate vcn has
  settled.
- amp_core holds V1 at vdd through xmh (1u/0.5u PMOS, gate ``ready``) while ``ready`` is
  low. Once ``ready`` is at vdd, xmh is off and leaks at most 0.31 nA (ff_hot; 22 pA at ss_hot;
  the device alone with 0.5 V across it, scratch run).

Once the buffer runs, the hold draws only the pull-up's 50 to 175 nA (ss_hot to ff_cold).
These timings and currents come from a scratch run of the schematic with device probes at
the corners named (not committed). The NMOS output
device is not held: with V1 at vdd the line can only be pulled down during the ramp, and
the loop brings it up within the start-up row. The ``startup`` bench prints the peak of
out above inp from the ramp's start and the peak supply current, and two rows of our own
bound the peak at 1 nF and 200 pF (at most 20 mV, both speeds, 1 us and 1 ms ramps, every
corner).


Supply dips and supply steps
----------------------------

The bias-ready hold of the previous section acted only from a cold start. A review of the
steadier line (design review, E1 and E2, P1 and P3) found four ways in which a supply event
drove the line: a 1 us collapse to 0 V left ``ready`` at 0.39 V, so the hold let go before
the cascode gates were back (+112 mV at ss_cold); a dip to 0.7 V was never seen, and the
filtered vcp cut the PMOS cascodes off (+100 mV during the dip at tt); a step from 1.32 to
1.08 V did the same inside the operating range (+481 mV at ss_cold); and V1 held at vdd
left the output NMOS sinking at the full current of V2's sources, so the line fell while
the PMOS was held. On the circuit as it was, the ``dip`` bench (below) gave peaks of up to +481 mV (extracted core, scratch runs at every corner).

The changes, all in bias_dist except the hold on V2:

- **vcp follows a falling supply.** A comparator (xkt, xk1 to xk5) watches vcp against the
  unfiltered vcpd and, once vcp stands about 40 mV above it, pulls vcp down through xkp with
  a few microamps. Small supply changes never reach its threshold, so the filter keeps its
  supply rejection. It acts only while ``ready`` is high, because on the return from a
  collapse its mirror comes up before its tail and pulled vcp to vss. The comparator pulls
  only down: a second comparator that lifted vcp with a rising supply reopened the path
  through CC1 that the filter closes, and a 1.08 to 1.32 V step then moved the line by
  +80 mV at tt (dip bench, schematic).
- **A supply supervisor.** vok compares vdd with sg plus the Vsg of a 0.45u/3u PMOS, where
  sg is inp less the Vgs of a 20u/4u NMOS follower. The threshold is then built as the
  buffer's own limit is (inp less the pair's Vgs plus the mirror's Vsg, and a few saturation
  voltages), so it follows that limit over process, temperature and input. Below it, vlow
  clears ``ready``, which holds V1 at vdd and, through ``hold2``, V2 at vss. The line is then
  left to its decoupling capacitor. Its level and its margin are given in The supply
  supervisor's threshold, below.
- **The supervisor is armed only once the buffer has run.** Without the arming, a 1 ms
  power-up ramp crossed the threshold with the buffer already running, and the hold
  restarted it from a discharged line: +40.7 mV at ss_hot (startup bench, extracted core).
  ``armed`` is pulled up once ``hold2`` is low and the supply is above the threshold, is
  cleared while the master current is missing, and otherwise keeps its charge on 0.1 pF,
  which carries it through a dip. The hold clears ``ready`` through two stacked devices on
  vlow, which let go at a higher vlow than the one at which the arming switches, so the
  two never act together.
- **A collapse clears ready.** After a collapse the master current returns within 0.2 us,
  before either detector sees anything. 0.1 pF from vdd to ``starved`` kicks it high while
  the supply comes back, which clears ``ready`` from wherever the collapse left it.
  ``ready`` then rises again from vss, charged by a copy of vb2 into its own capacitor,
  about 1.4 times vcn's rate from the sizes (0.47u/7.5u into 0.24 pF against 0.47u/2u into
  1.25 pF, Power-down below), so it arrives with the cascode gate.
- **The output NMOS is held and released after V1.** xh2 in amp_core pulls V2 to vss while
  ``hold2`` is high. bias_dist holds ``hold2`` at vdd while ``ready`` is low, and lets it
  fall through 0.12 pF once V1 is released, so V2 comes up about a microsecond after V1.

The new devices draw about 1 uA at tt (idd rows 119.8 against 118.8 uA in fast speed and 69.2 against 68.2 uA at low power, the previous CI run), more than the few hundred nanoamps aimed at. Most of it is once the buffer runs, most of it the comparator's tail
(0.15 iref) and its mirror, then the supervisor's sense and its follower (0.03 iref each). The sinks of ``hold2``
and the inverters draw nothing once settled. A faster comparator needs its tail current: with
0.1 iref it came too late on a fall to 0.7 V at ff_cold (+30 mV at 200 pF, dip bench,
schematic). bias_dist gains
about 180 um2 of cap_cmim and about 70 um2 of gate (schematic, not drawn); amp_core gains
xh2 and one track, 85 um2.

The ``dip`` bench settles the buffer with the input present and then moves the supply pin
through 1 ohm: dips to 0 V for 1 and 20 us, to 0.7 V for 5 us and to 1.0 V for 5 us with
100 ns edges, to 0.7 V for 1 us with 1 us edges, and steps from 1.32 to 1.08 V and back,
with 100 ns and 1 us edges, each in a run of its own. ``benches/dip.py`` prints the peak of
the line above its level before the first edge, the largest move below it, and the time
after the last edge until it stays within 1 mV of its final level. Figures from ``signoff run signoff/refbuf.toml`` of this version (extracted core, bias
blocks as schematics, every corner, both speeds, 200 pF and 1 nF):

.. list-table:: Dip bench, worst over every corner, both speeds, 200 pF and 1 nF
   :header-rows: 1

   * - Case
     - Peak above
     - Largest move below
     - Back within 1 mV after the last edge
   * - 0 V for 1 us, 100 ns edges
     - 18.3 mV (ff_hot, fast, 1 nF)
     - -422 mV (ff_hot, fast, 200 pF)
     - 9.9 us (ss_cold, low power, 200 pF)
   * - 0 V for 20 us, 100 ns edges
     - 16.6 mV (ss_hot, fast, 1 nF)
     - -513 mV (ff_hot, low power, 200 pF)
     - 10.0 us (ss_cold, low power, 200 pF)
   * - 0.7 V for 5 us, 100 ns edges
     - 16.9 mV (ss_cold, fast, 200 pF)
     - -65 mV (ff_hot, fast, 200 pF)
     - 8.9 us (ss_cold, low power, 200 pF)
   * - 0.7 V for 1 us, 1 us edges
     - 8.9 mV (ff_cold, fast, 1 nF)
     - -59 mV (ff_hot, low power, 200 pF)
     - 8.5 us (ss_cold, low power, 200 pF)
   * - 1.0 V for 5 us, 100 ns edges
     - 54.2 mV (ff_hot, low power, 200 pF)
     - -81 mV (ff_hot, fast, 200 pF)
     - 5.5 us (tt, low power, 200 pF)
   * - 1.32 to 1.08 V, 100 ns edge
     - 6.6 mV (ss_cold, fast, 200 pF)
     - -69 mV (ss_hot, fast, 200 pF)
     - 3.4 us (ss_hot, low power, 200 pF)
   * - 1.08 to 1.32 V, 100 ns edge
     - 38.1 mV (ss_cold, low power, 200 pF)
     - -8.4 mV (ss_cold, low power, 200 pF)
     - 8.3 us (ss_cold, low power, 200 pF)
   * - 1.32 to 1.08 V, 1 us edge
     - 0.1 mV
     - -28 mV (ss_hot, low power, 1 nF)
     - 5.2 us (ss_hot, low power, 200 pF)
   * - 1.08 to 1.32 V, 1 us edge
     - 15.4 mV (ff_hot, low power, 1 nF)
     - -0.1 mV
     - 7.9 us (ss_cold, low power, 200 pF)


A collapse to 0 V drains the line into the dead supply through the output PMOS, so the
move below is lost charge that the restart returns, and no row bounds it. During a dip to
0.7 V the line sags by up to 65 mV (ff_hot, fast, 200 pF): the supervisor trips only
once vdd has fallen below its threshold (next section), and until then the stage drifts with
the falling supply and the clamped vcp. The move below is printed and bounded by no row.

At ss_cold the supervisor trips near 0.88 V (inp 0.6 V), close to the buffer's own limit,
so the hold acts late on a fast fall there, and the dip to 0.7 V for 5 us leaves its
highest peak, 16.9 mV, at ss_cold, fast, 200 pF.

A supply that rises by 0.24 V in 100 ns, or returns from 1.0 V to 1.32 V, still moves the
line by up to 38.1 mV (1.08 to 1.32 V, ss_cold, low power, 200 pF) and 54.2 mV (the return
from 1.0 V, ff_hot, low power, 200 pF). That is the buffer's supply rejection at 1 to 5 MHz, as low as
10.1 dB at 200 pF in low-power speed, and it is linear: the peak scales with the step. Three
further attempts were made on it. A second comparator that lifted vcp with a rising supply
gave +80 mV (above). A larger kick capacitor on ``starved`` (up to 0.6 pF), to hold the
output stage on a fast rise, did not trip the hold, since the master copy holds
``starved`` down (52.3 mV at ff_hot, 200 pF, low power, for the 1.0 V dip, dip bench,
schematic). And 0.8 to
1.2 pF from vdd to e beside xcs cut the step's peak to 10.4 to 18.1 mV, but over-cancelled
the supply path at lower frequencies: the worst supply rejection fell from 12.4 to 10.9 dB
at 200 pF and from 23.5 to 17.3 dB at 1 nF (ss_cold, low power, schematic), below the rows
of 10 and 18 dB on the extracted core. The rows ``step_peak_rise`` and ``dip_peak_1v``
stand in ``signoff/pending`` with their figures. A rising step with 1 us edges stays within
15.4 mV.

The supply supervisor's threshold
---------------------------------

The hold must act once the supply is too low for the buffer, and never inside the supply
range. The buffer's own limit, the supply at which the line has moved 1 mV from its level at
1.08 V, is set by the stage-1 column: inp less the pair's Vgs, plus the saturation voltages
of the pair and its cascode, plus the mirror's Vsg. It lies between 0.78 and 0.98 V over the
corners, the crossings, both speeds and inp 0.55 to 0.65 V, and it moves almost one for one
with inp. The supervisor builds its threshold the same way. The 20u/4u follower xsf puts sg
at inp less an NMOS Vgs (weak inversion, 0.03 iref), and vok falls once vdd is less than sg
plus the Vsg of the 0.45u/3u sense device at 0.03 iref. The NMOS and PMOS thresholds then
enter with opposite signs, as they do in the column, so a slow or fast process moves the
threshold by about as much as it moves the limit.

The ``supervisor`` bench sweeps the whole buffer's supply down from 1.1 to 0.7 V in DC.
In DC ``armed`` has no charge to keep and falls with vok, so the hold never acts and the
line shows the buffer's own limit, while vok shows the threshold (``benches/supervisor.py``
checks that ``ready`` stays high above the limit). It prints the threshold (vok crossing
half the supply), the limit and the margin between them. Three rows of our own use it:
``supervisor_trip`` (at most 1.08 V) and ``supervisor_margin`` (at least 0 mV) at every
corner, both speeds and inp 0.55 and 0.65 V, and ``supervisor_trip_mc`` over 30 mismatch
samples at ss_cold and ss_hot with inp 0.65 V. ``make crossings`` runs the same rows at the
crossings, with the mismatch row at ss_cold and at ss, 1.08 V with best-case passives at
both temperatures.

.. list-table:: Supervisor threshold and margin above the buffer's limit, both speeds, inp 0.55 / 0.65 V
   :header-rows: 1

   * - Corner or crossing
     - Threshold (V)
     - Least margin (mV)
     - Where the margin is least
   * - tt
     - 0.876 / 0.968
     - 37.1
     - low power, inp 0.65 V
   * - ss_cold
     - 0.837 / 0.931
     - 7.1
     - low power, inp 0.65 V
   * - ss_hot
     - 0.927 / 1.020
     - 45.8
     - low power, inp 0.65 V
   * - ff_cold
     - 0.809 / 0.901
     - 14.3
     - low power, inp 0.65 V
   * - ff_hot (also ff at 1.08 V, 85 C)
     - 0.896 / 0.988
     - 60.4
     - low power, inp 0.65 V
   * - ss, -40 C, best-case passives
     - 0.844 / 0.939
     - 14.5
     - low power, inp 0.65 V
   * - ss, 85 C, best-case passives
     - 0.940 / 1.034
     - 58.4
     - fast, inp 0.55 V
   * - ff, 1.32 V, -40 C, worst-case passives
     - 0.801 / 0.893
     - 9.3
     - low power, inp 0.65 V
   * - ff, 1.32 V, 85 C, worst-case passives
     - 0.882 / 0.973
     - 49.4
     - low power, inp 0.55 V

The corners come from the CI run recorded in the README and the crossings from ``make
crossings`` (extracted core, bias blocks as schematics). The threshold does not depend on
the speed; the limit does, and it lies higher at low power. Over 30 mismatch samples at
inp 0.65 V the threshold spreads with a sigma of 3.8 to 4.0 mV: 0.924 to 0.939 V at ss_cold,
1.012 to 1.028 V at ss_hot and 1.026 to 1.042 V at ss, 85 C with best-case passives, the
highest anywhere. The buffer's limit spreads twice as much (sigma 7 to 8 mV, with its
offset), so at ss_cold, low power, inp 0.65 V the margin runs from -13.7 to +18.0 mV over
the samples (``signoff sim`` of the bench with 30 samples, not a row): in the worst sample
the line moves by 1 mV about 14 mV of supply before the hold acts. No row bounds the margin
under mismatch.

The ``low_supply`` bench, at the crossings only, arms the supervisor at 1.2 V for 30 us,
lets the supply fall to the corner's own in 100 ns and reads out minus inp 100 us later. It
reads within 1.4 mV at every crossing, both speeds, 200 pF (``make crossings``).

Power-down
----------

A converter that sleeps or duty-cycles turns the buffer off with the static pin ``pd``
(high powers down). In power-down the reference, every bias current and the output stage
stop, and the line is left to its decoupling capacitor, so that its charge is still there
at the wake.

**Stopping.** ``pd`` goes to bias_ref and bias_dist, which each invert it locally.

- bias_ref switches its start-up path off rather than clamping it: the start-up pull-up
  xp_pull has ``pd`` on its gate, and xn_pds holds ``start`` low so that the kick stays
  off. A clamped ``start`` with the pull-up left on drew about 270 nA (design review, P5).
  ngate and ngc are pulled to vss and pgate to vdd. Left to its diode, pgate settled where
  the PMOS carried the leakage of the four wide NMOS units, and the two PMOS copies drew
  that again (0.9 uA in all at ff_hot, operating point of the schematic in power-down).
- bias_dist pulls every bias root to the rail that turns its copies off: iref and vb2 to
  vdd, vtail, vbn and vbleed to vss. ``ready`` is cleared at once, so V1 is held at vdd and,
  through ``hold2``, V2 at vss before the bias has collapsed. ``armed`` is cleared too, so
  that the wake runs as a power-up does.
- vcp keeps its charge behind a transmission gate in the filter, which opens in power-down.
  Pulled to vss instead, vcp came back through the 1.5 us filter at the wake, the PMOS
  cascodes ran as switches that put CC1 onto V1, and the loop took 7.8 us to settle at tt
  (power_down bench, schematic, first version). Pulled to vdd it would cut the cascodes off
  (P2). The node leaks only through junctions; how far it drifts in a sleep of seconds was
  not run.
- Two nodes are left to their own devices. ``range_slow`` keeps its pull-up (fast speed)
  or floats with its sink off (low power); it drives only the damping switch, whose branch
  has no DC path, and at the wake its sink pulls it low again once vbn is back (0.2 pF at up
  to 0.17 uA, about 1.5 us from the sizes; not measured). The comparator's ``kd`` and ``clo`` float up with their tail off, and the clamp
  they drive is off while ``ready`` is low.
- vcn keeps its charge as well. In amp_core xvh opens the replica string below xm7r in
  power-down, so the 1.25 pF has no path to discharge. Discharged to vss in power-down, vcn
  came back after ``ready`` at the wake, the NMOS cascodes were short, V1 fell, and the line
  overshot by up to 30 mV (ss_cold, fast, 1 nF, from a line at 0.5 V, schematic). Kept, vcn
  holds the cascodes' operating point through any length of power-down. Its switch drops a
  few millivolts in the running string.

**Waking.** When ``pd`` falls the buffer starts as from power-up: the start-up circuit
kicks the reference, the master current returns, and ``ready`` rises from vss at a copy of
vcn's charge-up, so V1 is released after the bias is back. ``hold2`` then lets V2 go. Two
additions make the wake from a held line clean.

- The ``ready`` replica is now a 0.47u/7u copy of vb2, the width of vcn's own source, into
  about 0.24 pF. The 0.15u/8u copy into 80 fF that it replaces ran 2.5 times slower at
  ss_cold than at tt, through the narrow device's threshold, and held the wake at low power
  for 11 us. Faster replicas (0.22u/8u into 80 fF, or 0.47u/8u into 0.09 pF) let the
  buffer go before vcn and the stage's internal nodes were back after a power-up or from a
  discharged line, and the line overshot by 20 to 43 mV (startup and power_down benches,
  schematic).
- A wake assist in amp_core. With the line held, the loop has no reason to pull V1 off the
  supply: the output PMOS is off, and when ``hold2`` lets V2 go, V2 rises to the diode
  voltage of its whole source current, so the output NMOS sinks up to four times its idle
  current. Stage 1 moves V1 only as fast as the line's error drives it (gm1 is 26 uS), and
  the line fell by 125 mV at tt, fast, 200 pF (power_down bench, schematic, before the
  assist). While ``ready`` and ``assist`` are both high, a copy of the output PMOS (xcl, one
  of its fingers) is compared at z with a copy of the output NMOS (xnc, half a finger), and
  the follower xpv pulls V1 down whenever the NMOS copy wins, which brings the PMOS in with
  the NMOS until the loop has taken V1 over. At idle the two output devices carry the same
  current and z stays high, so the assist does nothing there, and the window closes without
  a step. The copies were sized so that z stays high at idle at every corner: with xnc 10 %
  wider (3.1u) the assist already acted at idle at ff_hot, low power (power_down bench with
  the window held open, schematic). ``assist`` falls like ``hold2`` but on four times the
  capacitance, so the window lasts a few microseconds after the release of V1. During the window
  xs13 also takes the iref part of V2's source current out, which halves the NMOS current
  at the release at low power.

We tried several other ways first, on the schematic with the power_down bench. A slower
fall of ``hold2``, an ideal linear ramp of it and even an ideal 8 us linear ramp of V2's
source current all still lost 30 to 100 mV at 200 pF, because V1 sat at vdd and the first
few microamps of the NMOS had to drag it across 0.4 V through gm1. An upper clamp on V1
near the PMOS threshold helped (15 mV) but its level would have to follow the threshold
over the corners. The comparison of the two output devices follows the corners by itself,
as long as the copies are drawn like the devices they copy: with a 1 um NMOS copy, like the
V2 diode, the output NMOS carried 29 to 56 times the copy's current over the corners
(narrow-width threshold), and the assist either acted at idle (ff_hot) or barely at all
(ss_cold). An NMOS pull-down on V1 driven through an inverter acted as a bang-bang servo and
sent the line up by 120 mV (ss_cold, fast, 200 pF).

**Current in power-down.** The power_down bench averages the supply current over the last
2 us of 10 us in power-down. The operating point of the schematic in power-down (line
held at 0.6 V by a source) gives the largest leakers at ff_hot, of 0.75 uA in all: the
reference's cascode and wide units under pgate's pull-up (0.11 uA), the vb2 pull-up
through the 8u/2u copy of vtail (0.08 uA), the ``starved`` pull-up through its 6.7u/2u sense
(0.08 uA), the V1 hold through the NMOS cascode and the pair into the tail (0.07 uA) and
the iref pull-up through the reference's output copy (0.05 uA). At tt the same point gives
28 nA. The output NMOS's leakage (245 nA at ff_hot) comes out of the line, not the supply.

**The held line.** Neither output device drives the line in power-down, but both leak.
The output NMOS leaks 245 nA at ff_hot with its gate at vss and the PMOS 21 nA into the
line, so 200 pF loses about 1.1 mV/us there, and 1 nF about 0.22 mV/us. At tt the NMOS
leaks 6 nA (0.03 mV/us at 200 pF) and at ss_hot 17.5 nA. We did not add a stacked device in
the NMOS's source, whose drop would cost the sink current and headroom rows. The datasheet
gives the sleep time for which the line stays within 5 mV, and the bench shows the wake
from a line at 0.5 V and at 0 V.

**pd at any moment.** Scratch runs of the schematic at every corner, both speeds, 200 pF
and 1 nF, with the input present and the ``ready`` replica at 0.47u/8u: a 100 ns pulse of ``pd`` 1 us into a 1 us supply ramp
(peak of out above inp 6.8 mV); a supply ramp with ``pd`` high and ``pd`` falling 19 us
after it (15.6 mV); ``pd`` high for 1 us, 3 us into the fade after ``range`` falls
(15.0 mV); and ``pd`` pulsed during a dip of the supply to 0.7 V and raised again from
0.5 us before the supply returns to 2 us after it (53.4 mV, ss_cold, fast, 200 pF). Every
run settled to the same offset as without ``pd``, so no state sticks. The last case leaves
vcp low: the vcp clamp follows the dip down, the filter's gate then keeps the low vcp
through power-down, and the PMOS cascodes run as switches for the first microseconds of
the wake. It is not bounded by a row; the datasheet asks for ``pd`` to be held steady
through a supply dip. The 100 ns pulse with the line held is a case of the power_down
bench (``pdcase`` 4).

Figures from ``signoff run signoff/refbuf.toml`` of this version (extracted core, bias
blocks as schematics). The supply current over the last 2 us of 10 us in power-down is at
most 0.58 uA (ff_hot) and 30 nA at tt. The wake from a line at 0 V rises 22.6 mV above inp
at ss_hot, fast, 1 nF, over the 20 mV of the own row: the output PMOS slews the line up
0.6 V at about 600 uA and the loop overshoots at the end of the slew. A shorter assist
window (17.4 mV on the schematic with two and three times less capacitance), a lower ratio
of the copies (xnc 2.5u, 21.6 mV on the extracted core) and V2's iref part kept in during
the window (17.3 against 17.5 mV on the schematic) did not bring it under; the row stands
in ``signoff/pending``. The fall below the wake's value (18.4 mV) and the wake time from a
held line (9.83 us) meet their rows with little margin, both at ss_cold, low power, 200 pF,
where ``ready`` is slowest.

.. list-table:: power_down bench, worst over every corner, both speeds, 200 pF and 1 nF
   :header-rows: 1

   * - Case
     - Peak of out above inp
     - Fall below the value at the wake
     - Wake time to 0.6 mV
   * - Line held, 10 us
     - 8.3 mV (ff_cold, fast, 200 pF)
     - 18.4 mV (ss_cold, low power, 200 pF)
     - 9.83 us (ss_cold, low power, 200 pF)
   * - Line set to 0.5 V
     - 11.8 mV (ff_cold, fast, 1 nF)
     - 4.8 mV (ff_hot, low power, 200 pF)
     - 9.99 us (ss_cold, low power, 200 pF)
   * - Line set to 0 V
     - 22.6 mV (ss_hot, fast, 1 nF)
     - 4.6 mV (ss_hot, fast, 200 pF)
     - 12.58 us (ss_cold, low power, 200 pF)
   * - Line held, 100 ns pulse
     - 7.3 mV (ff_cold, fast, 200 pF)
     - 17.1 mV (ss_cold, low power, 200 pF)
     - 9.80 us (ss_cold, low power, 200 pF)

The mode adds 27 transistors: 6 in bias_ref, 13 in bias_dist (the inverter, seven pulls,
the filter's gate and the ``assist`` window) and 8 in amp_core, with 0.49 pF of cap_cmim for
``assist`` (324 um2) and 108 um2 more for the ``ready`` capacitor. The drawn amp_core grows
from 16 985 to 18 179 um2; the bias blocks are not drawn yet.

Layout
------

``layout/amp_core.py`` draws the core from the kit's PCells (PNG in
``doc/amp_core_layout.png``, 148.6 x 122.3 um, 18 179 um2). The pair is split into two units a side in an
ABBA row with dummies, the follower xm1r beside it. The mirror is 32 two-finger units in an
alternating row with a dummy at each end, the PMOS cascodes ABAB BABA, the NMOS cascodes
ABBA. CC1 and CC2 form a 3 x 5 array of equal units with two dummies whose plates are both
tied to ``out``. Each row has its own channel of Metal3 tracks, one a net, and Metal4
trunks on the left join the channels. The three small capacitors of the NMOS side (the
follower loop, the vcn bypass and out-to-V1) sit right of the NMOS rows. The supply
cancellation xcs, the low-power damping xcd and its resistor xrd sit left of the CC array
on the array's channel, so that their v1 and vdd tracks stay short; the damping switch
xmsd sits near the end of the first PMOS row, whose channel carries ``nk``, ``range_slow``
and ``ready``. The output NMOS hold xh2 sits beside the diode xm12 in the
second NMOS row, whose channel gained the ``hold2`` track. The channel's ``vss`` track moved
one place towards the row, so that the follower-loop capacitor xcx, which spans the two NMOS
channels, still reaches both of its tracks.

The power-down devices and the wake assist went into the existing rows. xvh follows xm7r
in the first NMOS row, with its tracks ``nh`` and ``pdb`` inside ``x``. xnc, xen1 and xen2
follow the output NMOS in the second NMOS row, which keeps ``v2`` short, and their tracks
go inside ``vss``, since xcx spans the two channels with only 0.2 um to spare. In the first
PMOS row xs13 sits beside xm13, and xcl and xpv sit with the V1 hold xmh right after xm9,
so that the row's ``v1`` track ends there (31.6 against 54.5 um); the 20 um long xzp ends
the row. ``z``, ``ready`` and ``assist`` have their own trunks. The extracted wiring on V1
grew from 62.1 to 66.7 fF and on V2 from 35.9 to 43.2 fF, and ``z`` carries 46.1 fF (PEX
of the drawn core against the signoff netlist, before xcs and xcd were widened).

The kit's deck finds no error (its density and antenna rules are not run by signoff) and
LVS matches (``signoff run signoff/amp_core.toml``). LU.b is also measured by
``layout/lub.py`` as the largest distance from any part of an N+ area in the P-well to a
tie: 8.78 um. That measurement runs as the command bench ``lub_amp_core`` of
``signoff/refbuf.toml`` with its own row (at most 20 um), since a command bench with no
cell and ``no_corners`` in a configuration of kind models does not read the simulated
netlist. The kit deck's own LU.b stays a ``tool:`` row in ``signoff/pending``, because the
deck is weaker than the rule. The wide-line spacing rules (M1.e, M1.f, Mn.e, Mn.f, TM2.bR)
are judged by the kit's deck in ``signoff run``; we write no check of our own for them.

The rppd model's length is (b+1)l plus the bends, and LVS compares it with the drawn
stripes, so the schematic's ``l`` with ``b=3`` is the stripe length as drawn.

Crossings
---------

``make crossings`` runs the bias_ref, core, headroom, offset, stab, supervisor and
low_supply benches at the crossings the ranges allow: ss at -40 C (with worst-case and with
best-case passives), ss at 85 C with best-case passives, ff at 1.08 V and 85 C, and ff at
1.32 V at both temperature ends with worst-case passives. It takes ``noopiter`` from
``signoff/refbuf.toml``. Figures from its run on this version (extracted core, bias blocks
as schematics, ``build/crossings.txt``; the supervisor's mismatch row from ``signoff sim`` of
the same configuration):

.. list-table::
   :header-rows: 1

   * - Row
     - Worst at the crossings
     - Where
   * - ref_current (2 to 10 uA)
     - 2.85 to 5.71 uA
     - ss_cold; ff at 1.08 V, 85 C
   * - ref_start (at most 5 us)
     - 0.251 us
     - ff at 1.08 V, 85 C
   * - core_err (within 10 mV)
     - -1.05 mV
     - ff at 1.32 V, 85 C, worst-case passives
   * - headroom (at least 0 mV)
     - -19.5 mV (xm0)
     - ss, 85 C, best-case passives, fast, inp 0.55 V
   * - func (within 10 mV)
     - -1.34 mV
     - ff at 1.08 V, 85 C
   * - gbw_fast (at least 0.5 MHz)
     - 0.658 MHz
     - ss_cold
   * - pm, gm (45 deg, 10 dB)
     - 63.6 deg, 16.2 dB
     - ff at 1.08 V, 85 C; ss, -40 C, best-case passives
   * - supervisor_trip (at most 1.08 V)
     - 1.034 V
     - ss, 85 C, best-case passives, inp 0.65 V
   * - supervisor_trip_mc (at most 1.08 V, 30 samples)
     - 1.042 V
     - ss, 85 C, best-case passives, inp 0.65 V
   * - supervisor_margin (at least 0 mV)
     - 7.1 mV
     - ss_cold, low power, inp 0.65 V
   * - low_supply (within 10 mV)
     - -1.31 mV
     - ff at 1.08 V, 85 C, fast

The headroom miss is listed in ``signoff/pending``. With best-case passives iref runs
higher (5.69 uA at ss, 85 C, against 4.45 uA at ss_hot), so the tail's saturation voltage and
the pair's Vgs both grow, and the tail is left 19.5 mV short at inp 0.55 V. The buffer still
tracks within 1.4 mV and every loop margin holds there. At ff, 1.32 V, 85 C with worst-case
passives the least margin is 0.34 mV.

Start-up and its planted fault
------------------------------

The beta multiplier has a second stable state with no current. xn_kick pulls pgate down
while the sense device sees no current in the unit branch, and the long pull-up leaves at
most 0.45 uA (ff_cold) once the reference runs. From the zero-current state the reference
reaches half its current in 34 ns to 95 ns over the corners (bias_ref bench).

The planted fault ``startup_open`` lifts the drain of xn_kick. With the units now in weak
inversion the faulty reference no longer starts at ss_cold at all (0.0001 uA after 100 us)
and takes 0.1 to 1.5 us elsewhere (bias_ref bench on a patched copy, every corner). The
fault is aimed at ``ref_start`` (at most 5 us).

The Python model
----------------

``model/refbuf_model.py`` holds the loop as the nodal equations of e, f, V1, V2 and out,
each row the current that leaves the node, G x + C dx/dt = B vfb. The pair drives f
directly and e through a first-order lag for the mirror; V1 drives V2 through a lag for
the xm10 diode; the output PMOS (gmf) and NMOS (gml) drive out. CC1, CC2 and the
out-to-V1 capacitor couple out to e, f and V1. The loop gain T(f) = -out/fb gives the
unity-gain frequency and the margins by the stab bench's own code (``loopgain.margins_of``).

The parameters come from block runs at the corner that signoff sets (``model/blocks.py``,
run by the ``model`` bench through ``$SIGNOFF_HEADER`` and ``$SIGNOFF_NETLIST``). One AC run
holds one copy of the buffer for each driven net, with the extracted core and the loop
closed at DC by an inductor. In each copy one named net (fb, e, f, V1, V2, out, vcp or vcn)
is driven through 1 F, and the other model nets are held at AC ground through 1 F and a 0 V
ammeter. The currents are
the columns of the nodal admittance matrix. Conductances and transconductances are read
at 1 kHz, capacitances at 1 MHz and the two lags from the phase at 2 MHz. CC1, CC2 and the
out-to-V1 capacitor are the netlist's cap_cmim units and wire capacitors between those nets,
each unit valued by an AC run of the kit's cap_cmim at the corner. A second run gives the
large-signal curves: stage 1's current into V1 held at its operating point against
fb - inp, the output stage's current into out held at inp against V1, and the ends of V1's
swing with the input 0.1 V off. The path from inp through the replica to vcn is read as a
second-order lag from the same AC run.

Settling is a trapezoidal run of the same nodal equations, with V2 taken as instantaneous,
the two measured curves in place of the pair's and the output stage's transconductance, V1
held within its swing, and the replica's path from inp to the cascode gates. The output
stage sources 3.4 mA at tt with V1 at 0.1 V but sinks only 190 to 198 uA, so the falling
0.1 V step slews at 0.19 V/us and then overshoots by about 43 mV while V1 returns from its
top (settle bench at tt).

The cascode gates are nodes of their own. vcp reaches the filter's capacitor through 2 Mohm,
so it is not an AC ground: the admittance runs hold or drive it like the other nets, and the
model carries its filter, the gate capacitances of xm5 and xm6 into it, and xm6's
transconductance from its gate. vcn has a column of its own (xm8's gate transconductance, and
the current that reaches e through b and the mirror) and, for settling, the replica's lag, its
measured current curve and its DC curve against inp. Each cascode's current also follows a
measured curve against V1, because on a rising step V1 comes within about 50 mV of f and xm8
leaves saturation.

.. list-table:: Model against the transistors, fast speed, 1 nF (model bench of signoff run signoff/refbuf.toml, this version, extracted core)
   :header-rows: 1

   * - Corner
     - Gain-bandwidth, model / transistors (MHz)
     - Rising step, model / transistors (us)
     - Falling step, model / transistors (us)
   * - tt
     - 0.790 / 0.787
     - 0.952 / 1.087
     - 1.806 / 1.797
   * - ss_cold
     - 0.660 / 0.658
     - 1.662 / 1.631
     - 2.288 / 2.394
   * - ss_hot
     - 0.603 / 0.601
     - 1.430 / 1.374
     - 1.918 / 1.989
   * - ff_cold
     - 1.053 / 1.048
     - 0.912 / 0.924
     - 1.548 / 1.532
   * - ff_hot
     - 0.919 / 0.913
     - 1.102 / 1.113
     - 1.492 / 1.468

The locked rows compare the gain-bandwidth (worse of inp 0.55 and 0.65 V) and the rising
step: at most 0.75 % and 12.4 % in the CI run of this version. The falling step is printed
as ``ts_fall_err_pct`` and judged by no row; it agrees within 4.4 %. At tt the transistors'
rising step settles 0.15 us later than in the previous version (1.087 against 0.936 us,
extracted core) while the model's did not move (0.952 us), which took the agreement there
from 4.1 % to 12.4 %. The step moved with the power-down version of the core (the wake
assist's devices on V1 and V2, the wider xcs and xcd and the redrawn wiring); which of them
sets the late part of the step was not investigated in this step, and the model does not
hold the new devices.

Each parameter is an effective value at the operating point. Before vcp was a node of the
model, the ground capacitance at e read about -0.3 pF at 1 MHz and -7.7 pF at 1 kHz: e moved
the gate of xm6 through its Cgs, and gm6 times the vcp node's resistance turned that into a
current that lagged like a negative capacitance. With vcp held in the admittance runs, every
entry is flat from 1 kHz to 2 MHz.

The fault ``master_diode`` draws the master diode xmt at twice the tail's width, so that
every copy of vtail carries half the master current. At ss_hot it takes the transistors'
gain-bandwidth from 0.651 to 0.446 MHz and the model's from 0.653 to 0.447 MHz (model bench
on a patched copy), and ``gbw_fast`` catches it.

Long records through the model
------------------------------

``make model-records`` runs the model bench at every corner and then, from its parameter
files, the phase and gain margin over 61 loads from 100 pF to 5 nF and the settling time
of rising and falling steps from 1 mV to 100 mV at 1 nF (``build/records.txt``). The model
runs at fast speed only, because its bench does. The results are in the datasheet.

Changing the range, load current, noise
---------------------------------------

The range change is analysed in ``doc/range_change.rst``: the three fast-speed units now fade
in and out through an RC on the range switch's gate, which holds the line within
3 mV. The DC source and sink current of the line and their ratings are in
``doc/load_current.rst``, and the noise, supply rejection and charge-kick figures in
``doc/noise_and_supply.rst``.

Design failures met in this version
-----------------------------------

- A weak-inversion pair left no room in the ``fb`` column at ss_hot. Fixed with the
  moderate-inversion 4u/8u pair (above).
- A single-finger PMOS wider than about 20 um has a threshold about 0.1 V higher than the
  same width in fingers of 16 um or less, in the kit's model (a 30u/1u diode at 6 uA had
  Vsg 0.49 V, four 7.5u fingers 0.39 V, in a scratch ngspice run at tt). The mirror drawn as one finger squeezed the stack.
  Every PMOS now uses fingers of 6 um or less.
- A vcp branch of resistor plus a diode at the cascodes' density grew too fast with
  temperature: margins at ff were 90 mV larger than at ss (headroom bench on the extracted
  core, before the fix). A shorter resistor with a denser
  4u/2u diode, whose Vsg falls with temperature, evened the corners.
- On the extracted core the cascode gate vcn picked up 56 fF of coupling, and the loop
  rang near 8 MHz at 200 pF, ss_cold, low power (gain margin 11.6 dB against 22.7 dB on
  the schematic, stab bench at that corner before the fix). A 0.5 pF cap_cmim from vcn to vss holds the cascode gates still.
- The output stage's local loop rang at 200 pF in low-power speed (above), fixed with the
  out-to-V1 capacitor.
- The headroom replicas are drawn from the schematic's one-finger pair device, while the
  layout splits it into two 2 um fingers, so on the extracted core the pair's vdss reads
  6 mV high and its margin 6 mV pessimistic.
- The first model took every capacitance between nodes from the netlist alone, and read
  4 to 5 degrees less phase margin than the transistors at the unity-gain frequency (64.5
  against 68.2 degrees at tt, 1 nF, model bench before the fix). Its settling time was 6.6
  to 17.8 % off for the rising step (ff_cold worst) with a slewing-then-linear estimate, and
  22 to 29 % off at tt once the measured curves and the replica's path were added. A
  comparison with the full measured admittance matrix, entry by entry, showed that the
  missing terms were the admittances from V1 into e and f, 0.16 and 0.10 pF through the
  cascodes' own capacitances (xm6's and xm8's drain and gate). With them the gain-bandwidth
  agrees within 0.5 % and the rising step within 5 %.
- The first large-signal model let V1 run past vdd on the falling step (1.29 V at tt), off
  the end of the measured output-stage curve, because nothing bounded stage 1's output.
  The block run now also gives V1's swing with the input 0.1 V off, and the model holds V1
  within it (model bench, every corner).
- A step of the master current on a range change moved ``out`` by up to 30 mV, because the
  output NMOS current followed vb2 at once while V1 followed at the loop's speed. Fixed with
  the RC on the range switch's gate (``doc/range_change.rst``).
- The supply reached the line through CC1, because e followed vcp and vcp followed vdd
  (B1 and D1 in the design review). Fixed by filtering vcp to vss above 0.1 MHz and
  returning V1's remaining supply current at f through xcs (A steadier line).
- The beta multiplier's current moved by 38 %/V of supply, through the channel-length
  modulation of its NMOS copies, and every bias current with it. Cascodes on the copies cut
  it to 5.5 %/V (DC sweep of the schematic at tt, scratch run).
- Stacking a diode inside the reference's loop to bias those cascodes broke ngspice's DC
  operating point at ss_cold. The cascode gate now comes from a separate branch, a PMOS
  copy into two stacked diodes.
- A MOS capacitor for the vcp filter leaked 55 nA through its gate at 85 C, which would
  move vcp by about 0.1 V through the filter's 2 Mohm. The capacitor is a cap_cmim.
- The low-power damping switch, driven by ``range`` itself, dumped the damping capacitor's
  charge into V1 on a range change and moved the line by -7.7 mV (range bench, schematic).
  Fixed by ``range_slow``, which closes the switch late in the fade to low power.
- The first damping, 0.29 pF with 33 kohm, left the worst PSRR at 200 pF and low power at
  9.60 dB; larger capacitors lengthened the recovery after the charge kicks past its row.
  A longer resistor (58 kohm, near the resistance of most loss) with 0.32 pF meets both
  (A steadier line).
- The headroom was first retuned on the schematic, which left the tail -1.2 mV short at
  ss_hot on the extracted core. Retuned on the extracted core.
- The model read a negative capacitance at e once vcp was filtered, and stopped with an
  error; it now reads capacitances at 1 MHz.
- With 13.8 um CC units and xcs at f, the extracted core's 0.1 V step rang once more than
  the model's and the model's settling error reached 20.5 %. Fixed with 14.5 um units.
- In the first drawing of the new devices the plate vias of xcd sat on adjacent tracks,
  and their Metal4 landings shorted V1 to nd (LVS) and broke M4.b (DRC). A capacitor's two
  tracks now lie two pitches apart. The same devices drawn right of the CC array put a
  v1 track across the core (78 fF of wiring on V1 against 62 fF once they moved left of
  the array, in the extracted netlists).
- Without a hold the output PMOS drove the line to 0.9 to 1.0 V during a 1 us supply ramp
  (Power-up). Fixed by the bias-ready hold.
- The vcp filter, xcs and the larger xcn left the model 11.4 % off on the rising step at
  ss_hot (1.508 against 1.354 us). An entry-by-entry comparison with the admittance matrix
  showed vcp acting as a node of its own (at 1 kHz e read -7.7 pF and the out-to-e entry
  0.56 pF above CC1), and transients of the extracted core showed xm8 leaving saturation,
  the replica driving f through xm8's source-side rather than its gate transconductance
  (136 against 114 uS) and vcn slewing at 0.22 V/us (scratch runs, not committed). Fixed by
  the nodes, columns and curves above.
- A switch in the sources of V2 (xm13, xm14) held the output NMOS, but its drop cost the
  sink current (84 uA against the row's 100 uA, ss_cold) and the headroom above V1 (xm6
  27 mV short at ff_hot), in a signoff run of that version (extracted core). The hold is now a pull-down on V2 (xh2).
- The vcp clamp pulled vcp to vss on the return from a collapse, because its mirror came up
  before its tail, and the line overshot by 42 mV (tt, fast, 1 nF, dip bench, schematic).
  The clamp now acts only
  while ``ready`` is high.
- A comparator tail of 0.1 iref came too late on a fall to 0.7 V at ff_cold (+30 mV at
  200 pF), and one of 0.075 iref on a 100 ns step at ss_cold (+27 mV), both on the dip
  bench with the schematic. It is 0.15 iref.
- An unarmed supervisor held the buffer through a slow power-up and restarted it from a
  discharged line (startup peak 40.7 mV at ss_hot, 1 ms ramp, signoff run of that version,
  extracted core). Arming fixed it. A latch
  for the arming first came up set at ff_hot, and then, with two operating points, left
  the loop-gain benches' operating point to ngspice's transient fallback. The arming is now
  a charge-held node, and the operating point is taken by gmin stepping (``noopiter``).
- The loadstab bench broke its loop with 1 GH, and where the operating point fell back to a
  transient the loop could not settle. It now injects its test signal in series with fb
  and runs the fallback for 80 us.
- The start-up bench's 1 ms ramp stopped ngspice with a timestep too small where the supply
  crosses the supervisor's threshold (1 to 3 runs in 40 of the schematic, in several
  versions of the supervisor). It now uses backward Euler.
- With 0.3 pF on ``hold2`` the line overshot by 23 mV after a restart from a discharged
  line (ff_hot, fast, 200 pF, dip bench, schematic), because the output NMOS came in too late to pull it back.
  0.12 pF left 14.6 mV on the schematic (17.1 mV in the signoff run, extracted core).

- Pulled to vss in power-down, vcp came back through its filter at the wake and ran the
  PMOS cascodes as switches, and the line took 7.8 us to settle at tt (power_down bench,
  schematic). The filter's transmission gate now keeps vcp's charge (Power-down).
- A wake from a held line lost 125 mV (tt, fast, 200 pF, power_down bench, schematic):
  V1 sat at vdd and the output NMOS came in at up to four times its idle current. Slower
  releases of V2, up to an ideal 8 us ramp of its source current, still lost 30 to 100 mV
  at 200 pF. Fixed by the wake assist.
- The assist's first NMOS copy, 1 um wide like the V2 diode, saw the output NMOS carry 29
  to 56 times its current over the corners, through the narrow device's threshold
  (operating points of the schematic), so the assist acted at idle at ff_hot. The copies
  are now one finger of the output PMOS and half a finger of the output NMOS.
- An NMOS pull-down on V1, driven from z through an inverter, acted as a bang-bang servo
  and sent the line up by 120 mV (ss_cold, fast, 200 pF, power_down bench, schematic).
  The pull is the follower xpv.
- Discharged to vss in power-down, vcn came back after ``ready`` and the line overshot by
  up to 30 mV on the wake from 0.5 V (ss_cold, fast, 1 nF, schematic). xvh keeps vcn.
- pgate left to its diode in power-down tripled the leakage of the reference's wide NMOS
  units through the two PMOS copies (0.9 uA at ff_hot, operating point of the schematic).
  It is pulled to vdd.
- The 0.15u/8u ``ready`` replica ran 2.5 times slower at ss_cold than at tt and held the
  wake at low power for 11 us; 0.47u/8u into 0.24 pF still took 10.2 us on the extracted
  core at ss_cold, low power, 200 pF (signoff run). It is 0.47u/7u.
- A charge path that sped ``ready`` up while vcn was held (a copy of vb2 through an NMOS
  follower on vcn) also released the buffer early after a dip to 0.7 V, when vcn is held as
  well (+29 mV at ff_hot, fast, 200 pF, dip bench, schematic). Gated by ``armed`` it broke
  ngspice's operating point in a dip run at ss_cold (gmin and source stepping failed). It
  was dropped.
- One start-up run with a 1 ms ramp stopped with a timestep too small (ss_cold, fast,
  signoff run, extracted core). The bench's largest step on the 1 ms ramp is now 0.7 us.
- Once the assist was drawn, the worst supply rejection at 200 pF fell to 9.96 dB (ss_cold,
  low power, extracted core, against 12.0 dB on the schematic). A damping resistor of 26 to
  32 um, smaller assist copies and a 1 um xpv left it within 0.03 dB. xcs grew to 0.88 pF and
  xcd to 0.33 pF (10.10 dB); 0.34 pF of xcd gave 10.22 dB but a burst recovery of 0.704 us at
  ss_hot, low power, 1 nF (burst bench, extracted core).
- The supply supervisor's threshold was vbn plus the Vsg of a 0.3u/3u PMOS, a sum of an NMOS
  and a PMOS threshold with their overdrives, and it spread from 0.80 to 1.09 V over the
  corners and crossings (supervisor bench on that circuit, extracted core) while the
  buffer's own limit spreads from 0.78 to 0.98 V. At ss, 85 C with best-case passives it
  tripped at 1.087 V, so once armed it held both output devices with the supply at 1.08 V
  and the line drained: out minus inp -17.7 mV at low power and -20.0 mV in fast speed
  100 us after a fall from 1.2 V (low_supply bench, 200 pF, make crossings). At ff it lay
  up to 81 mV below the buffer's limit at inp 0.65 V. The DC sweeps of the five corners
  alone had shown 0.84 to 1.02 V, and no bench armed the supervisor at the crossings. A
  wider sense device lowered the threshold at every corner (0.777 V at ff_cold with 0.9u/3u,
  supervisor sweeps of scratch variants on the same netlist).
  Fixed by taking the sense gate from inp through a follower (The supply supervisor's
  threshold); the ``supervisor`` rows run at every corner and the ``low_supply`` row at the
  crossings. The threshold at ss_cold fell from 0.98 to 0.88 V (inp 0.6 V) with it, and
  the peak after the dip to 0.7 V for 5 us there rose from 11.4 to 16.9 mV (fast, 200 pF,
  dip bench in the CI runs of the two versions), within its 20 mV row.
- With the new threshold one 1 ms start-up ramp in 40 stopped with a timestep too small
  where it crosses the threshold (ss_cold, low power, 200 pF, startup bench, extracted
  core). A shunt of 1e14 ohm from every node to vss in the startup deck lets it through,
  and moved the other runs' figures by at most 5 uV.
- Without ``noopiter`` the loop-gain operating point at the ss_cold crossings fell back to a
  transient with the new supervisor (6 of 8 stab runs, make crossings). The crossings
  configuration now takes the option as ``signoff/refbuf.toml`` does.
- The supervisor deck's DC sweep fell back to ngspice's transient operating point in 21
  of its 34 ss_cold runs in the first CI run of the repair, and in 13 of the 30 mismatch
  samples there with a shunt of 1e14 ohm. With 1e12 ohm (1 pA at 1 V) from every node, in
  that deck only, every run converges by gmin stepping, and the figures moved by at most
  0.02 mV.
- The first CI run of this version took 20 min 15 s on a clean clone, over the 20 minutes
  allowed: the power_down bench added 80 runs and the kick deck ran at a 5 ns step. The kick
  deck now runs at 10 ns (above), the dip and power_down records end 20 us after the last
  edge, and the load-current step has a deck of its own at 20 ns and the load ramp 1 us
  steps, so that CI takes about 18 minutes (README).
