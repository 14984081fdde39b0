Design review
=============

The plan of refbuf was broken against the specification by hand analysis before any
simulation (R1 to R6), and a second reading of the plan added two cases on the
verification (V1 and V2). Each entry gives the case that fails, how serious it is,
what the design or the benches do about it and which run shows it. Figures come from
the schematic, in the CI run recorded in the README, unless another run is named.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 22 8

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
     - Status
   * - R1
     - A strong-inversion PMOS mirror drops the diode node d so low that M1 enters
       triode at inp 0.65 V and ss_hot, and leaves too little room above V1 for M4
       and M6 at ff_hot.
     - serious
     - Mirror M3/M4 at 40u/1u in weak inversion (gm/Id near 21 at tt, from the
       operating-point run in the design notes), vcn from a replica of the input
       stack so that b and f follow inp, vcp from a low-voltage cascode branch. The
       margin still misses 50 mV at ss_cold, ss_hot and ff_hot (see
       ``signoff/pending``), and the weak-inversion mirror costs offset.
     - ``headroom`` bench, rows ``headroom`` and ``gmc_ratio`` at every corner;
       ``track`` rows ``func_tt``, ``func`` and ``mc_offset``. The crossing run at
       ff, 1.08 V, 85 C has not been made yet.
     - open
   * - R2
     - Scaling every stage-1 current by four in low-power speed drops gmC/gm1 to about
       1.6, which caps the gain margin near 10 dB.
     - serious
     - A bleed of 4.7 uA a side, constant in both speeds, is sunk at b and f, so the
       cascodes keep their current while the tail switches. gmC/gm1 is 9.4 fast and
       19 low-power at tt, and at least 8.9 at every corner (headroom bench).
     - ``headroom`` prints gm1, gmC1 and gmC2 at both speeds (row ``gmc_ratio``,
       at least 2.5); ``stab`` rows ``pm`` and ``gm`` at both speeds and all loads.
     - fixed
   * - R3
     - The loop phase never crosses -180 degrees (or only through parasitic poles),
       and ngspice wraps the phase, so a plain ``meas`` of the gain margin finds
       nothing.
     - serious
     - ``benches/loopgain.py`` unwraps the phase of the 10 Hz to 10 GHz sweep and
       takes the gain margin at the first -180 degree crossing above the unity-gain
       frequency, or at the phase minimum above it where there is no crossing.
     - ``tests/test_loopgain.py`` (known crossing, no crossing, wrapped phase, two
       crossings, missing and garbled files); ``stab`` at 200 pF at both speeds.
     - fixed
   * - R4
     - With a 1 ms ramp the loop is ready before the ramp ends, so a plain time after
       the ramp is negative, and a 1 mV band around inp fails on any systematic
       error.
     - serious
     - ``benches/startup.py`` reports the time after the ramp end at which out last
       leaves a 1 mV band around its own final value, floored at 0.
     - ``tests/test_startup.py`` (ready before the ramp reads 0, 10 us after reads
       10, never ready fails); ``startup`` at 1 us and 1 ms, both speeds, every
       corner.
     - fixed
   * - R5
     - A signed model error of -5 % fails a lone maximum of 15 % by its sign.
     - minor
     - The model bench is to print absolute errors.
     - Not built yet; listed in ``signoff/pending`` under ``model``.
     - not built
   * - R6
     - The locked rows ask for 379 runs, not about 300, and the 1 ms start-up runs
       are the longest.
     - minor
     - CI time and its slowest run are recorded.
     - The README records the wall time and the slowest bench of the last whole CI
       run.
     - fixed
   * - V1
     - At 200 pF in fast speed the inner loop through CC1 and CC2 can oscillate while
       the loop gain broken at fb still shows a healthy phase margin, because a
       right-half-plane pole pair makes the phase rise instead of crossing -180
       degrees. No transient ran below 1 nF.
     - serious
     - ``stab`` also runs the closed loop and kicks the output with a 20 uA, 50 ns
       current pulse (1 pC). ``loopgain.py --ring`` prints the largest deviation in
       the last quarter of the record over the largest deviation after the kick.
       Our core has an output transconductance near 1.9 mS and CC of 1.25 pF each,
       not the plan's 12.7 mS and 3 pF, and the ratio stays below 1e-6 at every corner.
     - Row ``ring`` (at most 0.1) at both speeds, 200 pF, 470 pF and 1 nF, both
       input levels, every corner; ``tests/test_loopgain.py`` (decaying, sustained
       and flat rings, missing record).
     - fixed
   * - V2
     - A reference that never starts leaves out flat, and a flat output never leaves
       its own 1 mV band, so ``t_ready_us`` reads 0 and passes.
     - serious
     - ``startup`` begins from the unpowered state (supply ramp from 0 V, ``uic``).
       ``startup.py`` fails the run unless out ends within 10 mV of inp and iref ends
       at 2 uA or more, and prints both figures. The reference has its own bench
       from the zero-current state.
     - Rows ``startup_err`` and ``startup_iref`` at both ramps and speeds, every
       corner; rows ``ref_start`` and ``ref_current`` on ``bias_ref``; fault
       ``startup_open``; ``tests/test_startup.py`` (buffer not started, reference
       not started).
     - fixed
