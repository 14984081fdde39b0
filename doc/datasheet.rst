refbuf datasheet
================

refbuf is a unity-gain buffer in IHP SG13G2 (sg13_lv devices only) that holds the reference
or common-mode line of a SAR converter on 200 pF to 1 nF of decoupling. Its amplifier has
three stages with hybrid cascode feedforward compensation: CC1 runs from the output to the
source of the PMOS cascode and CC2 to the source of the NMOS cascode, with
gmC1/CC1 = gmC2/CC2, so that the non-dominant poles stay put over a fivefold change of
load. A beta-multiplier reference with a start-up circuit feeds a bias distribution whose
static ``range`` pin selects fast or low-power speed. A bias-ready hold keeps the output
stage off until the bias runs, and the supply's path into the line is cancelled where it
enters. The static ``pd`` pin powers the buffer down. The amplifier core with its
compensation capacitors is drawn (148.6 x 122.3 um, 18 179 um2) and every figure below comes
from that core extracted with its capacitance, with the two bias blocks as schematics,
unless the row says model.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - vdd
     - supply
     - 1.2 V nominal, 1.08 to 1.32 V
   * - vss
     - ground
     -
   * - inp
     - input
     - reference input, 0.55 to 0.65 V, characterised through 1 kohm
   * - fb
     - input
     - inverting input, tied to ``out`` at the decoupling capacitor
   * - out
     - output
     - the line, with 200 pF to 1 nF to vss
   * - range
     - input, static
     - high (vdd) for fast speed, low (vss) for low-power speed; changed only while the
       converter is idle
   * - pd
     - input, static
     - high (vdd) powers the buffer down and leaves the line on its capacitor, low (vss)
       runs it

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Range
   * - Supply
     - 1.08 to 1.32 V
   * - Temperature
     - -40 to 85 C
   * - Input
     - 0.55 to 0.65 V
   * - Decoupling at out
     - 200 pF to 1 nF (phase margin holds 45 degrees to about 3 nF, model)
   * - DC load, fast speed
     - up to 80 uA sourced and 50 uA sunk
   * - DC load, low-power speed
     - up to 50 uA sourced and 25 uA sunk
   * - Supply ramp at power-up
     - 1 us or 1 ms from 0 V, input present; ramps between them overshoot beyond the own
       row
   * - Supply ripple
     - within 0.6 mV on the line for up to 6.5 mV of ripple (1 nF) or 1.9 mV (200 pF) at any
       frequency from 100 kHz to 100 MHz (small-signal, worst corner)

The corners are tt (1.2 V, 27 C), ss_cold and ss_hot (1.08 V, -40 and 85 C, worst-case
passives) and ff_cold and ff_hot (1.32 V, -40 and 85 C, best-case passives).

Specification
-------------

Every figure in this table comes from one run of ``signoff run signoff/refbuf.toml`` on
the version that carries this datasheet, as CI runs it (``make test``, 2026-12-26), in
which every row of the specification is met. "Extracted" means amp_core extracted from its layout with bias_ref
and bias_dist as schematics.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst figure
     - Where
     - View
   * - Tracking error, tt
     - within 10 mV
     - -0.36 mV
     - tt, fast
     - extracted
   * - Tracking error, every corner
     - within 10 mV
     - -1.40 mV
     - ff_hot, fast
     - extracted
   * - Gain-bandwidth, fast, 1 nF
     - at least 0.5 MHz
     - 0.601 MHz
     - ss_hot, inp 0.55 V
     - extracted
   * - Gain-bandwidth, low power, 1 nF
     - at least 0.12 MHz
     - 0.284 MHz
     - ss_hot, inp 0.55 V
     - extracted
   * - Phase margin, both speeds, 200 pF to 1 nF
     - at least 45 deg
     - 65.1 deg
     - ff_hot, fast, 1 nF
     - extracted
   * - Gain margin, both speeds, 200 pF to 1 nF
     - at least 10 dB
     - 16.7 dB
     - ff_cold, fast, 1 nF
     - extracted
   * - Phase margin at 3 nF, fast (stretch)
     - at least 30 deg
     - 44.1 deg
     - ff_hot
     - extracted
   * - Settling to 0.1 %, 0.55 to 0.65 V, fast, 1 nF
     - at most 6 us
     - 1.63 us
     - ss_cold
     - extracted
   * - Supply current, fast, reference included
     - at most 500 uA
     - 119.9 uA
     - tt
     - extracted
   * - Supply current, low power, reference included
     - at most 140 uA
     - 69.3 uA
     - tt
     - extracted
   * - Start-up, 1 us and 1 ms supply ramps, both speeds
     - at most 50 us
     - 12.3 us
     - ss_cold, low power, 1 us
     - extracted
   * - Phase margin, 30 mismatch samples, fast, 1 nF
     - at least 40 deg
     - 68.9 deg
     - ss_hot
     - extracted
   * - Offset before trim, 30 mismatch samples, fast, 1 nF
     - within 10 mV
     - -4.65 mV (sigma 2.45 mV)
     - ss_hot
     - extracted
   * - Model gain-bandwidth against the transistors
     - at most 15 %
     - 0.75 %
     - ff_hot
     - model against extracted
   * - Model settling time against the transistors
     - at most 15 %
     - 12.5 %
     - tt
     - model against extracted

Rows of our own
---------------

These rows gate CI like the specification's and come from the same run.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst figure
     - Where
   * - Settling to 0.1 %, falling step, fast, 1 nF
     - at most 6 us
     - 2.39 us
     - ss_cold
   * - Offset before trim, 30 samples, low power
     - within 10 mV
     - -3.72 mV (sigma 2.03 mV)
     - ss_hot
   * - Loop gain at 10 Hz
     - at least 75 dB
     - 81.8 dB
     - ss_hot
   * - Load-step overshoot, 200 pF to 1 nF
     - at most 25 %
     - 3.6 %
     - ff_hot, fast, 1 nF
   * - Excursion of out on a range change
     - within 5 mV
     - -4.32 mV
     - ff_hot, 1 nF
   * - Recovery to 0.6 mV after a range change
     - at most 20 us
     - 14.7 us
     - ss_hot, 200 pF
   * - DC source current for a 1 mV move, fast / low power
     - at least 160 / 100 uA
     - 202 / 131 uA
     - ss_hot, inp 0.65 V
   * - DC sink current for a 1 mV move, fast / low power
     - at least 100 / 50 uA
     - 118 / 64 uA
     - ss_cold, inp 0.55 V
   * - Error at the rated source / sink current
     - within 10 mV
     - -1.50 / -1.32 mV
     - ff_hot, fast, 200 pF
   * - Phase margin at the rated source / sink current
     - at least 45 deg
     - 49.2 / 61.8 deg
     - ff_cold, fast, 1 nF
   * - Gain margin at the rated source / sink current
     - at least 10 dB
     - 17.5 / 16.9 dB
     - ff_cold, fast
   * - Output noise density at 1 kHz, 200 pF and 1 nF (small-signal estimate)
     - at most 1000 nV/rtHz
     - 724 nV/rtHz
     - ff_hot, fast
   * - Output noise, 1 Hz to 10 MHz, 200 pF and 1 nF (small-signal estimate)
     - at most 290 uV (Noise budget, below)
     - 257 uV
     - ff_hot, fast, 200 pF
   * - Supply rejection at 1 kHz
     - at least 46 dB
     - 57.9 dB
     - ss_hot, low power
   * - Supply rejection at 100 kHz
     - at least 12 dB
     - 24.0 dB
     - ss_hot, low power, 1 nF
   * - Least supply rejection, 100 kHz to 100 MHz, 1 nF
     - at least 18 dB
     - 20.7 dB at 1.9 MHz
     - ff_hot, fast
   * - Least supply rejection, 100 kHz to 100 MHz, 200 pF
     - at least 10 dB
     - 10.09 dB at 4.2 MHz
     - ss_cold, low power
   * - Line's move on a 20 mV supply step, 100 ns edges, 1 ohm source
     - within 3 mV
     - 2.57 mV (1.42 mV at 1 nF)
     - ss_cold, low power, 200 pF
   * - Recovery to 0.6 mV after the supply step
     - at most 3 us
     - 2.43 us (0.38 us in fast speed)
     - ss_hot, low power
   * - Peak above the line's level on a dip to 0 V or 0.7 V
     - at most 20 mV
     - 18.3 mV
     - ff_hot, fast, 1 nF, 1 us at 0 V
   * - Peak above the line's level on a dip to 1.0 V
     - at most 20 mV
     - 54.2 mV (not met)
     - ff_hot, low power, 200 pF
   * - Peak above the line's level on a step from 1.32 to 1.08 V
     - at most 20 mV
     - 6.59 mV
     - ss_cold, fast, 200 pF
   * - Peak above the line's level on a step from 1.08 to 1.32 V
     - at most 20 mV
     - 38.1 mV (not met)
     - ss_cold, low power, 200 pF, 100 ns edge
   * - Back within 1 mV after the last supply edge, every dip and step
     - at most 20 us
     - 10.0 us
     - ss_cold, low power, 200 pF, 20 us at 0 V
   * - Peak of out above inp at power-up, 1 nF
     - at most 20 mV
     - 15.8 mV
     - ss_hot, low power, 1 us ramp
   * - Peak of out above inp at power-up, 200 pF
     - at most 20 mV
     - 5.39 mV
     - ss_cold, low power, 1 us ramp
   * - Mean shift under 1 pC kicks every 100 ns
     - within 35 uV
     - -21.4 uV
     - ss_hot, low power, 1 nF
   * - Ripple under the kicks, 1 nF / 200 pF
     - at most 1.3 / 10 mV
     - 0.94 / 8.22 mV
     - ff_cold, fast / ss_cold, fast
   * - Recovery to 0.6 mV after the kicks
     - at most 0.7 us
     - 0.699 us
     - ss_hot, low power, 1 nF
   * - Supervisor threshold, inp 0.55 and 0.65 V
     - at most 1.08 V
     - 1.020 V
     - ss_hot, inp 0.65 V
   * - Supervisor threshold, 30 mismatch samples, inp 0.65 V
     - at most 1.08 V
     - 1.028 V
     - ss_hot
   * - Threshold above the supply at which the line has moved 1 mV
     - at least 0 mV
     - 7.05 mV
     - ss_cold, low power, inp 0.65 V
   * - LU.b, largest distance from an N+ area to a tie, drawn core
     - at most 20 um
     - 8.78 um
     - drawn geometry

The noise figures are small-signal estimates from ``.noise`` at the operating point. The
rppd resistors make their thermal noise in ``.noise``: a bare rppd and an ordinary resistor
of the same value give the same density at every corner (``rppd_thermal`` reads 1.000).
The kick figures are for charge drawn from the line; kicks that push charge into it were
not run. ``doc/noise_and_supply.rst``, ``doc/load_current.rst`` and
``doc/range_change.rst`` give the per-corner tables.

Noise budget
------------

The noise rows serve a 10-bit SAR converter with a 1.2 V differential full scale (inputs
of plus and minus 0.6 V against the 0.6 V line):

- The step is q = 1.2 V / 2^10 = 1.17 mV, and the quantisation noise q / sqrt(12) =
  338 uV rms, which gives the ideal 62.0 dB of SNR for a full-scale sine.
- A converter weighs its input against fractions of the line, so a line error e moves the
  code of an input x by x e / 0.6 V. At full scale the line's noise appears whole; for a
  full-scale sine its share is the line's noise over sqrt(2).
- The budget holds the line's noise, 1 Hz to 10 MHz at the load, to a quarter of q at a
  full-scale input, 293 uV rms; the row ``noise_rms`` bounds it at 290 uV at both speeds,
  200 pF and 1 nF, every corner. At that limit a full-scale sine loses 1.4 dB of SNR
  (205 uV of line noise beside 338 uV of quantisation noise); at the worst figure, 257 uV,
  it loses 1.1 dB.
- At 12 bits the quantisation noise is 85 uV, and the line's share of up to 180 uV would
  cost about 7 dB of SNR, more than a bit. A 12-bit converter needs a quieter stage 1,
  which is later work.

The figures are taken over the whole band to 10 MHz, since a converter sees the line's
noise at its bit decisions without filtering it.

Supply and power-up
-------------------

- Supply rejection: at least 57 dB at 1 kHz and 24.0 dB at 100 kHz; from 100 kHz to
  100 MHz at least 20.7 dB at 1 nF and 10.09 dB at 200 pF (low power, ss_cold, 4.2 MHz).
  A supply ripple stays within 0.6 mV on the line up to 6.5 mV at 1 nF or 1.9 mV at
  200 pF at any frequency in that range.
- A 20 mV supply step with 100 ns edges, through 1 ohm of source impedance, moves the line
  by at most 1.42 mV at 1 nF and 2.57 mV at 200 pF, and the line is back within 0.6 mV
  within 0.38 us in fast speed and 2.43 us at low power.
- Power-up was shown with supply ramps of 1 us and 1 ms from 0 V with the input present.
  The output stays off until the bias runs, and out rises no more than 15.8 mV above inp
  (1 nF) and 5.39 mV (200 pF). Ramps between the two, such as 10 us or 30 us, lift out
  further above inp and fail the 20 mV own row. Out is ready within 12.3 us after the ramp. During a 1 us
  ramp the supply draws up to 1.25 mA (ff_hot, fast, 1 nF), mostly the charge of the
  decoupling capacitor to 0.6 V within a few microseconds. The hold draws 50 to 175 nA
  once the buffer runs.

Supply dips and steps were shown with the input present, the supply moved through 1 ohm
(``dip`` bench, every corner, both speeds, 200 pF and 1 nF):

- When the supply falls below the supervisor's threshold after the buffer has run, both
  output devices are held off and the line is left to its decoupling capacitor. The
  threshold follows the input, as the buffer's own needs do: 0.81 to 0.93 V at inp 0.55 V
  and 0.90 to 1.02 V at inp 0.65 V over the corners, at most 1.028 V over 30 mismatch
  samples at ss_hot, and at least 7.05 mV above the supply at which the line has moved 1 mV
  (``supervisor`` bench). After a dip to 0.7 V for 1 or 5 us, or to 0 V for 1 or 20 us,
  the line rises at most 18.3 mV above its level before the dip and is back within 1 mV
  within 10.0 us of the supply's return. A dip to 0.7 V lowers the line by up to 65 mV, and
  a dip to 0 V drains it into the dead supply, so it restarts from up to 513 mV below.
- A supply step from 1.32 to 1.08 V moves the line by at most 6.59 mV above and 69 mV below
  its level, back within 1 mV within 5.2 us.
- A supply that rises fast is not held: 1.08 to 1.32 V in 100 ns lifts the line by up to
  38.1 mV (ss_cold, low power, 200 pF), and the return from a dip to 1.0 V at 1.32 V by up
  to 54.2 mV (ff_hot, low power, 200 pF), both over the 20 mV that we aim for. With 1 us
  edges the rise stays within 15.4 mV. The line is back within 1 mV within 8.3 us.
- The supervisor, the vcp clamp and the holds draw about 1 uA in all (tt). The supervisor's
  follower on inp takes 0.03 iref of it, about 0.13 uA at tt.

The supply current above applies with ``range`` static. On a change of ``range`` the three
fast-speed units fade in or out with a 7.5 us time constant (6.1 to 9.1 us over the
passives' corners, from the rppd and cap_cmim values, ``doc/range_change.rst``), so ``range`` must be changed while the converter is idle, and the line
is back within 0.1 % within 20 us.

Power-down
----------

With ``pd`` high the reference, every bias current and the output stage are off, and the
line is left to its decoupling capacitor. Neither output device drives it, so it keeps its
charge, less the leakage below, and the wake starts near the input. When ``pd`` falls the
buffer starts as it does from power-up: the reference restarts, the output stage is held
until the bias is back, and a wake assist brings the output stage in without pulling the
held line. Figures from the power_down bench (extracted core, every corner, both speeds,
200 pF and 1 nF), which settles the buffer, raises ``pd`` for 10 us and measures after it
falls:

.. list-table::
   :header-rows: 1

   * - Quantity
     - Figure
     - Condition
   * - Supply current in power-down
     - 30 nA at tt, at most 0.58 uA (ff_hot, fast, 200 pF, line held)
     - over the last 2 us of 10 us in power-down
   * - Wake time, line held
     - at most 9.83 us (ss_cold, low power, 200 pF, line held)
     - from the fall of ``pd`` until out stays within 0.6 mV
   * - Wake time, line at 0.5 V or 0 V
     - at most 12.6 us (ss_cold, low power, 200 pF, line at 0 V)
     - same
   * - Peak of out above inp after the wake
     - at most 22.6 mV (ss_hot, fast, 1 nF, line at 0 V), over the own row's 20 mV;
       within 8.3 mV from a held line
     - line held, at 0.5 V or 0 V, or after a 100 ns pulse of ``pd``
   * - Fall of out below its value at the wake
     - at most 18.4 mV (ss_cold, low power, 200 pF, line held)
     - same
   * - Move of the line as ``pd`` rises
     - up to 5.5 mV (ss_hot, fast, 200 pF)
     - within 0.5 us of the rise (printed by the bench, bounded by no row)

After a longer power-down the supply current settles at the leakage of the stopped
circuit, at most 0.75 uA at ff_hot and 28 nA at tt (operating point of the schematic in
power-down). The held line leaks through the output NMOS, whose gate is at vss, less the
output PMOS's leakage into it (operating point of the schematic, line at 0.6 V):

.. list-table::
   :header-rows: 1

   * - Corner
     - Leakage out of the line
     - Sleep for 5 mV at 200 pF
     - Sleep for 5 mV at 1 nF
   * - ff_hot
     - 224 nA
     - 4.5 us
     - 22 us
   * - ss_hot
     - 16 nA
     - 62 us
     - 0.31 ms
   * - tt
     - 5.7 nA
     - 0.18 ms
     - 0.88 ms
   * - ff_cold
     - 0.67 nA
     - 1.5 ms
     - 7.5 ms
   * - ss_cold
     - 11 pA
     - longer than 50 ms
     - longer than 50 ms

After a longer sleep the line starts lower, and the wake is the one from a discharged
line: the bench shows it from 0.5 V and from 0 V, within the figures above.

For a chip team:

- Hold ``range`` steady from before ``pd`` falls until the wake is over; select the speed
  before the wake, not during it. A change of ``range`` during the wake settled in a
  scratch run of the schematic (15.0 mV peak above inp), but no row bounds it.
- Do not raise ``pd`` during a supply dip. With ``pd`` raised during a dip to 0.7 V and
  released after the supply's return, the line rose 53.4 mV above inp at ss_cold, fast,
  200 pF (scratch run, schematic), because vcp kept its low value from the dip through
  power-down. A 100 ns pulse of ``pd``, ``pd`` during power-up and ``pd`` during a range
  change all settled to the same offset as without ``pd``.
- ``pd`` may be pulsed for as little as 100 ns; the buffer always waits for its bias
  before it lets the output stage go.

Model against the transistors
-----------------------------

``model/refbuf_model.py`` takes its parameters from block runs at each corner and is
compared with the whole buffer's loop-gain and step decks at the same corner (``model``
bench, same run). Fast speed, 1 nF; the gain-bandwidth is the lower of inp 0.55 and
0.65 V.

.. list-table::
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
     - 1.916 / 1.989
   * - ff_cold
     - 1.053 / 1.048
     - 0.912 / 0.924
     - 1.548 / 1.532
   * - ff_hot
     - 0.919 / 0.913
     - 1.102 / 1.113
     - 1.492 / 1.468

The rising step is the row's figure (within 12.4 %, at tt, where the transistors' step
settles later than in the previous version while the model's did not move; design notes,
The Python model); the falling step, which is printed only, agrees within 4.4 %.

Long records
------------

``make model-records`` (model, fast speed, parameters from the model bench at each corner
of the version before the supervisor's repair, whose model bench gave the figures of the
table above at every corner but one, 1.918 against 1.916 us for the falling step at
ss_hot) gives the margins over 61 loads from 100 pF to 5 nF and the settling
of steps from 1 mV to 100 mV at 1 nF.

.. list-table:: Margins over the load (model)
   :header-rows: 1

   * - Corner
     - Least phase margin, 200 pF to 1 nF
     - Least gain margin, 200 pF to 1 nF
     - Phase margin falls below 45 deg above
     - Least phase margin, 100 pF to 5 nF
   * - tt
     - 70.8 deg
     - 18.0 dB
     - 3.85 nF
     - 39.9 deg
   * - ss_cold
     - 74.4 deg
     - 17.2 dB
     - 5.00 nF
     - 44.2 deg
   * - ss_hot
     - 72.3 deg
     - 19.2 dB
     - 4.39 nF
     - 42.1 deg
   * - ff_cold
     - 68.8 deg
     - 16.8 dB
     - 3.38 nF
     - 37.3 deg
   * - ff_hot
     - 67.6 deg
     - 18.3 dB
     - 3.17 nF
     - 36.9 deg

The phase margin misses 45 degrees above 3.2 to 5.0 nF at every corner, outside the
specified load range, and stays above 36 degrees up to 5 nF. The model reads the
least phase margin of 200 pF to 1 nF 1.6 degrees above the transistors (67.6 against
65.7 degrees at ff_hot).

.. list-table:: Settling to 0.1 % against step size, 1 nF, rising / falling (model, us)
   :header-rows: 1

   * - Corner
     - 1 mV
     - 10 mV
     - 20 mV
     - 50 mV
     - 100 mV
   * - tt
     - 1.09 / 1.21
     - 1.10 / 1.21
     - 1.09 / 1.21
     - 1.04 / 1.26
     - 1.00 / 1.56
   * - ss_cold
     - 1.52 / 1.60
     - 1.53 / 1.60
     - 1.53 / 1.61
     - 1.53 / 1.69
     - 1.52 / 2.05
   * - ss_hot
     - 1.55 / 1.95
     - 1.55 / 1.95
     - 1.55 / 1.95
     - 1.53 / 1.95
     - 1.51 / 1.99
   * - ff_cold
     - 0.78 / 0.78
     - 0.76 / 0.78
     - 0.70 / 0.78
     - 0.80 / 1.11
     - 0.83 / 1.43
   * - ff_hot
     - 0.98 / 1.22
     - 0.98 / 1.22
     - 0.99 / 1.22
     - 1.04 / 1.19
     - 1.05 / 1.26

Small steps settle linearly, in about the time of a 20 mV step. Above about 20 mV the
falling step slews on the output stage's sink current and overshoots while V1 returns, so
it takes up to 1.6 times as long as the rising one.

Curves
------

The plots are drawn by ``doc/plots.py`` (``make plots``) from the records that the same
``signoff run`` left in ``build/signoff/refbuf``, with the core extracted.

.. image:: loop_gain.png

Loop gain at 200 pF, 1 nF and 3 nF, fast speed, inp 0.55 V, at ff_hot, the corner with
the least phase margin (stab bench).

.. image:: settling.png

The 0.1 V step both ways at tt (settle bench). The falling edge slews at the sink current.

.. image:: startup.png

Start-up with 1 us and 1 ms supply ramps at tt, fast speed, 1 nF (startup bench): the
output stays low until the bias-ready hold lets go, then rises to inp without overshoot.

.. image:: wake.png

Wake from power-down at tt, 200 pF, both speeds (power_down bench): out minus inp after
``pd`` falls, with the line held through 10 us of power-down, set to 0.5 V, or set to 0 V.
The line at 0 V comes into the plot's range as it slews up.

.. image:: offset.png

Offset of the 30 mismatch samples at both slow corners, three inputs each (track bench,
``mc_offset``).

.. image:: amp_core_layout.png

The drawn core (``make layout``).

Open items
----------

``signoff/pending`` holds the items that are not met, each with its reason:

- The stage-1 headroom row misses at one crossing outside the specification's corners
  (-19.5 mV at ss, 1.08 V, 85 C, best-case passives), while the buffer tracks within
  1.3 mV and every loop margin holds there.
- The kit's DRC deck checks LU.b more weakly than the rule; the project's own
  ``layout/lub.py`` measures it as a row (8.78 um against 20 um).

- The line's peak on a fast rising supply (1.08 to 1.32 V in 100 ns, 38.1 mV) and on the
  return from a dip to 1.0 V (54.2 mV) exceed the 20 mV of the own rows; both are the
  supply rejection at 1 to 5 MHz.

- The wake from a line at 0 V rises 22.6 mV above inp at ss_hot, fast, 1 nF, over the
  20 mV of the own row; every other wake stays within it.
- ``pd`` raised during a supply dip is not covered by a row (Power-down).

The offset is untrimmed, and the bias blocks and the top cell are not drawn yet.
