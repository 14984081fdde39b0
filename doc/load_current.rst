Load current of the line
========================

The output stage sources through xmop, whose gate V1 can swing far down, and sinks
through xmon, whose gate V2 is held by the V2 source (xm13, xm14) and the diode xm12. At no
load xm9 carries about a twelfth of the output PMOS current, which the mirror xm10, xm11 takes from
V2, so the idle output current is 20 Is / (1 + 20/12) = 7.5 Is, with Is the V2 source current.
xmon can sink at most 20 Is (its ratio to xm12), about 2.7 times the idle current. When the
buffer sources about 1.6 times the idle current, xm11 takes all of Is and xmon turns off, and
from there the PMOS alone carries the load, limited only by the swing of V1.

Measurement
-----------

The tables below are from ``signoff sim`` runs of the ``load`` and ``loadstab`` benches made
before the range switch's RC went into bias_dist and before the bias retune and the supply
and power-up changes of the current version; they were not rerun. The worst figures of the
current CI run are in the README and the datasheet (for example 118 and 64 uA of sink at
ss_cold, and 49.2 degrees at the rated source current at ff_cold, fast, 1 nF).

The ``load`` bench holds two buffers at 1 nF, one sourcing and one sinking. Each load is a
current source at the load node, behind the 0.2 ohm wire, that rises in 20 us to 1/400 of its
end and then exponentially to 4 mA (source) or 0.5 mA (sink) at 2.02 ms. ``load.py`` reads the
output current at which the line has first moved 1 mV from its mean before the ramp. We use a
transient rather than an operating-point sweep because ngspice can silently replace a failed
operating point by a transient one. The ramp still leaves an error of L di/dt, where L is the
closed loop's output inductance. With a 1 ms span the readings were 1.1 to 2.5 % lower than
with this 2 ms span (ss_hot and ff_cold, both speeds, inp 0.6 V), so the figures read low by
about that much.

.. list-table:: Current at which the line moves 1 mV, uA (load bench, extracted core, worse of inp 0.55 and 0.65 V)
   :header-rows: 1

   * - Corner
     - Source, fast
     - Source, low power
     - Sink, fast
     - Sink, low power
   * - tt
     - 601
     - 458
     - 189
     - 98
   * - ss_cold
     - 409
     - 323
     - 117
     - 63
   * - ss_hot
     - 198
     - 126
     - 159
     - 84
   * - ff_cold
     - 1525
     - 1385
     - 213
     - 109
   * - ff_hot
     - 772
     - 612
     - 223
     - 129

The source points are lowest at inp 0.65 V and the sink points at 0.55 V. On the schematic
the ss_cold points agree with the extracted core within 6 % (source) and 0.1 % (sink).

Ratings
-------

A SAR converter draws from its reference, in each conversion, a charge of at most about
C_DAC V_REF, so its mean current is at most about C_DAC V_REF f_S. Within a conversion the
DAC also returns charge to the line, but the decoupling capacitor takes these kicks and the
buffer sees their mean over its loop time constant, which is a source current. The sink
rating covers a DC current pushed into the line by other circuits and the slow part of the
kicks. We rate each current at no more than half of the least 1 mV point over the corners:

.. list-table::
   :header-rows: 1

   * - Speed
     - Rated source current
     - Rated sink current
     - SAR covered at V_REF = 0.6 V
   * - Fast
     - 80 uA
     - 50 uA
     - C_DAC f_S up to 133 pF MHz (for example 4 pF at 33 MS/s)
   * - Low power
     - 50 uA
     - 25 uA
     - C_DAC f_S up to 83 pF MHz (for example 8 pF at 10 MS/s)

The rows ``load_source_fast``, ``load_source_lp``, ``load_sink_fast`` and ``load_sink_lp``
hold each 1 mV point to at least twice its rating. The ratings are set in
``benches/loadstab.sp``, which applies them as a DC load to a closed-loop copy (for the
error, read after a 60 us transient from the operating point) and to the loop broken at
``fb`` as in ``stab``, whose sweep ``loopgain.py`` reads.

.. list-table:: At the rated current, 200 pF and 1 nF, inp 0.55 and 0.65 V (loadstab bench, extracted core)
   :header-rows: 1

   * - Row
     - Worst figure
     - Where
     - Limit
   * - load_err_source
     - -1.78 mV
     - ff_hot, fast
     - within 10 mV
   * - load_err_sink
     - -1.63 mV
     - ff_hot, fast
     - within 10 mV
   * - load_pm_source
     - 53.7 deg
     - ff_cold, low power, 1 nF
     - at least 45 deg
   * - load_pm_sink
     - 61.3 deg
     - ff_hot, fast, 1 nF
     - at least 45 deg
   * - load_gm_source
     - 13.9 dB
     - ff_cold, fast, 1 nF
     - at least 10 dB
   * - load_gm_sink
     - 15.9 dB
     - ff_cold, fast, 1 nF
     - at least 10 dB

In the sweep below, the error moves by at most 0.17 mV between a quarter of the rating and
the rating (ss_hot, low power, sourcing).

Phase margin between no load and twice the rating
-------------------------------------------------

The phase margin falls where xmon turns off and then recovers slowly as the source current
grows. A scratch copy of the loadstab deck with a scale on the load ran at 1 nF and inp
0.65 V on the extracted core, in both speeds: 0.25, 0.5, 0.75 and 1.5 times the rating at
ff_cold, ff_hot and ss_hot (source) and at ss_cold and ff_hot (sink), 2 and 3 times at
ff_cold, ss_cold and ss_hot (both), and steps of 0.03 to 0.05 around the turn-off of xmon at
ff_cold (source). At three
times the sink rating at ss_cold the line had collapsed, so that loop has no margin to read.
The least of the swept points:

.. list-table::
   :header-rows: 1

   * - Case
     - Least phase margin
     - At
   * - Source, low power, ff_cold
     - 53.7 deg
     - 49.5 uA, just past the turn-off of xmon
   * - Source, fast, ff_cold
     - 48.1 deg
     - 108 uA (1.35 times the rating)
   * - Source, low power, ss_hot
     - 60.7 deg
     - 37.5 uA
   * - Sink, fast, ss_cold
     - 47.7 deg
     - 100 uA (twice the rating)
   * - Sink, fast, ss_hot
     - 39.1 deg
     - 150 uA (three times the rating)

Below the rating no swept point lies under 53.7 deg or more than 1.7 deg under the figure
at the rated current of its corner. The margin falls under 45 deg only when the sink current
exceeds twice its rating, close to where the line moves 1 mV.

The sink side serves a reference line, whose mean current is sourced. Where the buffer
holds a common-mode line instead, the mean current can take either sign, and the sink
rating is the one that binds. A larger sink current would need a larger V2 source with a wider
xm9, which keeps the idle current but costs stage-2 current (not tried). The ``load`` rows have not been
run at the crossings or under mismatch.
