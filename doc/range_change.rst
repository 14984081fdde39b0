Changing the range
==================

The ``range`` pin adds three units to the one-unit master current in bias_dist through the
switch xmsw. The master sets the tail, the bleed, the vcp sink and, through vb2 and xm14,
the output NMOS current. V1, which sets the output PMOS, moves only as fast as the loop
moves it, so an abrupt change of the master is a load-current step at ``out`` of the
difference between the two idle currents of the output stage (29.0 to 60.5 uA at tt).
The switch's gate now moves through an RC, so the three units fade in and out over a few
microseconds and the loop keeps up.

How fast the master may change
------------------------------

For a current step ΔI into ``out``, the loop brings ``out`` back through the integrator of
stage 1. The area under the deviation, A = ∫(out - final) dt, is ΔI times the open-loop
output impedance (about 1/gm_out) over 2π GBW, and does not depend on the load. At tt in
low-power speed this gives 31.5 uA / (1.16 mS x 2π x 0.457 MHz) = 9.5 mV us, against
12.3 mV us from the range bench with the abrupt switch.

If the master changes with a largest rate of ΔI/τ, and τ is long against the loop's
response (1/(2π GBW) is at most 0.5 us at low power), ``out`` lags by about A/τ. The loop
runs at the low-power speed for much of either change, so the low-power area (the one of
the step down) bounds both directions:

.. list-table:: Area under the deviation of an abrupt change (range bench, cload 200p and 1n alike)
   :header-rows: 1

   * - Corner
     - Low power to fast (mV us)
     - Fast to low power (mV us)
   * - tt
     - -5.85
     - 12.3
   * - ss_cold
     - -5.21
     - 11.7
   * - ss_hot
     - -9.55
     - 20.2
   * - ff_cold
     - -3.19
     - 6.59
   * - ff_hot
     - -5.90
     - 11.7

The converter is idle while the range changes, so the line need not hold 0.1 % during
the change. It must be back within 0.1 % of 0.6 V (0.6 mV, the specification's settling
band) before the next conversion, and the excursion should stay a few mV, well inside the
input pair's linear range, so that the loop recovers without slewing. We take 5 mV for the
peak and 20 us for the return to within 0.6 mV, which a system can wait after a mode
change. The peak then asks for τ of at least 20.2 / 5 = 4 us at ss_hot. A longer τ costs
recovery time, since ``out`` reaches the band only once the master has nearly finished
changing.

The switch's gate filter
------------------------

The three units come in while the switch's gate falls through a window of 0.35 to 0.45 V
whose middle lies 0.5 to 0.6 V below vdd (10 % to 90 % of the change in a DC sweep of the
gate at tt, ss_hot and ff_hot, scratch run). An RC on the gate sets how fast that window is
crossed. 1.5 Mohm of rppd (30 stripes of
97u/0.5u) and 5 pF of cap_cmim (two 40.8 um units) give 7.5 us, 6.1 us with best-case and
9.1 us with worst-case passives. The switch itself is unchanged, so the fast-speed bias is
exactly as before. The capacitor goes to vdd, so in low-power speed the gate follows the
supply up and the switch never conducts during start-up. A scratch run of the range bench
with a probe on the master diode xmt (not committed) gives:

.. list-table:: Master current during the change (scratch run, cload 200p)
   :header-rows: 1

   * - Corner
     - Direction
     - 10 % to 90 % after the edge (us)
     - τ = ΔI over the largest rate (us)
     - A/τ from the low-power area (mV)
     - Peak in the bench (mV)
   * - tt
     - up
     - 2.9 to 7.2
     - 3.85
     - 3.19
     - -2.70
   * - tt
     - down
     - 3.9 to 9.0
     - 5.15
     - 2.38
     - 1.58
   * - ss_hot
     - up
     - 4.4 to 11.7
     - 6.29
     - 3.21
     - -2.75
   * - ss_hot
     - down
     - 3.2 to 9.3
     - 6.22
     - 3.25
     - 2.15
   * - ff_hot
     - up
     - 1.4 to 5.0
     - 3.22
     - 3.65
     - -2.78
   * - ff_hot
     - down
     - 3.9 to 10.2
     - 6.06
     - 1.94
     - 1.15

The estimate bounds every case. Averaged over 0.2 us, the supply current now passes its
idle values by at most 2.3 uA (ss_cold). With the abrupt switch it rose up to 36 uA above
the fast idle current for a few hundred nanoseconds (1 nF).

Results
-------

The range bench (``benches/range.sp``) starts in low-power speed, drives ``range`` high at
60 us and low at 140 us through its 10 kohm source with 10 ns edges, and records ``out``
at the capacitor. ``benches/range.py`` takes each segment's settled value from its last
2 %, and gives the peak deviation from it and the time until ``out`` last leaves 0.6 mV of
it. It also checks that the settled supply current differs between the speeds. Both rows
run at every corner with 200 pF and 1 nF. Figures are from ``signoff sim`` with the
extracted core and bias_ref and bias_dist as schematics.

.. list-table:: Worst figure over both loads
   :header-rows: 1

   * - Corner
     - Peak, abrupt switch (mV)
     - Recovery, abrupt switch (us)
     - Peak, gate filter (mV)
     - Recovery, gate filter (us)
   * - tt
     - -27.9
     - 1.43
     - -2.76
     - 10.5
   * - ss_cold
     - 22.2
     - 1.83
     - -2.13
     - 9.28
   * - ss_hot
     - -30.5
     - 2.17
     - -2.79
     - 11.8
   * - ff_cold
     - -25.1
     - 0.87
     - -2.49
     - 8.83
   * - ff_hot
     - -28.6
     - 1.19
     - -2.87
     - 11.2

With the abrupt switch every corner misses the 5 mV row. The long recovery at ff_hot comes
from the output levels of the two speeds, which lie 0.63 mV apart there, so ``out`` enters
the band only once the master has settled. At the crossings of ``make crossings`` (same
bench, scratch configuration) the worst figures are -2.92 mV (ss, 85 C, best-case
passives) and 16.5 us (ff, 1.32 V, 85 C, worst-case passives).

Start-up in fast speed now begins at low power and fades in the three units, so its ready
time after a 1 us ramp grew from 2.16 to 4.95 us at tt, 3.57 to 7.94 us at ss_cold and
1.36 to 3.10 us at ff_hot. The worst case stays 8.98 us (ss_cold, low power). track, stab,
idd and settle at tt, ss_cold and ff_hot give the same figures as before the change to
within 0.02 %, since the gate sits at a rail in both speeds. headroom and bias_ref were run
at tt after the change (32.3 mV least margin, 4.99 uA).

With this version's low-power damping
-------------------------------------

The low-power damping of the output stage's local loop (0.32 pF and 58 kohm from V1 to
vdd, design notes, A steadier line) is switched by xmsd, on at low power only. Switched by
``range`` itself, the switch closed at the start of the fade to low power while V1 still sat
at its fast-speed level, and the charge on the damping capacitor moved the line by
-7.7 mV (range bench, schematic). bias_dist now makes ``range_slow`` for the switch: a
0.5u/0.5u PMOS whose gate is the range switch's filtered gate pulls it up, and a 0.3u/16u
NMOS sink of 1/27 of the vbn diode's current (0.17 uA, in fast speed only) pulls it down
into 0.2 pF. It rises early in the fade to fast speed and falls late in the fade back, so
the switch closes when V1 is already near its low-power level. The CI run of the version
before the power-down pin gives, worst over both loads:

.. list-table:: Range change with range_slow (range bench, CI run before the power-down pin, extracted core)
   :header-rows: 1

   * - Corner
     - Peak (mV)
     - Recovery (us)
   * - tt
     - -2.98
     - 13.1
   * - ss_cold
     - 2.53
     - 12.1
   * - ss_hot
     - 3.23
     - 14.7
   * - ff_cold
     - -2.62
     - 11.0
   * - ff_hot
     - -3.83
     - 13.6

The recovery grew by 2 to 3 us against the table above, which was run before the bias
retune of this version; the cause was not separated. The crossings were not rerun for
this bench.

The rows run without mismatch. A sample whose offset differs between the speeds by more
than the band recovers only once the master has settled, which at worst-case passives
takes about 20 us. bias_dist is not drawn yet, so the area of the filter is not measured.
