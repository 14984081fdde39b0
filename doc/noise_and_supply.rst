Noise, supply rejection, supply steps and charge kicks
======================================================

These are datasheet figures of our own: the specification sets no limit on them. Each
comes from a bench in ``benches/`` that ``signoff/refbuf.toml`` runs at every corner, with
amp_core extracted from its layout (capacitance only) and bias_ref and bias_dist as
schematics. The per-corner tables are from the ``signoff run signoff/refbuf.toml`` of the
version before the power-down pin, which left these rows within a few tenths of a decibel
or millivolt; the worst figures of this version are in the README and the datasheet. The buffer runs in unity-gain feedback with ``fb`` tied to
the load node through the 0.2 ohm sense wire, as in the other decks, and its input is held
at 0.6 V through the 1 kohm source resistor.

rppd in .noise
--------------

The kit's rppd is a Verilog-A model (r3_cmc), so we checked that it makes thermal noise
in ngspice's ``.noise`` before trusting the buffer's spectrum. ``benches/rppd_noise.sp``
measures the resistance of a 180-square rppd, sets an ordinary resistor to the same
value and compares their open-circuit noise at zero bias. The two densities agree to the
fifth digit at every corner (27.71 nV/rtHz for 46.3 kohm at tt, sqrt(4kTR) exactly), so
the ratio row ``rppd_thermal`` reads 1.000.

Output noise
------------

``benches/noise.sp`` runs ``.noise`` from 1 Hz to 10 MHz at 20 points a decade with the
output at the load node, and ``benches/noise.py`` reads the spectrum and integrates it,
taking the density as a power law between points (exact for white and 1/f noise). It is a
small-signal estimate at the operating point. ngspice devices are silent in a transient,
so no large-signal noise figure exists. KLU refuses ``.noise`` in this ngspice, so the
deck sets the sparse solver.

.. list-table:: Output noise (noise bench, every corner, extracted core)
   :header-rows: 1

   * - Corner
     - 1 kHz, fast / low power (nV/rtHz)
     - 1 Hz to 10 MHz, 200 pF, fast / low power (uV rms)
     - 1 Hz to 10 MHz, 1 nF, fast / low power (uV rms)
   * - tt
     - 601 / 474
     - 205 / 177
     - 199 / 164
   * - ss_cold
     - 471 / 372
     - 162 / 143
     - 154 / 128
   * - ss_hot
     - 687 / 532
     - 221 / 185
     - 214 / 170
   * - ff_cold
     - 507 / 407
     - 182 / 166
     - 180 / 155
   * - ff_hot
     - 724 / 568
     - 255 / 220
     - 251 / 202

The density at 1 kHz is the same at both loads. 200 pF adds 2 to 10 % to the integrated
noise, because the closed loop's peak near its unity-gain frequency moves up with a
smaller load.

The PMOS mirror xm3/xm4 dominates. In a scratch run on the schematic at tt, fast speed,
with ngspice's per-device contributions, its flicker noise made 93 % of the noise power
at 1 kHz and its channel and induced gate noise 67 % at 1 MHz. Its gate-referred noise
reaches the input multiplied by gm3/gm1, about 6.3 in fast speed and 4.8 at low power
(operating point table of the design notes), which is why fast speed is the noisier one
by about that ratio. The same schematic run gave 195.68 uV from ``noise.py`` against
195.61 uV from ngspice's own integral. Those scratch runs were made on an earlier version
of the circuit and not repeated. The worst integrated figure of this version, 255 uV rms
(ff_hot, fast, 200 pF), is 0.04 % of 0.6 V, and most of it lies above 10 kHz, where the
closed loop still passes the input noise. The budget that sets its row, a 10-bit converter
with a 1.2 V differential full scale, is in the datasheet (Noise budget).

Supply rejection
----------------

``benches/psrr.sp`` puts 1 V of AC on vdd (and on ``range`` in fast speed, as a pin tied
to vdd would carry it), sweeps 1 Hz to 100 MHz and reads the load node. We quote PSRR =
20 log10 ``|vdd / out|``, so a larger positive figure is better. ``benches/psrr.py`` prints
the figures at 1 kHz and 100 kHz and the least PSRR from 100 kHz to 100 MHz with its
frequency. The 1 kHz and 100 kHz figures at 200 pF lie within 0.2 dB of the 1 nF ones.

.. list-table:: PSRR in dB (psrr bench, every corner, extracted core); fast / low power
   :header-rows: 1

   * - Corner
     - 1 kHz, 1 nF
     - 100 kHz, 1 nF
     - Least, 1 nF (at MHz)
     - Least, 200 pF (at MHz)
   * - tt
     - 64.9 / 59.9
     - 30.7 / 24.5
     - 21.7 (2.0) / 23.4 (0.21)
     - 14.7 (10.6) / 13.7 (4.7)
   * - ss_cold
     - 64.4 / 58.2
     - 31.7 / 25.4
     - 22.4 (2.7) / 21.2 (1.6)
     - 11.1 (9.4) / 10.2 (4.2)
   * - ss_hot
     - 61.4 / 57.2
     - 29.1 / 22.9
     - 19.7 (1.4) / 22.1 (0.21)
     - 14.5 (8.9) / 13.7 (4.0)
   * - ff_cold
     - 68.7 / 63.0
     - 32.3 / 26.2
     - 23.8 (2.5) / 24.3 (0.24)
     - 15.0 (12.6) / 13.9 (6.0)
   * - ff_hot
     - 67.5 / 62.6
     - 32.0 / 24.8
     - 19.5 (1.9) / 21.7 (0.33)
     - 16.3 (11.2) / 15.8 (5.3)

Below the unity-gain frequency the rejection follows the loop gain. What reaches the
open loop is now small: vcp is held to vss above 0.1 MHz, so CC1 no longer pulls the
supply into V1, and xcs returns V1's remaining supply current at f (design notes, A
steadier line). At 1 nF the least PSRR lies near the unity-gain frequency, 19.5 dB or
more. At 200 pF it lies where the output stage's local loop peaks, 4 to 6 MHz at low
power and 9 to 13 MHz in fast speed; at low power the switched RC from V1 to vdd damps
that loop, to 10.2 dB at ss_cold.

A supply ripple of amplitude a at the least-PSRR frequency reaches the line as a times
10^(-PSRR/20): the line stays within 0.6 mV (0.1 % of 0.6 V) for a ripple up to 5.7 mV at
1 nF and up to 1.9 mV at 200 pF at any frequency from 100 kHz to 100 MHz, up to 8.4 mV at
100 kHz and up to 0.43 V at 1 kHz (small-signal, worst corner and speed).

Supply steps
------------

``benches/supply_step.sp`` feeds the buffer from an ideal source through 1 ohm, the
supply's own source impedance, so the pin also sags with the buffer's current, and steps
it by 20 mV up at 1 us and back down at 9 us, each edge 100 ns. ``benches/supply_step.py``
checks the step's size and edges from the recorded pin voltage and prints, for each edge,
the line's peak deviation from its level before the edge and the time from the edge's start
until the line stays within 0.6 mV of its settled level.

.. list-table:: Line's move (mV) on the 20 mV step and recovery (us), worse edge (supply_step bench, extracted core); fast / low power
   :header-rows: 1

   * - Corner
     - Move, 1 nF
     - Move, 200 pF
     - Recovery, 1 nF
     - Recovery, 200 pF
   * - tt
     - 1.20 / 1.24
     - 1.38 / 2.14
     - 0.34 / 2.01
     - 0.25 / 2.01
   * - ss_cold
     - 1.15 / 1.44
     - 1.30 / 2.74
     - 0.26 / 2.07
     - 0.14 / 2.03
   * - ss_hot
     - 1.47 / 1.50
     - 1.76 / 2.54
     - 0.47 / 2.47
     - 0.39 / 2.47
   * - ff_cold
     - 0.96 / 1.04
     - 1.03 / 1.70
     - 0.25 / 1.56
     - 0.14 / 1.55
   * - ff_hot
     - 1.39 / -1.37
     - 1.60 / 1.97
     - 0.35 / 1.61
     - 0.27 / 1.62

Before this version the same step moved the line by -8.4 and +8.9 mV (tt, fast, 1 nF) and
by 14 mV (ss_cold, low power, 200 pF). The moves are now positive on the rising edge and
negative on the falling one, within 0.3 mV of each other. At low power the line takes 1.5
to 2.5 us to return within 0.6 mV, in fast speed at most 0.47 us; the slow part of the
low-power recovery was not traced to a node.

Charge kicks
------------

``benches/burst.sp`` draws 200 kicks of 1 pC from the load node, one every 100 ns from
2 us to 22 us, each 100 uA for 8 ns with 2 ns edges, from the bench's current source
behind the 0.2 ohm wire. The average draw is 10 uA. ``benches/burst.py`` checks the count,
spacing and charge of the kicks from the recorded current and prints the mean shift of
the output over the second half of the burst in whole periods (droop), the peak-to-peak
output over the last five periods (ripple), and the time from the end of the last kick
until the output stays within 0.6 mV (0.1 % of 0.6 V) of its idle level (recovery).

.. list-table:: Worst figures over the five corners (burst bench, extracted core)
   :header-rows: 1

   * - Speed, load
     - Droop (uV)
     - Ripple (mV)
     - Recovery (us)
   * - fast, 1 nF
     - -17.6 (ss_hot)
     - 0.941 (ff_cold)
     - 0.189 (ss_hot), 0 at the other corners
   * - low power, 1 nF
     - -21.3 (ss_hot)
     - 0.903 (ff_cold)
     - 0.683 (ss_hot)
   * - fast, 200 pF
     - -14.8 (ss_hot)
     - 8.34 (ss_cold)
     - 0.114 (ss_cold)
   * - low power, 200 pF
     - -20.9 (ss_hot)
     - 5.09 (ff_cold)
     - 0.482 (ss_hot)

No loop can answer within a 10 ns kick, so the load capacitor alone gives the charge and
each kick moves the line by Q/C, 1 mV on 1 nF and 5 mV on 200 pF. The ripple is close to
that, with up to 68 % more at 200 pF where the output stage's local loop overshoots. The
loop then restores the mean, so the droop is only the average draw times the closed-loop
output resistance (at most 2.1 ohm, ss_hot at low power).

The settling band of the specification, 0.1 % of 0.6 V, is 0.6 mV, which is the charge of
0.6 pC on 1 nF and 0.12 pC on 200 pF. A 1 pC kick is larger than either. At 1 nF the
line sits about Q/2C either side of its idle level during the burst (-0.57 to +0.44 mV
in an earlier run), so it stays within the band. In fast speed it also stays there after
the burst at four corners, and its recovery reads 0 (0.19 us at ss_hot). At low power the
loop is still delivering the average draw when the kicks stop, so the line rises past the
band and is back within 0.68 us (ss_hot), against 0.45 us before this version. The
low-power damping lengthens that recovery as it grows, which bounds its size (design notes,
A steadier line). At 200 pF the line was outside the band for 55 to 91 % of every 100 ns
period in an earlier run. A converter on 200 pF that
needs the line within 0.1 % at its bit decisions must either keep each kick near 0.12 pC
or decide later than the recovery time after a kick (up to 0.48 us here).

Rows
----

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst figure
     - Basis
   * - ``rppd_thermal``
     - 0.9 to 1.1
     - 1.000
     - a resistor without thermal noise reads 0, one counted twice 1.41
   * - ``noise_1k``
     - at most 1000 nV/rtHz
     - 724 (ff_hot, fast)
     - half the mirror area alone gives about 1050
   * - ``noise_rms``
     - at most 290 uV
     - 255 (ff_hot, fast, 200 pF)
     - a quarter of q of a 10-bit converter with 1.2 V full scale, 293 uV (datasheet)
   * - ``psrr_1k``
     - at least 46 dB
     - 57.2 (ss_hot, low power)
     - 6 dB less gives 51.2
   * - ``psrr_100k``
     - at least 12 dB
     - 22.9 (ss_hot, low power, 1 nF)
     - half the loop gain gives 16.9
   * - ``psrr_worst_1n``
     - at least 18 dB
     - 19.5 (ff_hot, fast, 1.9 MHz)
     - the plan's aim; the cancellation without the vcp filter gave 11 to 12 dB
   * - ``psrr_worst_200p``
     - at least 10 dB
     - 10.2 (ss_cold, low power, 4.2 MHz)
     - the floor the plan sets; the damping's trade is in the design notes
   * - ``supply_step_peak``
     - within 3 mV
     - 2.74 (ss_cold, low power, 200 pF)
     - 1 nF stays within the plan's 2.5 mV; before this version 14 mV
   * - ``supply_step_recover``
     - at most 3 us
     - 2.47 (ss_hot, low power)
     - twice the vcp filter's time constant gives 3 us
   * - ``burst_droop``
     - within 35 uV
     - -21.3 uV (ss_hot, low power, 1 nF)
     - 2 pC kicks gave -42.0 uV (ss_hot, earlier run)
   * - ``burst_ripple_1n``
     - at most 1.3 mV
     - 0.941 (ff_cold, fast)
     - 2 pC kicks gave 1.84 (ss_hot, earlier run)
   * - ``burst_ripple_200p``
     - at most 10 mV
     - 8.34 (ss_cold, fast)
     - Q/C is 5 mV, 2 pC kicks gave 12.99 (ss_hot, earlier run)
   * - ``burst_recover``
     - at most 0.7 us
     - 0.683 (ss_hot, low power, 1 nF)
     - half the loop bandwidth gives about 0.9

The 2 pC figures come from a scratch run at ss_hot of a copy of the burst deck with
200 uA kicks on an earlier version (not committed, not repeated).

Not run: mismatch samples and the crossings of the ranges for these rows, supply rejection,
supply steps and kicks at other input levels than 0.6 V, AC on vss, supply edges other
than 100 ns, and kicks that push charge into the line. In the CI run recorded in the README
the burst runs took 66 to 121 s each, 20 runs a full pass, the supply-step runs 12 to 26 s,
the noise and supply-rejection runs 2 to 5 s each, on a machine about twice as slow as the
one of the earlier records (README).
