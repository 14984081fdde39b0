# refbuf

refbuf is a unity-gain buffer for IHP SG13G2 that holds the reference or common-mode
line of a SAR converter on 200 pF to 1 nF of decoupling. It copies an input of 0.55 to
0.65 V from a 1.2 V supply (1.08 to 1.32 V, -40 to 85 C) with sg13_lv devices only. The
amplifier has three stages with hybrid cascode feedforward compensation (HCFC): the
compensation is split into CC1, from out to the source of the PMOS cascode, and CC2, from
out to the source of the NMOS cascode, with gmC1/CC1 = gmC2/CC2. A static `range` pin
selects fast or low-power speed. The supply's path into the line is cancelled where it
enters, a bias-ready hold keeps the output stage off at power-up, and a supply supervisor,
whose threshold follows the input as the first stage's needs do, holds both output devices
through a supply dip. A static `pd` pin powers the buffer down
and leaves the line on its decoupling capacitor. The circuit is
hand-written SPICE and is simulated in ngspice.

```
             +------------+  iref  +--------------+  vtail vbleed   +-------------------------------+
 vdd, vss -->| bias_ref   |------->| bias_dist    |---------------->| amp_core                      |
             | beta mult. |        | 1 or 4 units |  vcp vb2        |  pair + cascodes + mirror: V1 |
             | + start-up | range->| of master    |  ready hold2    |  V1 -> stage 2 -> V2          |
             +------------+        | holds, pd    |  assist pdb     |  V1 -> output PMOS (feedfwd)  |--> out
                   ^               +--------------+       inp ----->|  V2 -> output NMOS            |
       pd ---------+-----------------------^              fb  ----->|  CC1: out->e   CC2: out->f    |
                                                                    +-------------------------------+
```

`refbuf` (`cells/refbuf.spice`) is the top cell and only wires the three blocks. The
user ties `fb` to `out` at the decoupling capacitor. amp_core, with CC1 and CC2, is drawn
by `layout/amp_core.py` from the kit's PCells and is simulated extracted; bias_ref and
bias_dist stay schematics.

![amp_core layout](doc/amp_core_layout.png)

## Results

The figures below are from the CI run of this version (`.ci/run` on a clean clone with an empty HOME, 8 cores, 2026-12-26), with amp_core
extracted from its layout (capacitance only) and bias_ref and bias_dist as schematics
with junction areas and estimated wire loads. Each row gives its worst figure over the
five corners (tt; ss at 1.08 V, -40 and 85 C; ff at 1.32 V, -40 and 85 C) and the corner
where it occurs. The limits are the specification's, except in the rows marked own.

| Row | Condition | Worst figure | Where | Limit | Bench |
|---|---|---|---|---|---|
| Tracking error (func_tt) | 0.55, 0.60, 0.65 V, both speeds | -0.36 mV | tt, fast | within 10 mV | track |
| Tracking error (func) | same, every corner | -1.40 mV | ff_hot, fast | within 10 mV | track |
| Gain-bandwidth, fast | 1 nF, inp 0.55 and 0.65 V | 0.601 MHz | ss_hot | at least 0.5 MHz | stab |
| Gain-bandwidth, low power | 1 nF | 0.284 MHz | ss_hot | at least 0.12 MHz | stab |
| Phase margin | both speeds, 200 pF to 1 nF | 65.1 deg | ff_hot, fast, 1 nF | at least 45 deg | stab |
| Gain margin | both speeds, 200 pF to 1 nF | 16.7 dB | ff_cold, fast, 1 nF | at least 10 dB | stab |
| Phase margin at 3 nF (stretch) | fast | 44.1 deg | ff_hot | at least 30 deg | stab |
| Settling to 0.1 %, rising step | fast, 1 nF | 1.63 us | ss_cold | at most 6 us | settle |
| Settling to 0.1 %, falling step (own) | fast, 1 nF | 2.39 us | ss_cold | at most 6 us | settle |
| Supply current, fast | tt, reference included | 119.9 uA | tt | at most 500 uA | idd |
| Supply current, low power | tt, reference included | 69.3 uA | tt | at most 140 uA | idd |
| Start-up time after the ramp | 1 us and 1 ms ramps, both speeds | 12.3 us | ss_cold, low power, 1 us | at most 50 us | startup |
| Phase margin under mismatch | 30 samples, fast, 1 nF | 68.9 deg | ss_hot | at least 40 deg | stab |
| Offset under mismatch | 30 samples, fast, 1 nF | -4.65 mV (sigma 2.45 mV) | ss_hot | within 10 mV | track |
| Model gain-bandwidth against the transistors | fast, 1 nF | 0.75 % | ff_hot | at most 15 % | model |
| Model settling time against the transistors | rising 0.1 V step, fast, 1 nF | 12.5 % | tt | at most 15 % | model |
| Offset under mismatch, low power (own) | 30 samples | -3.72 mV (sigma 2.03 mV) | ss_hot | within 10 mV | offset |
| Load-step overshoot (own) | both speeds, 200 pF to 1 nF | 3.6 % | ff_hot, fast, 1 nF | at most 25 % | loadstep |
| Ringing after a 1 pC kick (own) | same | 2.2e-5 | tt, low power, 1 nF | at most 0.1 | kick |
| Loop gain at 10 Hz (own) | same | 81.8 dB | ss_hot | at least 75 dB | stab |
| Stage-1 margin above each device's vdss (own) | both speeds, inp 0.55 and 0.65 V | 4.78 mV | ss_hot | at least 0 mV | headroom |
| gmC over gm1 (own) | same | 4.26 | ss_cold, low power | at least 2.5 | hcfc |
| (gmC1/CC1)/(gmC2/CC2) (own) | same | 0.936 to 1.147 | ff_cold, ss_cold | 0.8 to 1.25 | hcfc |
| Reference current (own) | bias_ref alone | 2.85 to 5.81 uA | ss_cold, ff_hot | 2 to 10 uA | bias_ref |
| amp_core alone, output minus input (own) | fast-speed bias from the bench | -0.91 mV | ff_hot | within 10 mV | core |
| Excursion on a range change (own) | both directions, 200 pF and 1 nF | -4.32 mV | ff_hot, 1 nF | within 5 mV | range |
| Recovery to 0.6 mV after a range change (own) | same | 14.7 us | ss_hot, 200 pF | at most 20 us | range |
| DC source current for a 1 mV move (own) | fast / low power | 202 / 131 uA | ss_hot | at least 160 / 100 uA | load |
| DC sink current for a 1 mV move (own) | fast / low power | 118 / 64 uA | ss_cold | at least 100 / 50 uA | load |
| Error at the rated source / sink current (own) | 80/50 uA fast, 50/25 uA low power | -1.50 / -1.32 mV | ff_hot, fast, 1 nF | within 10 mV | loadstab |
| Phase margin at the rated current (own) | source / sink | 49.2 / 61.8 deg | ff_cold / ff_hot, fast, 1 nF | at least 45 deg | loadstab |
| Gain margin at the rated current (own) | source / sink | 17.5 / 16.9 dB | tt / ff_cold, fast, 1 nF | at least 10 dB | loadstab |
| Output noise at 1 kHz (own) | 200 pF and 1 nF, small-signal estimate | 724 nV/rtHz | ff_hot, fast | at most 1000 nV/rtHz | noise |
| Output noise, 1 Hz to 10 MHz (own) | same; a 10-bit budget (datasheet) | 257 uV | ff_hot, fast, 200 pF | at most 290 uV | noise |
| Supply rejection at 1 kHz / 100 kHz (own) | both speeds, 200 pF and 1 nF | 57.9 / 24.0 dB | ss_hot, low power | at least 46 / 12 dB | psrr |
| Least supply rejection, 100 kHz to 100 MHz, 1 nF (own) | both speeds | 20.7 dB at 1.9 MHz | ff_hot, fast | at least 18 dB | psrr |
| Least supply rejection, 100 kHz to 100 MHz, 200 pF (own) | both speeds | 10.09 dB at 4.2 MHz | ss_cold, low power | at least 10 dB | psrr |
| Line's move on a 20 mV supply step, 100 ns edges (own) | up and down, both speeds, 200 pF and 1 nF | 2.57 mV | ss_cold, low power, 200 pF | within 3 mV | supply_step |
| Recovery to 0.6 mV after the supply step (own) | same | 2.43 us | ss_hot, low power | at most 3 us | supply_step |
| Peak of out above inp at power-up, 1 nF (own) | 1 us and 1 ms ramps, both speeds | 15.8 mV | ss_hot, low power, 1 us | at most 20 mV | startup |
| Peak of out above inp at power-up, 200 pF (own) | same | 5.39 mV | ss_cold, low power, 1 us | at most 20 mV | startup |
| Mean shift under 1 pC kicks every 100 ns (own) | both speeds, 200 pF and 1 nF | -21.4 uV | ss_hot, low power, 1 nF | within 35 uV | burst |
| Ripple under the kicks (own) | 1 nF / 200 pF | 0.94 / 8.22 mV | ff_cold / ss_cold, fast | at most 1.3 / 10 mV | burst |
| Recovery after the kicks (own) | 200 pF and 1 nF | 0.699 us | ss_hot, low power, 1 nF | at most 0.7 us | burst |
| rppd noise over an ordinary resistor's (own) | bare resistors | 1.000 | every corner | 0.9 to 1.1 | rppd_noise |
| LU.b, largest distance to a tie (own) | drawn core | 8.78 um | | at most 20 um | lub_amp_core |
| Peak above the line's level, dips to 0 V and 0.7 V (own) | 1 and 20 us at 0 V, 1 and 5 us at 0.7 V, both speeds, 200 pF and 1 nF | 18.3 mV | ff_hot, fast, 1 nF | at most 20 mV | dip |
| Peak above the line's level, dip to 1.0 V for 5 us (own) | same | 54.2 mV, not met | ff_hot, low power, 200 pF | at most 20 mV | dip |
| Peak above the line's level, step 1.32 to 1.08 V (own) | 100 ns and 1 us edges | 6.59 mV | ss_cold, fast, 200 pF | at most 20 mV | dip |
| Peak above the line's level, step 1.08 to 1.32 V (own) | same | 38.1 mV, not met | ss_cold, low power, 200 pF | at most 20 mV | dip |
| Back within 1 mV after the last supply edge (own) | every dip and step | 10.0 us | ss_cold, low power, 200 pF | at most 20 us | dip |
| Supervisor threshold (own) | falling DC sweep, both speeds, inp 0.55 and 0.65 V | 1.020 V | ss_hot, inp 0.65 V | at most 1.08 V | supervisor |
| Supervisor threshold under mismatch (own) | 30 samples, inp 0.65 V | 1.028 V | ss_hot | at most 1.08 V | supervisor |
| Threshold above the buffer's own limit (own) | supply at which the line has moved 1 mV, same | 7.05 mV | ss_cold, low power, inp 0.65 V | at least 0 mV | supervisor |
| Supply current in power-down (own) | last 2 us of 10 us in power-down, both speeds, 200 pF and 1 nF | 0.58 uA (30 nA at tt) | ff_hot | at most 1 uA | power_down |
| Peak of out above inp after the wake (own) | line held, at 0.5 V, at 0 V, after a 100 ns pulse | 22.6 mV, not met | ss_hot, fast, 1 nF, line at 0 V | at most 20 mV | power_down |
| Fall of out below its value at the wake (own) | same | 18.4 mV | ss_cold, low power, 200 pF, line held | at most 20 mV | power_down |
| Wake time to 0.6 mV, line held (own) | both speeds, 200 pF and 1 nF | 9.83 us | ss_cold, low power, 200 pF | at most 10 us | power_down |
| Wake time to 0.6 mV, line at 0.5 V or 0 V (own) | same | 12.6 us | ss_cold, low power, 200 pF | at most 50 us | power_down |

amp_core (148.6 x 122.3 um, 18 179 um2) passes the kit's DRC deck with no error and matches
its schematic in LVS (`signoff run signoff/amp_core.toml`, SIGNOFF PASS). `signoff run
signoff/refbuf.toml` ends in SIGNOFF OPEN: every row of the specification is met, and every
row of our own except three, which stand in `signoff/pending` with their figures and
attempts: the line's peak on a supply that rises 0.24 V in 100 ns (38.1 mV) and on the
return from a dip to 1.0 V (54.2 mV), both against 20 mV, which are the buffer's supply
rejection at 1 to 5 MHz (design notes, Supply dips and supply steps), and the wake from
power-down with the line at 0 V, which rises 22.6 mV above the input at ss_hot, fast, 1 nF
(design notes, Power-down). `signoff/pending` also holds the `tool:` row on the kit deck's
LU.b, which is weaker than the rule (the own row `lub_amp_core` measures it), and the
headroom row at one crossing outside the lock's corners (design notes, Crossings).

For a chip team: the line tolerates a supply ripple of up to 6.5 mV (1 nF) or 1.9 mV
(200 pF) at any frequency from 100 kHz to 100 MHz within 0.6 mV, and moves by at most
2.57 mV on a 20 mV supply step with 100 ns edges. Power-up was shown with 1 us and 1 ms
supply ramps from 0 V with the input present: out rises no more than 15.8 mV above inp.
Ramps between the two, such as 10 us or 30 us, lift out further above inp and fail the 20 mV
own row.
The supervisor holds the output stage once the supply falls below 0.81 to 1.02 V over the
corners (the threshold follows inp, 0.81 to 0.93 V at 0.55 V and 0.90 to 1.02 V at 0.65 V),
and below 1.08 V at every corner, crossing and mismatch sample run. After a dip of the
supply to 0 V or 0.7 V the line rises no more than 18.3 mV above its level and is back
within 1 mV within 10.0 us; a fast rising supply is the exception above.
With `pd` high the buffer draws at most 0.58 uA (30 nA at tt) and leaves the line on its
decoupling capacitor; from a held line it is back within 0.6 mV within 9.83 us of the wake,
and the line falls no more than 18.4 mV below its value at the wake. The noise serves a
10-bit converter with a 1.2 V differential full scale (datasheet, Noise budget).

The datasheet (`doc/datasheet.rst`) gives the ports, the operating conditions, every row
with its corner, the model against the transistors at each corner, the long records through
the model and the main curves.

## Set-up

Two commands do the set-up and the runs on a fresh machine:

```
.ci/run         # installs make, patch and pytest, prints signoff/pending, runs make test
make            # draws the core, then track and stab at the typical corner
```

`make test` runs the pytest tests of the measurement scripts (`tests/`), draws the core
(`make layout`, which needs the `klayout` Python module of `$PYTHON_EXE`) and runs
`signoff run` on every configuration in `signoff/`; the LU.b measurement of the drawn core
runs there as the row `lub_amp_core` (`make lub` runs it alone).
`make crossings` runs each block's shortest bench at the crossings of the ranges, outside
CI, and writes `build/crossings.txt`. `make model-records` runs the model bench at every
corner and the long records through the model (`build/records.txt`), and `make plots`
draws the datasheet's plots from the records of the last `make signoff` (it needs
matplotlib, `python3 -m pip install matplotlib`). The project needs `signoff`, the
installed sign-off command, besides ngspice and the IHP SG13G2 PDK under `$PDK_ROOT`.
Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed is on the pending list.

`signoff run signoff/refbuf.toml` of this version, in the CI run on 8 cores on 2026-12-26,
made 1052 deck runs (the 180 dip runs, the 80 power_down runs and the 80 supervisor runs
among them), besides the model bench once at each corner and the LU.b measurement, in
2436 s for the rows. The slowest single runs, timed from the first to the last file that
each wrote, were the model bench at ss_cold (844 s) and at the other corners (263 to
362 s), then the `burst`, `settle`, `loadstab`, `startup` and `range` decks (up to 121 s
each); the supervisor runs took at most 18 s each. The whole CI run (`.ci/run` on a clean
clone with an empty HOME) took 2772 s: the 445 tests of `tests/` 124 s, `signoff run
signoff/amp_core.toml` 13 s of checks and `signoff run signoff/refbuf.toml` 2436 s for the
rows and 180 s for the faults, with the figures above. That is over the 20 minutes that we
aim at and over the 30 minutes that the specification aims at. The machine of this run is about twice as
slow as the one of the run recorded before (1080 s for the whole of CI): here a single
settle run at tt, with nothing else running, took 97 s on the version before the
supervisor's repair and 95 s on this one, against at most 44 s for any settle run there.
The supervisor rows add 801 s of the 17 151 s that the deck runs took in all, about 5 %.

## Layout of the project

| Folder | Contents |
|---|---|
| `cells/` | one subcircuit a file: `bias_ref`, `bias_dist`, `amp_core` and the top cell `refbuf` |
| `benches/` | ngspice decks and their Python post scripts |
| `model/` | the Python model (`refbuf_model.py`), its block runs (`blocks.py`), the `model` bench's command (`run_model.py`) and the long records (`records.py`) |
| `layout/` | the core's klayout.db script and the LU.b measurement |
| `signoff/` | the locked limits (copied unchanged), `refbuf.toml`, `amp_core.toml` (the drawn core), `crossings/` and `pending` |
| `tests/` | pytest tests of the post scripts, the model and the LU.b measurement, `cases/` with their inputs, and `faults/` with the planted faults |
| `doc/` | the datasheet with its plots and their generator `plots.py`, the design review table, the design notes and the notes on the range change, the load current and noise |

The IP has no clocked logic. The `range` and `pd` pins are decoded by two-transistor
inverters in bias_ref and bias_dist, so there is no logic bench, no digital flow and no
logic fault.

The planted faults are `startup_open` (the start-up device's drain lifted, caught by
`ref_start`), `master_diode` (the master diode drawn at twice the tail's width, which
halves every copy of the master current and moves the model's gain-bandwidth, caught by
`gbw_fast`), `startup_on` (the start-up circuit left as it was before power-down, so that it
runs against the power-down pull-downs, caught by `pd_current`) and `cc2_on_e` (CC2's plate
drawn onto e, caught by LVS).
