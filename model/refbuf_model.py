"""Small-signal loop and large-signal settling of the refbuf buffer, from block parameters."""

import json
import math
import sys
from dataclasses import dataclass, fields
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import loopgain  # noqa: E402
from waveform import MeasureError  # noqa: E402


class ModelError(Exception):
    pass


@dataclass
class Params:
    """One operating point: transconductances and conductances in S, capacitances in F, poles in Hz."""

    # stage 1
    gm1: float        # input pair, differential
    mirror: float     # current reaching e over the current at f, the pair's body effect included
    f_mirror: float   # mirror pole
    gmc1: float       # PMOS cascode xm6, source e
    gmc2: float       # NMOS cascode xm8, source f
    f_rep: float      # pole of the replica's follower, from inp to the diode xm7r that drives vcn
    g_e: float        # e to ground besides gmc1
    g_f: float        # f to ground besides gmc2
    gds_c1: float     # drain conductance of xm6, V1 to e
    gds_c2: float     # drain conductance of xm8, V1 to f
    g_1: float        # V1 with e and f held, both cascodes' drain conductance

    # stage 2
    gm2: float        # V1 to V2 transconductance through xm9 and the xm10, xm11 mirror
    f_stage2: float   # pole of the xm10 diode
    g_2: float        # V2 to ground, mostly the xm12 diode

    # output stage
    gmf: float        # output PMOS, gate V1 (feedforward)
    gml: float        # output NMOS, gate V2
    g_out: float      # output conductance of the pair

    # capacitances between nodes, from the netlist
    cc1: float        # out to e
    cc2: float        # out to f
    cm: float         # out to V1

    # capacitances from V1 into e and f, through the cascodes, from the transfer admittances;
    # with vcp held, xm6's reads a few fF either side of zero
    c_e1: float
    c_f1: float

    # capacitances to ground, from the self-admittance less the capacitances above
    c_e: float
    c_f: float
    c_1: float
    c_2: float
    c_out: float

    # the PMOS cascodes' gate vcp, filtered to vss in bias_dist through 2 Mohm
    gmp: float        # xm6 from its gate: gmp (e - vcp) leaves e and reaches V1
    g_p: float        # vcp to ground, the filter's resistor
    c_pe: float       # capacitance from e into vcp, xm6's gate-source
    c_p1: float       # from V1 into vcp, xm6's gate-drain
    c_po: float       # from out into vcp, wiring
    c_pm: float       # from the mirror gate d into vcp, xm5's gate-drain, as a share of the pair's drive
    c_p: float        # vcp to ground, mostly the filter's capacitor

    # the NMOS cascodes' gate vcn, driven by the replica from inp
    gmn: float        # xm8 from its gate: gmn (vcn - f) leaves V1 and reaches f
    g_en: float       # current leaving e against vcn: b follows vcn, and the mirror copies its change
    c_n: float        # vcn to ground, mostly xcn

    @classmethod
    def from_dict(cls, values, source="parameters"):
        names = [field.name for field in fields(cls)]
        missing = [name for name in names if name not in values]
        if missing:
            raise ModelError(f"{source}: missing {', '.join(missing)}")
        unknown = sorted(set(values) - set(names))
        if unknown:
            raise ModelError(f"{source}: unknown {', '.join(unknown)}")
        for name in names:
            value = values[name]
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ModelError(f"{source}: {name} = {value!r} is not a finite number")
        return cls(**{name: float(values[name]) for name in names})


@dataclass
class Curves:
    """Large-signal curves at one operating point, measured around it."""

    fb_op: float      # fb - inp of the closed loop (the offset), V
    v1_op: float      # V1 of the closed loop, V
    v1_min: float     # V1 with inp 0.1 V above fb, V
    v1_max: float     # and 0.1 V below
    stage1_v: np.ndarray   # fb - inp, V
    stage1_i: np.ndarray   # stage 1's current into V1 held at v1_op, A
    stage1_vcn: np.ndarray  # vcn, which the replica sets from inp alone, along the same sweep, V
    output_v: np.ndarray   # V1, V
    output_i: np.ndarray   # the output stage's current into out held at inp, A
    cascode_v: np.ndarray  # V1, V
    cascode_e: np.ndarray  # xm6's current from e to V1 with e, f and out held at the operating point, A
    cascode_f: np.ndarray  # xm8's current from V1 to f, likewise, A
    vcn_op: float          # vcn of the closed loop, V
    vcn_v: np.ndarray      # vcn, V
    vcn_i: np.ndarray      # the replica's current into vcn held, with inp at the operating point, A

    @classmethod
    def from_dict(cls, values, source="curves"):
        names = [field.name for field in fields(cls)]
        missing = [name for name in names if name not in values]
        if missing:
            raise ModelError(f"{source}: missing {', '.join(missing)}")
        table = {}
        for name in names:
            try:
                value = np.asarray(values[name], dtype=float)
            except (TypeError, ValueError):
                raise ModelError(f"{source}: {name} is not numeric") from None
            if not np.all(np.isfinite(value)):
                raise ModelError(f"{source}: {name} is not finite")
            table[name] = float(value) if value.ndim == 0 else value
        for axis, *currents in (("stage1_v", "stage1_i", "stage1_vcn"), ("output_v", "output_i"),
                                ("cascode_v", "cascode_e", "cascode_f"), ("vcn_v", "vcn_i")):
            for current in currents:
                if table[axis].ndim != 1 or table[axis].shape != table[current].shape or len(table[axis]) < 3:
                    raise ModelError(f"{source}: {axis} and {current} must be lists of one length, "
                                     "three or more")
            if np.any(np.diff(table[axis]) <= 0):
                raise ModelError(f"{source}: {axis} does not increase")
        if not table["stage1_v"][0] < table["fb_op"] < table["stage1_v"][-1]:
            raise ModelError(f"{source}: fb_op lies outside the stage-1 curve")
        for axis in ("output_v", "cascode_v"):
            if not table[axis][0] < table["v1_op"] < table[axis][-1]:
                raise ModelError(f"{source}: v1_op lies outside {axis}")
        if not table["v1_min"] < table["v1_op"] < table["v1_max"]:
            raise ModelError(f"{source}: v1_op lies outside V1's swing")
        if not table["vcn_v"][0] < table["vcn_op"] < table["vcn_v"][-1]:
            raise ModelError(f"{source}: vcn_op lies outside vcn_v")
        return cls(**table)


def load_params(path):
    """Every operating point in a parameter file by name (for example 'vin_0.55'), as (Params, Curves)."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ModelError(f"cannot read {path}: {error.strerror}") from None
    try:
        table = json.loads(text)
    except json.JSONDecodeError as error:
        raise ModelError(f"{path}: not JSON ({error.msg}, line {error.lineno})") from None
    if not isinstance(table, dict) or not table:
        raise ModelError(f"{path}: expected a table of operating points")
    points = {}
    for name, values in table.items():
        if not isinstance(values, dict) or sorted(values) != ["curves", "params"]:
            raise ModelError(f"{path} [{name}]: expected the keys params and curves")
        points[name] = (Params.from_dict(values["params"], f"{path} [{name}] params"),
                        Curves.from_dict(values["curves"], f"{path} [{name}] curves"))
    return points


# Nodal equations
#
# State x = (e, f, V1, V2, out, vcp, m, w). m is the mirror output lagged by its pole and w is
# V1 lagged by the stage-2 pole, each a voltage of its own. Every row is the current leaving
# a node, G x + C dx/dt = B vfb, with fb driven and inp at ground.

E, F, V1, V2, OUT, P, M, W = range(8)
SIZE = 8


def matrices(p, cload):
    g = np.zeros((SIZE, SIZE))
    c = np.zeros((SIZE, SIZE))
    b = np.zeros(SIZE)

    def couple(i, j, cap):
        c[i, i] += cap
        c[j, j] += cap
        c[i, j] -= cap
        c[j, i] -= cap

    # e: mirror current in, cascode xm6 out, CC1 to out
    g[E, E] = p.gmc1 + p.g_e
    g[E, M] = -p.mirror * p.gm1 / 2
    g[E, V1] = -p.gds_c1
    c[E, E] = p.c_e

    # f: half the pair current, cascode xm8, CC2 to out
    g[F, F] = p.gmc2 + p.g_f
    g[F, V1] = -p.gds_c2
    b[F] = p.gm1 / 2
    c[F, F] = p.c_f

    # V1: both cascode currents add
    g[V1, V1] = p.g_1
    g[V1, E] = -p.gmc1
    g[V1, F] = -p.gmc2
    c[V1, V1] = p.c_1

    # V2: the stage-2 current against the diode
    g[V2, V2] = p.g_2
    g[V2, W] = -p.gm2
    c[V2, V2] = p.c_2

    # out: push-pull pair, the load, CC1, CC2 and the out-to-V1 capacitor
    g[OUT, OUT] = p.g_out
    g[OUT, V1] = p.gmf
    g[OUT, V2] = p.gml
    c[OUT, OUT] = p.c_out + cload

    couple(OUT, E, p.cc1)
    couple(OUT, F, p.cc2)
    couple(OUT, V1, p.cm)

    # V1 reaches e and f through each cascode's own capacitances, and not back
    c[E, E] += p.c_e1
    c[E, V1] -= p.c_e1
    c[F, F] += p.c_f1
    c[F, V1] -= p.c_f1

    # vcp: its filter, and the capacitances through which e, V1, out and the mirror gate move
    # it. xm6 carries gmp (e - vcp) from e to V1, so a move of vcp is a current between them.
    g[P, P] = p.g_p
    c[P, P] = p.c_p + p.c_pe + p.c_p1 + p.c_po
    c[P, E] = -p.c_pe
    c[P, V1] = -p.c_p1
    c[P, OUT] = -p.c_po
    c[P, M] = -p.c_pm
    g[E, P] = -p.gmp
    g[V1, P] = p.gmp

    # the two lags, (1 + s / 2 pi fp) m = vfb and (1 + s / 2 pi fp) w = V1
    g[M, M] = 1.0
    c[M, M] = 1 / (2 * np.pi * p.f_mirror)
    b[M] = 1.0
    g[W, W] = 1.0
    g[W, V1] = -1.0
    c[W, W] = 1 / (2 * np.pi * p.f_stage2)
    return g, c, b


def loop_gain(p, cload, frequency):
    """T(f) = -out/fb with the loop broken at fb and inp at ground."""
    g, c, b = matrices(p, cload)
    loop = np.empty(len(frequency), dtype=complex)
    for index, f in enumerate(frequency):
        x = np.linalg.solve(g + 2j * np.pi * f * c, b)
        loop[index] = -x[OUT]
    return loop


def sweep(start=10.0, stop=1e9, per_decade=40):
    return np.logspace(np.log10(start), np.log10(stop), int(round(per_decade * np.log10(stop / start))) + 1)


# Margins, by the stab bench's own definitions

def margins(frequency, loop):
    """Unity-gain frequency (Hz), phase margin (deg) and gain margin (dB) of T(f)."""
    try:
        figures, _ = loopgain.margins_of(frequency, loop, "model T")
    except MeasureError as error:
        raise ModelError(str(error)) from None
    figures = dict(figures)
    return figures["ugf_mhz"] * 1e6, figures["pm_deg"], figures["gm_db"]


# Large signal
#
# The nodal equations without V2, whose pole lies far above the loop's: the stage-1 current
# follows its measured curve against fb - inp, and the output stage's current its measured
# curve against V1, which holds the source and sink limits. Each cascode's current follows
# its measured curve against its drain-source voltage beyond the linear part that the
# nodal equations hold already: a step drives V1 to within tens of mV of f (rising) or e
# (falling), where the cascode leaves saturation and ties V1 to that node's capacitance,
# xcs's and CC2's at f, CC1's at e. The cascode gates at vcn follow inp through the replica,
# so a step at inp reaches V1 through xm8 ahead of the loop; b follows vcn, and its drain
# current reaches e through the mirror. The replica's follower carries inp to the diode
# xm7r with a lag of its own, and vcn follows through its measured current into c_n: the
# diode turns off on a rising step, and vcn then rises only as fast as the string's source
# xmrs charges xcn. Where vcn comes to rest for a given inp is the replica's measured DC
# curve, whose gain falls towards the low end of the input range. State z = (e, f, V1, out,
# vcp, m, vcn, u), each a deviation from the operating point, u the follower's output in
# volts of inp, integrated by the trapezoidal rule.

KEPT = [E, F, V1, OUT, P, M]
CLAMP = 1e-3
LE, LF, L1, LOUT, LP, LM, LN, LU = range(8)
LSIZE = 8


class LargeSignal:
    def __init__(self, p, curves, cload):
        self.p, self.curves = p, curves
        small_g, small_c, _ = matrices(p, cload)
        g = np.zeros((LSIZE, LSIZE))
        c = np.zeros((LSIZE, LSIZE))
        kept = len(KEPT)
        g[:kept, :kept] = small_g[np.ix_(KEPT, KEPT)]
        c[:kept, :kept] = small_c[np.ix_(KEPT, KEPT)]
        g[LOUT, L1] = 0.0

        # the replica's path, and b's current through the mirror
        g[LF, LN] = -p.gmn
        g[L1, LN] = p.gmn
        g[LE, LN] = p.g_en

        # u + u' / (2 pi f_rep) = inp, and c_n vcn' = the replica's current at vcn less where u
        # brings it to rest
        c[LU, LU] = 1 / (2 * np.pi * p.f_rep)
        g[LU, LU] = 1.0
        c[LN, LN] = p.c_n
        self.g, self.c = g, c
        v, i = curves.vcn_v, curves.vcn_i
        self.in_vcn_op = float(np.interp(curves.vcn_op, v, i))
        if not np.interp(curves.vcn_op, v[1:-1], (i[2:] - i[:-2]) / (v[2:] - v[:-2])) < 0:
            raise ModelError("the replica's current does not fall through vcn's operating point")
        self.vcn_at_vin = float(np.interp(0.0, curves.stage1_v, curves.stage1_vcn))

        # stage 1 runs out of headroom at the ends of V1's swing
        self.swing = (curves.v1_min - curves.v1_op, curves.v1_max - curves.v1_op)

        # the stage-1 curve scaled to the pair's small-signal drive, a voltage near fb - inp
        v, i = curves.stage1_v, curves.stage1_i
        self.slope1 = float(np.interp(curves.fb_op, v[1:-1], ((i[2:] - i[:-2]) / (v[2:] - v[:-2]))))
        if not self.slope1 > 0:
            raise ModelError("the stage-1 curve does not rise through the operating point")
        self.i1_op = float(np.interp(curves.fb_op, v, i))
        self.iout_op = float(np.interp(curves.v1_op, curves.output_v, curves.output_i))

        # the cascodes' currents and their slopes at the operating point, which the nodal
        # equations hold as gds_c1 and gds_c2
        self.cascodes = []
        for current in (curves.cascode_e, curves.cascode_f):
            v, i = curves.cascode_v, current
            slope = float(np.interp(curves.v1_op, v[1:-1], (i[2:] - i[:-2]) / (v[2:] - v[:-2])))
            self.cascodes.append((i, float(np.interp(curves.v1_op, v, i)), slope))

    def drive(self, vfb):
        """Stage-1 drive against the deviation of fb - inp, and its slope."""
        v, i = self.curves.stage1_v, self.curves.stage1_i
        x = self.curves.fb_op + vfb
        if not v[0] <= x <= v[-1]:
            raise ModelError(f"fb - inp = {x:.4g} V leaves the stage-1 curve")
        value = (np.interp(x, v, i) - self.i1_op) / self.slope1
        k = min(max(int(np.searchsorted(v, x)) - 1, 0), len(v) - 2)
        return value, (i[k + 1] - i[k]) / (v[k + 1] - v[k]) / self.slope1

    def pushed(self, v1):
        """Output-stage current into out against the deviation of V1, and its slope."""
        v, i = self.curves.output_v, self.curves.output_i
        x = self.curves.v1_op + v1
        if not v[0] - 0.1 <= x <= v[-1] + 0.1:
            raise ModelError(f"V1 = {x:.4g} V lies more than 0.1 V outside the output curve")
        # the curve is flat at its ends, where the output device is off or V1 at a rail
        x = min(max(x, v[0]), v[-1])
        k = min(max(int(np.searchsorted(v, x)) - 1, 0), len(v) - 2)
        return np.interp(x, v, i) - self.iout_op, (i[k + 1] - i[k]) / (v[k + 1] - v[k])

    def beyond_linear(self, which, vds):
        """A cascode's current beyond its linear part against the deviation of V1 less its source
        (which 0: xm6 from e to V1, 1: xm8 from V1 to f), and its slope."""
        v = self.curves.cascode_v
        i, i_op, slope = self.cascodes[which]
        x = self.curves.v1_op + vds
        if not v[0] <= x <= v[-1]:
            raise ModelError(f"V1 = {x:.4g} V against the cascode's source at its operating point "
                             "leaves the cascode curve")
        k = min(max(int(np.searchsorted(v, x)) - 1, 0), len(v) - 2)
        return np.interp(x, v, i) - i_op - slope * vds, (i[k + 1] - i[k]) / (v[k + 1] - v[k]) - slope

    def followed(self, u):
        """Where vcn comes to rest, as a deviation, with inp moved by u, and its slope."""
        v, n = self.curves.stage1_v, self.curves.stage1_vcn
        # the stage-1 sweep runs along vin - inp
        x = -u
        if not v[0] <= x <= v[-1]:
            raise ModelError(f"inp moved by {u:.4g} V leaves the replica's DC curve")
        k = min(max(int(np.searchsorted(v, x)) - 1, 0), len(v) - 2)
        return np.interp(x, v, n) - self.vcn_at_vin, -(n[k + 1] - n[k]) / (v[k + 1] - v[k])

    def replica(self, vgs):
        """The replica's current into vcn against the deviation of vcn from where the follower's
        output would bring it to rest, and its slope."""
        v, i = self.curves.vcn_v, self.curves.vcn_i
        x = self.curves.vcn_op + vgs
        if not v[0] <= x <= v[-1]:
            raise ModelError(f"vcn = {x:.4g} V against the replica at its operating point leaves the vcn curve")
        k = min(max(int(np.searchsorted(v, x)) - 1, 0), len(v) - 2)
        return np.interp(x, v, i) - self.in_vcn_op, (i[k + 1] - i[k]) / (v[k + 1] - v[k])

    def current(self, z, inp):
        """Current leaving each node through the conductances and the curves, and its Jacobian."""
        drive, drive_slope = self.drive(z[LOUT] - inp)
        pushed, pushed_slope = self.pushed(z[L1])
        through6, slope6 = self.beyond_linear(0, z[L1] - z[LE])
        through8, slope8 = self.beyond_linear(1, z[L1] - z[LF])
        target, target_slope = self.followed(z[LU])
        replica, replica_slope = self.replica(z[LN] - target)
        f = self.g @ z
        f[LF] -= self.p.gm1 / 2 * drive
        f[LM] -= drive
        f[LOUT] -= pushed
        f[LU] -= inp
        f[LN] -= replica
        jacobian = self.g.copy()
        jacobian[LF, LOUT] -= self.p.gm1 / 2 * drive_slope
        jacobian[LM, LOUT] -= drive_slope
        jacobian[LOUT, L1] -= pushed_slope
        jacobian[LN, LN] -= replica_slope
        jacobian[LN, LU] += target_slope * replica_slope
        for node, through, slope, sign in ((LE, through6, slope6, 1), (LF, through8, slope8, -1)):
            # xm6 carries its current out of e into V1, xm8 out of V1 into f
            f[node] += sign * through
            f[L1] -= sign * through
            for column, d in ((L1, slope), (node, -slope)):
                jacobian[node, column] += sign * d
                jacobian[L1, column] -= sign * d
        beyond = z[L1] - min(max(z[L1], self.swing[0]), self.swing[1])
        if beyond:
            f[L1] += CLAMP * beyond
            jacobian[L1, L1] += CLAMP
        return f, jacobian

    def settle_dc(self, inp, start):
        z = np.array(start, dtype=float)
        for _ in range(100):
            f, jacobian = self.current(z, inp)
            change = np.linalg.solve(jacobian, -f)
            z += change
            if np.max(np.abs(change)) < 1e-12:
                return z
        raise ModelError("the large-signal operating point does not converge")

    def step(self, size, edge, span, dt):
        """out (deviation) after inp moves by size from -size to 0 within edge seconds."""
        steps = int(round(span / dt))
        time = np.arange(steps + 1) * dt
        inp = -size + size * np.clip(time / edge, 0, 1)
        start = np.zeros(LSIZE)
        start[LOUT] = start[LU] = -size
        start[LN] = self.followed(-size)[0]
        z = self.settle_dc(inp[0], start)
        out = np.empty(steps + 1)
        out[0] = z[LOUT]
        f_old, _ = self.current(z, inp[0])
        for n in range(1, steps + 1):
            previous = z.copy()
            for _ in range(50):
                f, jacobian = self.current(z, inp[n])
                residual = self.c @ (z - previous) / dt + (f + f_old) / 2
                change = np.linalg.solve(self.c / dt + jacobian / 2, -residual)
                z += change
                if np.max(np.abs(change)) < 1e-10:
                    break
            else:
                raise ModelError(f"the large-signal step does not converge at {time[n]:.4g} s")
            f_old, _ = self.current(z, inp[n])
            out[n] = z[LOUT]
        return time, out


def large_signal_settling(p, curves, cload, step, rising=True, edge=10e-9, span=10e-6, dt=2e-9, tolerance=1e-3):
    """Settling time of a step of step volts in the large-signal model: (time, out, settling time)."""
    size = step if rising else -step
    time, out = LargeSignal(p, curves, cload).step(size, edge, span, dt)
    band = tolerance * step
    outside = np.flatnonzero(np.abs(out) > band)
    if outside.size and outside[-1] >= int(0.9 * len(time)):
        raise ModelError("the large-signal step does not settle within its record")
    settled = time[outside[-1] + 1] if outside.size else 0.0
    return time, out, settled
