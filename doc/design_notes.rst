Design notes
============

These notes explain the first cut of refbuf as it stands, and record each design
failure met on the way with its cause and fix. All figures come from the schematic.
Unless another run is named, a figure comes from the CI run recorded in the README, and
the bench and corner are given beside it. The operating points in the first table were
printed by a separate ngspice run of the headroom deck at tt, fast speed, inp 0.6 V,
with the drain current and gm of each device added to its output. That extra printing
is not a committed bench.

Operating point
---------------

The reference gives 4.78 uA at tt. bias_dist turns it into a master current of one
unit (1.35 uA) or four units (4.9 uA), and every stage current except the bleed and
the output stage follows the master.

.. list-table::
   :header-rows: 1

   * - Device
     - Role
     - Id (uA)
     - gm (uS)
     - gm/Id (1/V)
   * - xm0
     - stage-1 tail
     - 2.44
     - 33
     - 13.7
   * - xm1, xm2
     - input pair, 2u/8u
     - 1.22
     - 12.8
     - 10.5
   * - xmb1, xmb2
     - cascode bleed
     - 4.66
     - 38
     - 8.1
   * - xm7, xm8
     - NMOS cascodes (gmC2 = gm8)
     - 5.88
     - 142
     - 24.2
   * - xm3, xm4
     - PMOS mirror
     - 5.88
     - 123
     - 21.0
   * - xm5, xm6
     - PMOS cascodes (gmC1 = gm6)
     - 5.88
     - 120
     - 20.4
   * - xm9
     - stage-2 input
     - 6.29
     - 99
     - 15.7
   * - xmop, xmon
     - output pair
     - 59.9
     - 942, 924
     - 15.7, 15.4

The supply current is 119.5 uA fast and 60.1 uA low-power (idd bench, tt). That is a
quarter and a half of the limits, because the output pair runs at 60 uA and not at the
150 uA of the plan's current budget. The loop is still stable at every load, since the
gain-bandwidth is set low (below).

Gain-bandwidth and the size of CC
---------------------------------

The plan asked for gm1 = 50 uS and CC1 = CC2 = 3 pF. The pair as built, 2u/8u at
1.22 uA a side, gives gm1 = 12.8 uS. With 3 pF each, gm1/(CC1 + CC2) would be 0.34 MHz,
below the 0.5 MHz of the specification. CC1 and CC2 were therefore cut to 1.25 pF each
(28.9 um square cap_cmim), which gives 0.79 MHz at tt and 0.548 MHz at ss_hot, the
worst corner (stab, 1 nF). The margin at ss_hot is only 10 %. The offset fix below
raises gm1 and brings CC back towards the plan's value.

Offset under mismatch
---------------------

The track bench with 30 mismatch samples at ss_hot gives a sigma of 5.9 mV, and six of
its 90 errors (30 samples at three input levels) lie outside 10 mV (worst -11.15 mV,
sample 15). At ss_cold the sigma is
5.5 mV and every sample passes (worst 9.27 mV). The plan's budget of 1.5 mV assumed
gm3 close to gm1. In the first cut the mirror carries the bleed as well as half the
tail, 5.9 uA, in a 40u/1u device in weak inversion, so gm3 is 123 uS against
gm1 = 12.8 uS. The mirror's threshold mismatch is multiplied by nearly ten at the
input. The bleed devices add a factor of three in the same way.

The fix is to raise gm1 rather than to lower gmC. The tail goes to about 10 uA with a
pair of 8u/8u, which keeps the current density and thus the headroom of the pair, and
gives gm1 near 50 uS. The bleed drops to 2.5 uA to 3.5 uA a side, and the replica
devices are scaled with them. CC returns to about 3 pF each to hold the gain-bandwidth.
This moves gm3/gm1 from 9.7 to about 3 and should bring the sigma under 2 mV. It has
not been simulated yet, so the row stays in ``signoff/pending``.

Headroom at the corners
-----------------------

The headroom bench writes the stage-1 node voltages at both speeds and both ends of the
input range, and ``benches/headroom.py`` turns them into the drain-source voltage of each
device, less four thermal voltages (103 mV at 27 C, 80 mV at -40 C, 123 mV at 85 C). Its
notes name the device that sets each margin. At tt the least margin is 58 mV, at the
tail M0 in fast speed with inp at 0.55 V. Three corners miss 50 mV:

.. list-table::
   :header-rows: 1

   * - Corner
     - Least margin (mV)
     - Where
   * - ss_cold
     - 21.6
     - mirror M3 (102 mV), fast speed, inp 0.65 V, while its cascode M5 has 338 mV
   * - ss_hot
     - 26.4
     - tail M0 (150 mV), fast speed, inp 0.55 V; the pair M2 has 37.6 mV of margin in
       low-power speed at inp 0.65 V
   * - ff_hot
     - -47.4
     - PMOS cascode M5 (76 mV), low-power speed, inp 0.55 V, while M3 has 227 mV

The mirror and its cascode share vdd - d (or vdd - V1) between them, and the split is set
by vcp. The vcp branch runs a 1.5u/2u device at a much higher current density than the
mirror, so its gate drive moves differently over process and temperature. At ss_cold
vcp sits too high for the mirror and at ff_hot too low for the cascode. The fix is to
build vcp from a device at the mirror's own density, so that the split tracks. At
ss_hot in fast speed the tail is squeezed by the pair's Vgs at 1.2 uA a side, so a pair
at a lower current density gives the tail its room back. Tracking is not lost at any of
these corners. The worst func error is -1.22 mV at ff_hot (track bench).

Four thermal voltages is the saturation voltage of a device in weak inversion. It fits
the mirror and the cascodes (gm/Id 20 to 24 at tt) but not the pair and the tail, which
run at gm/Id 10.5 and 13.7 and need more. By the EKV estimate
Vdsat = 2 UT sqrt(IC + 0.25) + 3 UT, with the inversion coefficient IC taken from gm/Id
and a slope factor of 1.3, the pair needs about 0.20 V and the tail about 0.16 V at tt.
At tt the pair has 0.18 V to 0.21 V and the tail 0.16 V to 0.33 V (headroom bench
notes), so both sit at the edge of saturation even where the row is met. The row is therefore optimistic for
those two devices. A check against each device's own saturation voltage comes with the
next change of the stage-1 currents.

The vcn replica
---------------

The NMOS cascode gate must follow inp, because the pair's sources follow inp and the
window for b and f is under 0.1 V wide. The replica of the input stack (a follower with
the pair's device and current density, a resistor for the pair's drain-source room and
a cascode-density diode) needs inp. It is therefore placed in amp_core beside the pair
and not in bias_dist, which has no inp port.

Start-up and its planted fault
------------------------------

The beta multiplier has a second stable state with no current. The start-up device
xn_kick pulls pgate down while the sense device sees no current in the unit branch, and
the long pull-up leaves at most 0.45 uA (ff_cold) once the reference runs. From the
zero-current state the reference reaches half its current in 18 ns to 52 ns over the
corners (bias_ref bench).

The planted fault ``startup_open`` lifts the drain of xn_kick. The reference then still
starts on its own, because in weak inversion its loop gain at zero current is above
one, but slowly at the cold slow corner. The faulty copy reaches half current in
48 us at ss_cold and in 0.06 us to 0.34 us at the other corners (bias_ref bench on a
patched copy, every corner, run by ``signoff sim``). A ``signoff sim`` run of ``track``
at tt on the patched copy gave the same figures as the clean design, so ``func_tt``,
which runs at tt alone, can't catch the fault. The fault is aimed at the
``ref_start`` row instead (at most 5 us from the zero-current state), which catches it
at ss_cold. The start-up rows of the whole buffer (``startup_err`` and
``startup_iref``) are the check that would fail if the reference never started.

Probes inside the cells
-----------------------

The first cut carried 0 V sources as ammeters: one between bias_ref and bias_dist in the
top cell, and two in bias_ref for the start-up currents. An ideal source has no place
between the blocks of the IP, and it would also stand in the way of LVS. They were
removed. The benches now read the reference current as the drain current of the output
sink xn_out, and the start-up current as the drain currents of xp_pull and xn_kick.
Such device probes only work on the schematic, which is where bias_ref stays.

Instance names
--------------

amp_core had two instances called xmb2, the bleed device at f and the stage-2 current
source. ngspice accepted the netlist, because the kit's NMOS and PMOS expand to devices
of different names, and the operating point was correct. A probe or an LVS run on that
name would have been ambiguous, so the stage-2 source is now xm13. The headroom figures
were the same before and after the rename.
