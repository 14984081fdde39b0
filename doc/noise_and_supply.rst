Noise, supply rejection and charge kicks
========================================

These are datasheet figures of our own: the specification sets no limit on them. Each
comes from a bench in ``benches/`` that ``signoff/refbuf.toml`` runs at every corner, with
amp_core extracted from its layout (capacitance only) and bias_ref and bias_dist as
schematics. The per-corner tables are from ``signoff sim`` runs of these benches made
before the range switch's RC went into bias_dist. That RC does not move the static bias,
and the worst figures of the CI run recorded in the README equal the worst figures here. The buffer runs in unity-gain feedback with ``fb`` tied to the
load node through the 0.2 ohm sense wire, as in the other decks, and its input is held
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

.. list-table:: Output noise at 1 nF (noise bench, every corner, extracted core)
   :header-rows: 1

   * - Corner
     - 1 kHz, fast (nV/rtHz)
     - 1 kHz, low power (nV/rtHz)
     - 1 Hz to 10 MHz, fast (uV rms)
     - 1 Hz to 10 MHz, low power (uV rms)
   * - tt
     - 616
     - 486
     - 198
     - 174
   * - ss_cold
     - 468
     - 370
     - 157
     - 144
   * - ss_hot
     - 681
     - 529
     - 205
     - 178
   * - ff_cold
     - 534
     - 430
     - 184
     - 166
   * - ff_hot
     - 754
     - 592
     - 243
     - 209

The PMOS mirror xm3/xm4 dominates. In a scratch run on the schematic at tt, fast speed,
with ngspice's per-device contributions, its flicker noise made 93 % of the noise power
at 1 kHz and its channel and induced gate noise 67 % at 1 MHz. Its gate-referred noise
reaches the input multiplied by gm3/gm1, about 6.3 in fast speed and 4.8 at low power
(operating point table of the design notes), which is why fast speed is the noisier one
by about that ratio. The same schematic run gave 195.68 uV from ``noise.py`` against
195.61 uV from ngspice's own integral. The worst integrated figure, 243 uV rms, is 0.04 %
of 0.6 V, and most of it lies above 10 kHz, where the closed loop still passes the input
noise (110 to 130 nV/rtHz from 100 kHz to 1 MHz at tt in fast speed). Below 10 kHz
lies 9 % of the power.

Supply rejection
----------------

``benches/psrr.sp`` puts 1 V of AC on vdd (and on ``range`` in fast speed, as a pin tied
to vdd would carry it) and reads the load node. We quote PSRR = 20 log10 |vdd / out|, so
a larger positive figure is better. The 200 pF figures lie within 0.15 dB of the 1 nF
ones below.

.. list-table:: PSRR at 1 nF in dB (psrr bench, every corner, extracted core)
   :header-rows: 1

   * - Corner
     - 1 kHz, fast
     - 1 kHz, low power
     - 100 kHz, fast
     - 100 kHz, low power
   * - tt
     - 64.5
     - 58.1
     - 25.0
     - 18.4
   * - ss_cold
     - 62.0
     - 55.4
     - 22.8
     - 15.7
   * - ss_hot
     - 58.9
     - 54.6
     - 21.9
     - 15.3
   * - ff_cold
     - 68.3
     - 61.7
     - 28.4
     - 21.9
   * - ff_hot
     - 51.2
     - 58.9
     - 26.7
     - 20.6

The rejection follows the loop gain. At tt the stab bench gives |1 + T| of 59.6 and
19.6 dB in fast speed and 53.0 and 13.1 dB at low power at 1 kHz and 100 kHz, so the open
loop passes about -5 dB of the supply to the output, and PSRR falls at 20 dB a decade
above the dominant pole. ff_hot in fast speed is the exception: there the output moves by
2.7 mV/V of supply flat from 1 Hz to 1 kHz (51.3 dB, against 73.6 dB at 1 Hz at tt),
a DC sensitivity rather than a lack of loop gain. ff_hot is also where the headroom row
has its least margin (xm6, 0.53 mV), a likely cause that was not isolated.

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
     - -16.7 (ss_hot)
     - 0.948 (ff_cold)
     - 0 at every corner
   * - low power, 1 nF
     - -21.9 (ss_hot)
     - 0.921 (ff_cold)
     - 0.451 (ss_hot)
   * - fast, 200 pF
     - -13.3 (ss_hot)
     - 8.10 (ss_cold)
     - 0.111 (ss_cold)
   * - low power, 200 pF
     - -19.8 (ss_hot)
     - 6.84 (ff_cold)
     - 0.341 (ss_hot)

No loop can answer within a 10 ns kick, so the load capacitor alone gives the charge and
each kick moves the line by Q/C, 1 mV on 1 nF and 5 mV on 200 pF. The ripple is close to
that, with up to 60 % more at 200 pF where the output stage's local loop overshoots. The
loop then restores the mean, so the droop is only the average draw times the closed-loop
output resistance (at most 2.2 ohm, ss_hot at low power).

The settling band of the specification, 0.1 % of 0.6 V, is 0.6 mV, which is the charge of
0.6 pC on 1 nF and 0.12 pC on 200 pF. A 1 pC kick is larger than either. At 1 nF the
line sits about Q/2C either side of its idle level during the burst (-0.57 to +0.44 mV
over every corner and both speeds), so it stays within the band. In fast speed it also
stays there after the burst, and its recovery reads 0. At low power the loop is still
delivering the average draw when the kicks stop, so the line rises past the band (to
+0.97 mV, 0.23 us after the last kick at ss_hot) and is back within 0.45 us. At 200 pF it
is outside the band for 55 to 91 % of every 100 ns period. A converter on 200 pF that
needs the line within 0.1 % at its bit decisions must either keep each kick near 0.12 pC
or decide later than the recovery time after a kick (up to 0.34 us here).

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
     - 754 (ff_hot, fast)
     - half the mirror area alone gives about 1050
   * - ``noise_rms``
     - at most 300 uV
     - 243 (ff_hot, fast)
     - twice the density gives 485
   * - ``psrr_1k``
     - at least 46 dB
     - 51.2 (ff_hot, fast)
     - 6 dB less gives 45.2
   * - ``psrr_100k``
     - at least 12 dB
     - 15.3 (ss_hot, low power)
     - half the loop gain gives 9.3
   * - ``burst_droop``
     - within 35 uV
     - -21.9 uV (ss_hot, low power, 1 nF)
     - 2 pC kicks gave -42.0 uV (ss_hot)
   * - ``burst_ripple_1n``
     - at most 1.3 mV
     - 0.948 (ff_cold, fast)
     - 2 pC kicks gave 1.84 (ss_hot)
   * - ``burst_ripple_200p``
     - at most 10 mV
     - 8.10 (ss_cold, fast)
     - Q/C is 5 mV, 2 pC kicks gave 12.99 (ss_hot)
   * - ``burst_recover``
     - at most 0.7 us
     - 0.451 (ss_hot, low power, 1 nF)
     - half the loop bandwidth gives about 0.9

The 2 pC figures come from a scratch run at ss_hot of a copy of the burst deck with
200 uA kicks (not committed). ``burst_recover`` passed there (0.64 us), since the
recovery follows the loop's speed more than the kick's size.

Not run: mismatch samples and the crossings of the ranges for these rows, noise at
200 pF, supply rejection and kicks at other input levels than 0.6 V, AC on vss, and
kicks that push charge into the line. The burst runs take 20 to 27 s each, 20 runs a
full pass, the noise and supply-rejection runs about 1 s each.
