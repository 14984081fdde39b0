refbuf datasheet
================

refbuf is a unity-gain buffer in IHP SG13G2 (sg13_lv devices only) that holds the reference
or common-mode line of a SAR converter on 200 pF to 1 nF of decoupling. Its amplifier has
three stages with hybrid cascode feedforward compensation: CC1 runs from the output to the
source of the PMOS cascode and CC2 to the source of the NMOS cascode, with
gmC1/CC1 = gmC2/CC2, so that the non-dominant poles stay put over a fivefold change of
load. A beta-multiplier reference with a start-up circuit feeds a bias distribution whose
static ``range`` pin selects fast or low-power speed. The amplifier core with its
compensation capacitors is drawn (136 x 109 um, 14 822 um2) and every figure below comes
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

The corners are tt (1.2 V, 27 C), ss_cold and ss_hot (1.08 V, -40 and 85 C, worst-case
passives) and ff_cold and ff_hot (1.32 V, -40 and 85 C, best-case passives).

Specification
-------------

Every figure in this table comes from one run of ``signoff run signoff/refbuf.toml`` on
the version that carries this datasheet, as CI runs it (``make test``, 2026-12-25), which
ended in SIGNOFF PASS. "Extracted" means amp_core extracted from its layout with bias_ref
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
     - -0.35 mV
     - tt, fast
     - extracted
   * - Tracking error, every corner
     - within 10 mV
     - -1.70 mV
     - ff_hot, fast
     - extracted
   * - Gain-bandwidth, fast, 1 nF
     - at least 0.5 MHz
     - 0.651 MHz
     - ss_hot, inp 0.55 V
     - extracted
   * - Gain-bandwidth, low power, 1 nF
     - at least 0.12 MHz
     - 0.310 MHz
     - ss_hot, inp 0.55 V
     - extracted
   * - Phase margin, both speeds, 200 pF to 1 nF
     - at least 45 deg
     - 64.0 deg
     - ff_hot, fast, 1 nF
     - extracted
   * - Gain margin, both speeds, 200 pF to 1 nF
     - at least 10 dB
     - 15.7 dB
     - ff_cold, fast, 1 nF
     - extracted
   * - Phase margin at 3 nF, fast (stretch)
     - at least 30 deg
     - 42.8 deg
     - ff_hot
     - extracted
   * - Settling to 0.1 %, 0.55 to 0.65 V, fast, 1 nF
     - at most 6 us
     - 1.05 us
     - ss_hot
     - extracted
   * - Supply current, fast, reference included
     - at most 500 uA
     - 127.7 uA
     - tt
     - extracted
   * - Supply current, low power, reference included
     - at most 140 uA
     - 71.0 uA
     - tt
     - extracted
   * - Start-up, 1 us and 1 ms supply ramps, both speeds
     - at most 50 us
     - 8.98 us
     - ss_cold, low power, 1 us
     - extracted
   * - Phase margin, 30 mismatch samples, fast, 1 nF
     - at least 40 deg
     - 69.1 deg
     - ss_hot
     - extracted
   * - Offset before trim, 30 mismatch samples, fast, 1 nF
     - within 10 mV
     - 7.18 mV (sigma 2.58 mV)
     - ss_hot
     - extracted
   * - Model gain-bandwidth against the transistors
     - at most 15 %
     - 0.51 %
     - ff_hot
     - model against extracted
   * - Model settling time against the transistors
     - at most 15 %
     - 5.0 %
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
     - 2.09 us
     - ss_cold
   * - Offset before trim, 30 samples, low power
     - within 10 mV
     - 6.20 mV (sigma 2.21 mV)
     - ss_hot
   * - Loop gain at 10 Hz
     - at least 75 dB
     - 82.1 dB
     - ss_hot
   * - Load-step overshoot, 200 pF to 1 nF
     - at most 25 %
     - 4.1 %
     - ff_hot, fast, 1 nF
   * - Excursion of out on a range change
     - within 5 mV
     - -2.87 mV
     - ff_hot, 1 nF
   * - Recovery to 0.6 mV after a range change
     - at most 20 us
     - 11.8 us
     - ss_hot, 200 pF
   * - DC source current for a 1 mV move, fast / low power
     - at least 160 / 100 uA
     - 198 / 126 uA
     - ss_hot, inp 0.65 V
   * - DC sink current for a 1 mV move, fast / low power
     - at least 100 / 50 uA
     - 117 / 63 uA
     - ss_cold, inp 0.55 V
   * - Error at the rated source / sink current
     - within 10 mV
     - -1.78 / -1.63 mV
     - ff_hot, fast, 200 pF
   * - Phase margin at the rated source / sink current
     - at least 45 deg
     - 53.7 / 61.3 deg
     - ff_cold, low power / ff_hot, fast
   * - Gain margin at the rated source / sink current
     - at least 10 dB
     - 13.9 / 15.9 dB
     - ff_cold, fast
   * - Output noise density at 1 kHz, 1 nF (small-signal estimate)
     - at most 1000 nV/rtHz
     - 754 nV/rtHz
     - ff_hot, fast
   * - Output noise, 1 Hz to 10 MHz, 1 nF (small-signal estimate)
     - at most 300 uV
     - 243 uV
     - ff_hot, fast
   * - Supply rejection at 1 kHz
     - at least 46 dB
     - 51.2 dB
     - ff_hot, fast, 200 pF
   * - Supply rejection at 100 kHz
     - at least 12 dB
     - 15.3 dB
     - ss_hot, low power, 1 nF
   * - Mean shift under 1 pC kicks every 100 ns
     - within 35 uV
     - -21.9 uV
     - ss_hot, low power, 1 nF
   * - Ripple under the kicks, 1 nF / 200 pF
     - at most 1.3 / 10 mV
     - 0.95 / 8.10 mV
     - ff_cold, fast / ss_cold, fast
   * - Recovery to 0.6 mV after the kicks
     - at most 0.7 us
     - 0.45 us
     - ss_hot, low power, 1 nF

The noise figures are small-signal estimates from ``.noise`` at the operating point. The
rppd resistors make their thermal noise in ``.noise``: a bare rppd and an ordinary resistor
of the same value give the same density at every corner (``rppd_thermal`` reads 1.000).
The kick figures are for charge drawn from the line; kicks that push charge into it were
not run. ``doc/noise_and_supply.rst``, ``doc/load_current.rst`` and
``doc/range_change.rst`` give the per-corner tables.

The supply current above applies with ``range`` static. On a change of ``range`` the three
fast-speed units fade in or out with a 7.5 us time constant (6.1 to 9.1 us over the
passives' corners, from the rppd and cap_cmim values, ``doc/range_change.rst``), so ``range`` must be changed while the converter is idle, and the line
is back within 0.1 % within 20 us. After a 1 us supply ramp the output overshoots to 0.78
to 1.02 V (ff_cold highest) within 4 us before it settles (startup bench, same run). No row
bounds this overshoot, and the converter sees it only during power-up.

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
     - 0.932 / 0.931
     - 0.866 / 0.912
     - 1.404 / 1.476
   * - ss_cold
     - 0.716 / 0.715
     - 1.034 / 1.047
     - 2.072 / 2.090
   * - ss_hot
     - 0.653 / 0.651
     - 1.054 / 1.048
     - 1.652 / 1.642
   * - ff_cold
     - 1.354 / 1.355
     - 0.686 / 0.677
     - 1.148 / 1.320
   * - ff_hot
     - 1.130 / 1.124
     - 0.878 / 0.874
     - 1.108 / 1.285

Long records
------------

``make model-records`` (model, fast speed, parameters from the model bench at each corner
of the same version) gives the margins over 61 loads from 100 pF to 5 nF and the settling
of steps from 1 mV to 100 mV at 1 nF.

.. list-table:: Margins over the load (model)
   :header-rows: 1

   * - Corner
     - Least phase margin, 200 pF to 1 nF
     - Least gain margin, 200 pF to 1 nF
     - Phase margin falls below 45 deg above
     - Least phase margin, 100 pF to 5 nF
   * - tt
     - 70.1 deg
     - 18.9 dB
     - 3.61 nF
     - 39.1 deg
   * - ss_cold
     - 73.9 deg
     - 17.2 dB
     - 4.68 nF
     - 43.4 deg
   * - ss_hot
     - 72.0 deg
     - 19.3 dB
     - 4.39 nF
     - 41.6 deg
   * - ff_cold
     - 67.6 deg
     - 18.5 dB
     - 3.17 nF
     - 36.3 deg
   * - ff_hot
     - 66.0 deg
     - 18.9 dB
     - 2.97 nF
     - 35.8 deg

The phase margin misses 45 degrees above 3 to 4.7 nF at every corner, outside the
specified load range, and stays above 35 degrees up to 5 nF. The model reads the
least phase margin of 200 pF to 1 nF 2 degrees above the transistors (66.0 against
64.0 degrees at ff_hot).

.. list-table:: Settling to 0.1 % against step size, 1 nF, rising / falling (model, us)
   :header-rows: 1

   * - Corner
     - 1 mV
     - 10 mV
     - 20 mV
     - 50 mV
     - 100 mV
   * - tt
     - 0.69 / 0.81
     - 0.68 / 0.81
     - 0.69 / 0.82
     - 0.87 / 0.93
     - 0.87 / 1.40
   * - ss_cold
     - 0.95 / 1.02
     - 0.98 / 1.07
     - 1.08 / 1.14
     - 1.08 / 1.44
     - 1.03 / 2.07
   * - ss_hot
     - 1.04 / 1.33
     - 1.03 / 1.33
     - 1.04 / 1.34
     - 1.07 / 1.39
     - 1.05 / 1.65
   * - ff_cold
     - 0.62 / 0.67
     - 0.60 / 0.68
     - 0.66 / 0.70
     - 0.69 / 0.87
     - 0.69 / 1.15
   * - ff_hot
     - 0.84 / 0.81
     - 0.84 / 0.83
     - 0.84 / 0.85
     - 0.87 / 0.91
     - 0.88 / 1.11

Small steps settle linearly. Above about 20 mV the falling step slews on the output
stage's sink current (117 to 287 uA with V1 at the top of its swing, from the model bench's
block runs in the same run) and overshoots while V1 returns, so it takes up to twice as
long as the rising one.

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

Start-up with 1 us and 1 ms supply ramps at tt, fast speed (startup bench).

.. image:: offset.png

Offset of the 30 mismatch samples at both slow corners, three inputs each (track bench,
``mc_offset``).

.. image:: amp_core_layout.png

The drawn core (``make layout``).

Open items
----------

``signoff/pending`` holds the items that are not met, each with its reason: LU.b is
measured by the project's own ``layout/lub.py`` (8.78 um against 20 um), because signoff
cannot run a measurement of the GDS as a bench and the kit's deck is weaker than the rule,
and the stage-1 headroom row misses at two crossings outside the specification's corners
(-11.0 mV at ss, 85 C, best-case passives, and -8.9 mV at ff, 1.32 V, 85 C, worst-case
passives) while every loop margin holds there. The offset is untrimmed.
