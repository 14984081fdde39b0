# refbuf

refbuf is a unity-gain buffer for IHP SG13G2 that holds the reference or common-mode
line of a SAR converter on 200 pF to 1 nF of decoupling. It copies an input of 0.55 to
0.65 V from a 1.2 V supply (1.08 to 1.32 V, -40 to 85 C) with sg13_lv devices only. The
amplifier has three stages with hybrid cascode feedforward compensation (HCFC): the
compensation is split into CC1, from out to the source of the PMOS cascode, and CC2, from
out to the source of the NMOS cascode, with gmC1/CC1 = gmC2/CC2. A static `range` pin
selects fast or low-power speed. The circuit is hand-written SPICE and is simulated in
ngspice.

```
             +------------+  iref  +--------------+  vtail vbleed   +-------------------------------+
 vdd, vss -->| bias_ref   |------->| bias_dist    |---------------->| amp_core                      |
             | beta mult. |        | 1 or 4 units |  vcp vb2        |  pair + cascodes + mirror: V1 |
             | + start-up | range->| of master    |                 |  V1 -> stage 2 -> V2          |
             +------------+        +--------------+       inp ----->|  V1 -> output PMOS (feedfwd)  |--> out
                                                          fb  ----->|  V2 -> output NMOS            |
                                                                    |  CC1: out->e   CC2: out->f    |
                                                                    +-------------------------------+
```

`refbuf` (`cells/refbuf.spice`) is the top cell and only wires the three blocks. The
user ties `fb` to `out` at the decoupling capacitor.

## Results

All figures below are from the schematic (bias_ref, bias_dist and amp_core as
transistors with junction areas and estimated wire loads), at the typical corner
(tt, 1.2 V, 27 C), in the whole CI run of this version (`.ci/run` on a clean clone, 2026-12-24).
The limits are the specification's.

| Row | Condition | tt figure | Limit | Bench |
|---|---|---|---|---|
| Gain-bandwidth, fast | 1 nF, inp 0.55 and 0.65 V | 0.787 to 0.799 MHz | at least 0.5 MHz | stab |
| Gain-bandwidth, low power | 1 nF, inp 0.55 and 0.65 V | 0.346 to 0.358 MHz | at least 0.12 MHz | stab |
| Phase margin | both speeds, 200 pF to 1 nF | 79.6 to 87.5 deg | at least 45 deg | stab |
| Gain margin | both speeds, 200 pF to 1 nF | 20.3 to 24.8 dB | at least 10 dB | stab |
| Phase margin at 3 nF (stretch) | fast | 65.3 deg | at least 30 deg | stab |
| Ringing after a 1 pC kick | both speeds, 200 pF to 1 nF | at most 4.4e-7 | at most 0.1 | stab |
| Settling to 0.1 %, rising step | fast, 1 nF, 0.55 to 0.65 V | 0.98 us | at most 6 us | settle |
| Settling to 0.1 %, falling step | fast, 1 nF, 0.65 to 0.55 V | 1.46 us | at most 6 us | settle |
| Supply current, fast | reference included | 119.5 uA | at most 500 uA | idd |
| Supply current, low power | reference included | 60.1 uA | at most 140 uA | idd |
| Start-up time after the ramp | 1 us and 1 ms ramps, both speeds | 0 to 2.81 us | at most 50 us | startup |
| Output minus input after start-up | same | -0.47 to -0.18 mV | within 10 mV | startup |
| Tracking error (func_tt) | 0.55, 0.60, 0.65 V, both speeds | -0.51 to -0.18 mV | within 10 mV | track |
| Reference current | bias_ref alone | 4.78 uA | 2 to 10 uA | bias_ref |
| Stage-1 headroom (above 4 kT/q) | both speeds, inp 0.55 and 0.65 V | 58.2 mV | at least 50 mV | headroom |
| gmC over gm1 | same | 9.4 | at least 2.5 | headroom |

The offset under mismatch is judged at the slow corners only. In the same CI run it
reached -11.15 mV at ss_hot (6 of its 90 errors outside 10 mV, sigma 5.9 mV), so that
row is not met yet. Rows that are not met at some corner are listed, with their figures,
in `signoff/pending`, which CI prints. The phase and gain margins come from the unwrapped
loop phase, and every gain margin in this run was read at a -180 degree crossing above
the unity-gain frequency, none at a phase minimum.

## Set-up

Two commands do the set-up and the runs on a fresh machine:

```
.ci/run         # installs make, patch and pytest, prints signoff/pending, runs make test
make            # track and stab at the typical corner, figures printed
```

`make test` runs the pytest tests of the measurement scripts (`tests/`) and
`signoff run` on every configuration in `signoff/`. The project needs `signoff`, the
installed sign-off command, besides ngspice and the IHP SG13G2 PDK under `$PDK_ROOT`.
Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed is on the pending list.

The whole CI run of this version (`.ci/run` on a clean clone with an empty HOME, 8 cores,
2026-12-24) took 288 s, of which the 297 simulations of the spec check took 270 s. The
slowest single runs were the start-up decks with the 1 us ramp, 16 s to 17 s each (the
longest at ff_hot, fast speed), because their time step is held to 5 ns through the
whole record. The faults check took 2 s.

## Layout of the project

| Folder | Contents |
|---|---|
| `cells/` | one subcircuit a file: `bias_ref`, `bias_dist`, `amp_core` and the top cell `refbuf` |
| `benches/` | ngspice decks and their Python post scripts |
| `signoff/` | the locked limits (copied unchanged), the configuration `refbuf.toml` and `pending` |
| `tests/` | pytest tests of the post scripts, and `faults/` with the planted fault |
| `doc/` | the design review table and the design notes |

The IP has no clocked logic. The `range` pin is decoded by a two-transistor inverter in
bias_dist, so there is no logic bench, no digital flow and no logic fault.

Not built yet, and listed in `signoff/pending`: the Python model with its bench and rows,
the drawn and extracted core with its layout fault, and the circuit fault that must move
a figure of the model.
