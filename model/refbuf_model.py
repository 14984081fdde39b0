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

    # capacitances to ground, from the self-admittance less the capacitances above. The
    # cascode gates are not held still at every frequency, so c_e and c_f may be below zero.
    c_e: float
    c_f: float
    c_1: float
    c_2: float
    c_out: float

    # output currents while slewing
    i_source: float
    i_sink: float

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


def load_params(path):
    """Every operating point in a parameter file, by name (for example 'vin_0.55')."""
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
    return {name: Params.from_dict(values, f"{path} [{name}]") if isinstance(values, dict)
            else _not_a_table(path, name) for name, values in table.items()}


def _not_a_table(path, name):
    raise ModelError(f"{path} [{name}]: expected a table of parameters")


# Nodal equations
#
# State x = (e, f, V1, V2, out, m, w). m is the mirror output lagged by its pole and w is V1
# lagged by the stage-2 pole, each a voltage of its own. Every row is the current leaving a
# node, G x + C dx/dt = B vfb, with fb driven and inp at ground.

E, F, V1, V2, OUT, M, W = range(7)


def matrices(p, cload):
    g = np.zeros((7, 7))
    c = np.zeros((7, 7))
    b = np.zeros(7)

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


# Closed-loop step and settling

def closed_loop(p, cload):
    """Matrices of the loop closed with fb = out, driven at inp (the pair's other side)."""
    g, c, b = matrices(p, cload)
    # fb = out moves the pair as -B out, and inp drives it with the opposite sign
    g = g - np.outer(b, np.eye(7)[OUT])
    return g, c, -b


def unit_step(p, cload, time):
    """out(t) for a unit step at inp, from the closed loop's eigenvalues."""
    g, c, b = closed_loop(p, cload)
    a = -np.linalg.solve(c, g)
    final = np.linalg.solve(g, b)
    values, vectors = np.linalg.eig(a)
    if np.any(values.real >= 0):
        raise ModelError("the closed loop has a pole in the right half plane")
    start = np.linalg.solve(vectors, -final)
    response = final[OUT] + (vectors[OUT] * start) @ np.exp(np.outer(values, time))
    return np.real(response) / final[OUT]


def settling_time(time, response, step, slew_rate, tolerance=1e-3):
    """Time to settle within tolerance * step: a slewing ramp, then the linear unit response.

    The ramp at slew_rate (V/s) meets the linear response of size A where the response's
    slope is largest, with A times that slope equal to slew_rate. A step small enough never to
    need that slope settles linearly.
    """
    if step <= 0 or slew_rate <= 0:
        raise ModelError("step and slew rate must be above zero")
    slope = np.gradient(response, time)
    steepest = int(np.argmax(slope))
    linear = min(step, slew_rate / slope[steepest])
    band = tolerance * step

    outside = np.flatnonzero(linear * np.abs(1 - response) > band)
    if outside.size and outside[-1] + 1 >= len(time):
        raise ModelError("the response does not settle within its record")
    if linear >= step:
        return time[outside[-1] + 1] if outside.size else 0.0

    ramp = (step - linear * (1 - response[steepest])) / slew_rate
    late = outside[outside >= steepest]
    tail = time[late[-1] + 1] - time[steepest] if late.size else 0.0
    return ramp + tail


def step_settling(p, cload, step, rising=True, tolerance=1e-3):
    """Settling time of an input step of step volts, rising (sourced) or falling (sunk)."""
    current = p.i_source if rising else p.i_sink
    slew_rate = current / (cload + p.c_out + p.cc1 + p.cc2 + p.cm)
    g, c, _ = closed_loop(p, cload)
    slowest = np.min(np.abs(np.linalg.eigvals(-np.linalg.solve(c, g)).real))
    span = max(40 / slowest, 4 * step / slew_rate)
    time = np.linspace(0, span, 200001)
    return settling_time(time, unit_step(p, cload, time), step, slew_rate, tolerance)

