Design review
=============

The plan of refbuf was broken against the specification by hand analysis before any
simulation (R1 to R6), and a second reading of the plan added two cases on the
verification (V1 and V2). A review of the first circuit, by reading its netlists, decks
and runs and by short runs on copies of the schematic, added C1 to C12, and the work on
the model, the range change and the load added C13 and C14. A review of the finished
circuit, read as a converter team would read it, added D1 to D6, and a review of the plan
beyond the specification added B1. A review of the steadier line added E1 to E4, and a
review of the plan for supply dips and power-down added P1 to P5, and a run of the
supply supervisor at the crossings added X1. Each entry gives the case
that fails, how serious it is, what the design or the benches do about it and which run
shows it. Figures come from
the CI run recorded in the README (extracted core, schematic bias blocks), unless another
run is named.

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
     - Mirror xm3/xm4 at 128u/1u in 4u fingers in weak inversion, a moderate-inversion
       pair, vcn from a flipped-follower replica and vcp from iref times a resistor plus
       a diode. Each device is judged against its own saturation voltage (see C8).
     - ``headroom`` row at every corner (least margin 4.73 mV, ss_hot); ``a0`` row;
       ``func``; the crossings (``make crossings``), where one case misses and is
       listed in ``signoff/pending``.
     - fixed at the five corners
   * - R2
     - Scaling every stage-1 current by four in low-power speed drops gmC/gm1 to about
       1.6, which caps the gain margin near 10 dB.
     - serious
     - A bleed of 4.7 uA a side, constant in both speeds, is sunk at b and f, so the
       cascodes keep their current while the tail switches. gmC/gm1 is 9.4 fast and
       19 low-power at tt (headroom bench, an earlier version); the ``gmc_ratio`` row reads
       at least 4.26 in the CI run.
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
     - The model bench prints ``gbw_err_pct`` and ``ts_err_pct`` as absolute errors.
     - ``tests/test_model.py`` (5 % low and 5 % high both read 5, 20 % off reads 20; the
       worse of two operating points in both orders); ``model_gbw`` and ``model_settle``
       at every corner.
     - fixed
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
     - The ``kick`` bench kicks the closed loop with a 20 uA, 50 ns current pulse
       (1 pC) and steps a 2 uA load current on and off. The kick alone missed a
       ringing local loop (C5), so the load step judges damping.
     - Rows ``ring`` and ``overshoot`` at both speeds, 200 pF, 470 pF and 1 nF, both
       input levels, every corner; ``tests/test_loopgain.py``, ``tests/test_damping.py``.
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
   * - C1
     - Offset under mismatch missed at fast speed: sigma 5.9 mV at ss_hot, 6 of 180
       errors outside 10 mV, because gm3 was about 10 gm1 and the bleed about 3 gm1.
     - serious
     - Mirror of 128 um2 a side, bleed scaled with range, pair current doubled. The
       offset budget in the design notes lies within 4 % of the 30-sample sigma of the
       extracted core.
     - ``mc_offset``: sigma 1.85 mV (ss_cold) and 2.08 mV (ss_hot), worst -4.68 mV.
     - fixed
   * - C2
     - Low-power offset twice as bad and no row on it (sigma 11.9 mV at ss_cold).
     - serious
     - Every stage-1 current, the bleed included, scales with range.
     - Row ``mc_offset_lp`` (``offset`` bench, 30 samples, ss_cold and ss_hot): sigma
       1.54 and 1.69 mV, worst -3.75 mV.
     - fixed
   * - C3
     - The vcn follower ran on a difference of currents and starved (5 nA for one
       seed at ss_cold, low power).
     - serious
     - Flipped voltage follower: the follower has its own source, a shunt takes the
       string current.
     - Follower current 103 nA or more in 30 samples at ss_cold, low power, and vcn
       tracking, in the design notes (scratch run); ``headroom`` and ``a0`` rows.
     - fixed
   * - C4
     - HCFC ratio off: gm6/gm8 0.76 to 0.88 with CC1 = CC2.
     - moderate
     - CC1 six and CC2 seven equal units.
     - Row ``hcfc_ratio`` (0.8 to 1.25) from node voltages: 0.957 to 1.152.
     - fixed
   * - C5
     - The ``ring`` row could not fail on a lightly damped loop.
     - serious
     - Load-step bench; the step found a local loop ringing at 200 pF, low power
       (33 % overshoot on the extracted core), damped by 0.39 pF from out to V1.
     - Row ``overshoot`` (at most 25 %): worst 2.9 %.
     - fixed
   * - C6
     - Device probes into the core fail after extraction.
     - serious
     - Replicas driven by node voltages for vdss; AC node voltages for gmC/gm1 and the
       HCFC ratio.
     - Every own row of amp_core runs on the extracted core in CI.
     - fixed
   * - C7
     - Gain-bandwidth margin 10 % at ss_hot.
     - moderate
     - Pair current doubled, CC from units sized for 0.65 MHz at the worst corner, later
       enlarged to 14.5 um units for the step's damping (design notes).
     - ``gbw_fast``: 0.602 MHz (ss_hot); ``gbw_lp``: 0.284 MHz.
     - fixed
   * - C8
     - Headroom judged against four thermal voltages.
     - moderate
     - Each device against its own vdss from the kit's model; loop gain at 10 Hz.
     - Rows ``headroom`` (4.73 mV at ss_hot) and ``a0`` (81.5 dB at ss_hot).
     - fixed at the five corners, open at one crossing
   * - C9
     - The kit deck's LU.b is weaker than the rule.
     - moderate
     - ``layout/lub.py`` measures every part of every N+ area (8.78 um on the core).
     - Row ``lub_amp_core`` in ``signoff run signoff/refbuf.toml``, ``tests/test_lub.py``;
       the ``tool:`` row on the kit deck in ``signoff/pending``.
     - measured by our own row; the deck's weakness stays listed
   * - C10
     - A range change moves the line by 30 to 50 mV.
     - moderate
     - An RC of 7.5 us on the range switch's gate fades the three fast-speed units in and
       out (``doc/range_change.rst``). The datasheet says that ``range`` is changed while
       the converter is idle.
     - ``range_peak`` (within 5 mV) and ``range_recover`` (0.6 mV within 20 us), both
       directions, 200 pF and 1 nF, every corner; ``tests/test_range.py``.
     - fixed
   * - C11
     - Little DC sink current at low power.
     - moderate
     - The transient ``load`` bench reads the 1 mV points at 63 uA (low power) and
       117 uA (fast) of sink at ss_cold, above the earlier operating-point figures. A SAR
       reference draws current on average, so the line is rated at 80/50 uA source/sink
       fast and 50/25 uA at low power, half the least 1 mV point, with no change to the
       output stage (``doc/load_current.rst``). The CI run reads 64 and 119 uA.
     - ``load_source_*``, ``load_sink_*`` (twice the rating), and error, phase and gain
       margin at the rated currents, every corner; ``tests/test_load.py``.
     - fixed by rating
   * - C12
     - CI time: the kick ran with every mismatch sample of ``stab``.
     - minor
     - The kick and the load step are a bench of their own; ``mc_pm`` runs the AC
       sweep only.
     - CI wall time in the README.
     - fixed
   * - C13
     - The model, with every capacitance between nodes taken from the netlist, read 4 to 5
       degrees less phase margin than the transistors and missed the settling time by up
       to 17.8 % (ff_cold).
     - moderate
     - The admittances from V1 into e and f, through the cascodes' own capacitances, are
       read from the block run; settling is run on the nodal equations with measured
       large-signal curves (design notes, The Python model).
     - ``model_gbw`` and ``model_settle`` at every corner; ``tests/test_model.py``.
     - fixed
   * - C14
     - A SAR converter kicks the line with about 1 pC per bit trial; nothing showed the
       line's ripple, droop and recovery, its noise or its supply rejection.
     - moderate
     - ``burst``, ``noise``, ``psrr`` and ``rppd_noise`` benches with rows of our own
       (``doc/noise_and_supply.rst``).
     - ``burst_*``, ``noise_*``, ``psrr_*``, ``rppd_thermal`` at every corner;
       ``tests/test_burst.py``, ``tests/test_noise.py``.
     - fixed
   * - D1
     - Supply rejection collapsed near the unity-gain frequency: -1.1 dB at 5.0 MHz
       (ss_cold, low power, 200 pF) and 3 to 5 dB near 1 to 2 MHz at 1 nF; a 20 mV supply
       step with 100 ns edges moved the line by -8.4 and +8.9 mV (tt, fast, 1 nF) and by
       14 mV (ss_cold, low power, 200 pF), extracted core.
     - serious
     - vcp held to vss above 0.1 MHz by an RC in bias_dist, 0.8 pF from vdd into f, a
       cascoded beta multiplier, a larger vcn bypass and a switched RC that damps the
       output stage's local loop at low power (design notes, A steadier line). Worst PSRR
       from 100 kHz to 100 MHz now 19.5 dB at 1 nF (ff_hot, fast) and 10.2 dB at 200 pF
       (ss_cold, low power, near 4 MHz); the 20 mV step moves the line by at most 1.50 mV
       at 1 nF and 2.74 mV at 200 pF (ss_cold, low power), back within 0.6 mV in 2.47 us.
     - Rows ``psrr_worst_1n`` (at least 18 dB), ``psrr_worst_200p`` (at least 10 dB),
       ``supply_step_peak`` (within 3 mV) and ``supply_step_recover`` (at most 3 us), both
       speeds, every corner; ``tests/test_psrr.py``, ``tests/test_supply_step.py``.
     - fixed; 200 pF at low power meets the 10 dB floor with 0.2 dB to spare, not the
       plan's aim of 18 dB
   * - D2
     - The noise rows looked at 1 nF only, and their limit (300 uV) came from the figure,
       not from a converter: 264 uV at 200 pF (ff_hot, fast) was never tabled, and at
       12 bits the line alone costs more than a bit.
     - serious for a 12-bit converter
     - The datasheet states a 10-bit converter with a 1.2 V differential full scale and
       its budget: a quarter of q at a full-scale input, 293 uV. The noise rows run at
       200 pF and 1 nF; ``noise_rms`` is bounded at 290 uV. A quieter stage 1 is later work.
     - ``noise_rms`` (worst 255 uV, ff_hot, fast, 200 pF) and ``noise_1k``, both loads,
       every corner.
     - fixed by stating the resolution
   * - D3
     - Power-up overshoot: with a 1 us supply ramp and the input present, out peaked at
       0.90 V on 1 nF and 1.00 V on 200 pF (tt), and the supply drew about 1.1 mA.
     - moderate
     - A bias-ready hold: bias_dist raises ``ready`` slowly once the master current
       flows, and amp_core holds V1 at vdd until then. It draws 50 to 175 nA once the
       buffer runs. out now peaks at most 12.6 mV above inp (ff_hot, fast, 1 nF, 1 us
       ramp) and 2.56 mV on 200 pF.
     - Rows ``startup_peak`` and ``startup_peak_200p`` (at most 20 mV, 1 us and 1 ms
       ramps, both speeds, every corner); ``startup`` row (12.4 us, ss_cold, low power);
       ``tests/test_startup.py``.
     - fixed
   * - D4
     - ``amp_core:spec:lub`` in ``signoff/pending`` said that signoff could not run the
       LU.b measurement of the GDS as a bench, which held only for configurations of kind
       analog.
     - moderate
     - The measurement runs as the command bench ``lub_amp_core`` of
       ``signoff/refbuf.toml`` (no cell, ``no_corners``), and the pending row is gone.
     - Row ``lub_amp_core`` (at most 20 um): 8.78 um.
     - fixed
   * - D5
     - The crossings record predated the range switch's RC.
     - minor
     - ``make crossings`` rerun on this version (design notes, Crossings).
     - The crossings table in the design notes.
     - fixed
   * - D6
     - The undrawn blocks' area is unknown: the range switch's filter alone was estimated
       at 6500 to 7000 um2 beside the core.
     - moderate
     - Not in this version: bias_ref, bias_dist and the top cell are drawn in a later
       step. The core is drawn with its new devices (146.8 x 115.1 um, 16 900 um2).
     - ``signoff run signoff/amp_core.toml`` (DRC, LVS, area).
     - open, for the step that draws the bias blocks
   * - B1
     - The plan's supply-rejection fix (a capacitor from V1 to vdd) missed the real path:
       CC1's plate e sat at vcp + Vsg6 with vcp derived from vdd, so the open loop passed
       about 0.51 of the supply to the line.
     - serious
     - e made ground-referenced above 0.1 MHz (vcp filtered to vss) and the remaining
       current into V1 returned at f through 0.8 pF from vdd. The HCFC ratio, the pole at
       f and the inner loop's damping were rerun at every corner: the ratio reads 0.957 to
       1.152, the phase margin at least 66.0 deg and the gain margin 16.9 dB, the
       load-step overshoot at most 2.9 %.
     - Rows ``hcfc_ratio``, ``pm``, ``gm``, ``overshoot``, ``ring``, ``psrr_worst_*``,
       ``supply_step_*``, every corner.
     - fixed
   * - E1
     - The hold did not re-arm after a short loss of supply: after 1 us at 0 V, ``ready``
       sat at 0.39 V and the master current was back within 0.2 us, so the hold let go
       before the cascode gates were back (+112 mV, ss_cold, fast, 1 nF).
     - serious
     - 0.1 pF from vdd kicks ``starved`` high while the supply returns, which clears
       ``ready``; ``ready`` then rises from vss at the cascode gate's own rate. Both output
       devices are held (xh2 on V2).
     - ``dip_peak`` (dips 1 and 2, at most 20 mV) and ``dip_recover`` (at most 20 us),
       both speeds, 200 pF and 1 nF, every corner; ``tests/test_dip.py``.
     - fixed
   * - E2
     - A dip to 0.7 V was never seen: the master current kept running, the filtered vcp cut
       the PMOS cascodes off and the output PMOS drove the line towards the supply (+100 mV
       during the dip, tt, fast, 1 nF).
     - serious
     - A supply supervisor clears ``ready`` below its threshold, once armed, and a
       comparator pulls vcp down to within about 40 mV of vcpd on a falling supply. The
       threshold is referred to inp (see X1).
     - ``dip_peak`` (dips 3 and 5), ``dip_recover``, every corner; ``psrr_worst_*`` and
       ``supply_step_*`` still met.
     - fixed
   * - E3
     - amp_core's area had grown to 16 900 um2 against an aim of 12 000 um2, and the range
       switch's filter in bias_dist is not drawn.
     - moderate
     - Not in this step. The core gains xh2 and one track (16 985 um2), and then the
       power-down switch and the wake assist (18 179 um2); the bias blocks are drawn in a
       later step.
     - Area in ``signoff run signoff/amp_core.toml``.
     - open, for the step that draws the bias blocks
   * - E4
     - The model's settling agreement fell to 11.4 % at ss_hot once the supply
       cancellation, the vcp filter and the damping were in.
     - moderate
     - The model holds vcp and vcn as nodes of their own, with the cascodes' and the
       replica's large-signal curves (design notes, The Python model).
     - ``model_settle`` and ``model_gbw`` at every corner.
     - fixed
   * - P1
     - A step from 1.32 to 1.08 V inside the operating range left vcp 0.24 V high behind its
       filter, the PMOS cascodes stopped and the line rose +481 mV (ss_cold).
     - serious
     - The vcp clamp (E2). The step back up, and the return from a dip to 1.0 V, still move
       the line by up to 38.1 and 54.2 mV: that is the buffer's supply rejection at 1 to 5 MHz,
       and three attempts on it are recorded in the design notes.
     - ``step_peak_fall`` (met); ``step_peak_rise`` and ``dip_peak_1v`` stand in
       ``signoff/pending`` with their figures.
     - fixed for the falling step, open for the rising one
   * - P2
     - Pulling vcp to vdd in power-down wrecks the wake: vcp returns through its 1.5 us
       filter after the release, the PMOS cascodes stay off and the line rises +600 mV (tt,
       fast, 1 nF, in an emulation with ideal switches).
     - serious
     - A transmission gate in the filter opens in power-down, so vcp keeps its charge; vcp
       pulled to vss instead cost 7.8 us of wake (design notes, Power-down). vcn keeps its
       charge too (xvh).
     - ``wake_peak``, ``wake_fall``, ``wake_time_held`` and ``wake_time_discharged``
       (power_down bench), both speeds, 200 pF and 1 nF, every corner.
     - fixed; a ``pd`` raised during a supply dip leaves vcp low (53.4 mV, scratch run), stated
       in the datasheet
   * - P3
     - Releasing both output holds together let the output NMOS sink while the PMOS was
       still held (167 mV lost at tt, low power, 200 pF, in an emulation). Released a
       microsecond apart, a held line still lost 125 mV (tt, fast, 200 pF, power_down bench,
       schematic): V1 sat at vdd and the output NMOS came in at four times its idle current.
     - serious
     - ``hold2`` holds V2 at vss until after V1 is released, and the wake assist in amp_core
       keeps the output PMOS at about 0.8 of the NMOS current while ``assist`` is high.
     - ``wake_fall`` (power_down bench, every corner); ``dip_below_mv`` printed by the dip
       bench; ``dip_peak`` and ``dip_recover``.
     - fixed
   * - P4
     - The held line does not keep its charge: the output NMOS leaks 245 nA at ff_hot with
       its gate at vss, so 200 pF loses about 1.1 mV/us.
     - serious
     - No stacked device (its drop would cost the sink and headroom rows). The datasheet
       gives the sleep time for which the line stays within 5 mV, and the wake is shown from
       a line at 0.5 V and at 0 V.
     - ``pdcase`` 2 and 3 of the power_down bench, every corner; ``pd_droop_mv`` printed.
     - stated
   * - P5
     - With ``start`` clamped low the start-up pull-up keeps conducting, about 270 nA at tt.
     - moderate
     - The pull-up's gate is ``pd``, so the start-up path is switched off; pgate is pulled to
       vdd so that the reference's PMOS copies do not multiply the NMOS units' leakage. The
       largest remaining leakers are named in the design notes.
     - ``pd_current`` (at most 1 uA, every corner); the ``startup_on`` fault, which leaves
       the start-up circuit as it was, fails that row.
     - fixed
   * - X1
     - Armed, the supervisor tripped at 1.087 V (ss, 85 C, best-case passives), leaving the
       line undriven at 1.08 V.
     - serious
     - Threshold referred to inp through a follower.
     - ``supervisor_*`` rows; ``low_supply`` at the crossings.
     - fixed
