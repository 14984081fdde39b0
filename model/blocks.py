"""Block simulations that give the model its parameters, at the corner that signoff sets."""

import re
import subprocess
import sys
from collections import defaultdict
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import waveform  # noqa: E402
from waveform import spice_number  # noqa: E402

# model nodes, and the frequencies the admittances are read at. vcp, the PMOS cascodes' gate,
# is a node of its own: bias_dist filters it through 2 Mohm, so it is no AC ground, and held
# or driven like the others it keeps every other entry free of its filter. Capacitances are
# read at 1 MHz, near the unity-gain frequency.
NODES = ["e", "f", "v1", "v2", "out", "vcp"]
# The NMOS cascodes' gate vcn is driven by the replica from inp, so it is a column only: the
# currents that it drives into the model nodes held still.
DRIVES = ["fb"] + NODES + ["vcn"]
LOW, CAP, HIGH = 1e3, 1e6, 2e6

# bias nets that amp_core takes from bias_dist, named in the top cell rather than in the core
BIAS_NETS = {"vcp"}


def rows_of(drive):
    """The nets whose currents the copy that drives drive reads: the model nodes, and the driver."""
    return (["fb"] if drive == "fb" else []) + NODES + (["vcn"] if drive == "vcn" else [])


def net_name(node, copy):
    """The net of a model node in the copy x_COPY of the buffer."""
    if node == "out":
        return f"out_{copy}"
    if node in BIAS_NETS:
        return f"x_{copy}.{node}"
    return f"x_{copy}.xcore.{node}"


class BlockError(Exception):
    pass


def run_ngspice(deck, folder, name):
    """Run one deck in folder; any ngspice error fails the block."""
    path = Path(folder) / f"{name}.sp"
    path.write_text(deck)
    log = Path(folder) / f"{name}.log"
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    log.write_text(done.stdout + done.stderr)
    trouble = [line for line in (done.stdout + done.stderr).splitlines()
               if re.search(r"\berror\b|timestep too small|singular matrix|no convergence", line, re.I)]
    if done.returncode != 0 or trouble:
        raise BlockError(f"{path}: ngspice failed (exit {done.returncode}): "
                         f"{trouble[0] if trouble else 'see ' + log.name}")
    return done.stdout


def deck_head(title, header, netlist, speed):
    return "\n".join([
        f"refbuf model: {title}",
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT / 'cells' / 'refbuf.spice'}",
        f".param speed={speed}",
        "vdd vdd 0 {vdd}",
        "vrs rgs 0 {speed*vdd}",
        "rrg rgs range 10k",
        "",
    ])


# Coupling capacitors from the netlist

def netlist_capacitors(netlist, cell="amp_core"):
    """cap_cmim sizes and summed wire capacitance between each pair of nets of the cell."""
    try:
        lines = Path(netlist).read_text().splitlines()
    except OSError as error:
        raise BlockError(f"cannot read {netlist}: {error.strerror}") from None

    inside, found = False, False
    cmim = defaultdict(list)
    wire = defaultdict(float)
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            inside = words[1] == cell
            found = found or inside
            continue
        if words[0].lower() == ".ends":
            inside = False
            continue
        if not inside:
            continue
        if words[0][0] in "xX" and "cap_cmim" in words:
            nets = frozenset(words[1:3])
            size = {key: spice_number(value) for key, value in
                    (word.split("=") for word in words if "=" in word)}
            cmim[nets].append((size["w"], size["l"]))
        elif words[0][0] in "cC":
            try:
                wire[frozenset(words[1:3])] += spice_number(words[3])
            except (IndexError, ValueError):
                raise BlockError(f"{netlist}: cannot read the capacitor line {line!r}") from None
    if not found:
        raise BlockError(f"{netlist}: no subcircuit {cell}")
    return cmim, wire


def cmim_values(sizes, header, folder):
    """Capacitance of each cap_cmim size at this corner, from an AC run of the kit's device."""
    sizes = sorted(set(sizes))
    lines = ["refbuf model: cap_cmim units", f".include {header}", "vac drive 0 dc 0 ac 1"]
    for index, (w, l) in enumerate(sizes):
        lines.append(f"vm{index} drive p{index} dc 0")
        lines.append(f"xc{index} p{index} 0 cap_cmim w={w:.4g} l={l:.4g}")
    names = " ".join(f"i(vm{index})" for index in range(len(sizes)))
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "ac lin 3 1meg 2meg",
              f"wrdata cmim.dat {names}", ".endc", ".end", ""]
    run_ngspice("\n".join(lines), folder, "cmim")
    table = waveform.read_columns(Path(folder) / "cmim.dat", 1 + 2 * len(sizes))
    frequency = table[0][0]
    return {size: table[2 + 2 * index][0] / (2 * np.pi * frequency) for index, size in enumerate(sizes)}


def coupling(cmim, wire, values, a, b):
    nets = frozenset((a, b))
    return sum(values[size] for size in cmim.get(nets, [])) + wire.get(nets, 0.0)


# Admittances of the model nodes

def admittance_deck(header, netlist, speed, vin):
    """One buffer for each driven node, the other model nodes held at AC ground through ammeters."""
    lines = [deck_head(f"admittances at inp {vin} V", header, netlist, speed),
             f"vin ins 0 {vin}"]
    saves = []
    for drive in DRIVES:
        k = f"_{drive}"
        net = {"fb": f"fb{k}"}
        net.update({node: net_name(node, drive) for node in NODES + ["vcn"]})
        lines += [f"rin{k} ins inp{k} 1k",
                  f"x{k} vdd 0 inp{k} fb{k} out{k} range 0 refbuf",
                  "* the inductor closes the loop at DC only",
                  f"l{k} out{k} fb{k} 1g"]
        if drive != "fb":
            lines.append(f"cfb{k} fb{k} 0 1")
        columns = []
        for node in rows_of(drive):
            if node == drive:
                lines += [f"cd{k} {net[node]} d{k} 1", f"vd{k} d{k} 0 dc 0 ac 1"]
                columns.append(f"i(vd{k})")
            else:
                lines += [f"cg{k}_{node} {net[node]} g{k}_{node} 1", f"va{k}_{node} g{k}_{node} 0 dc 0"]
                columns.append(f"i(va{k}_{node})")
        saves.append((drive, columns))
    # inp driven, every model node held: the replica carries inp to the cascode gates at vcn
    lines += ["rin_inp ins inp_inp 1k",
              "x_inp vdd 0 inp_inp fb_inp out_inp range 0 refbuf",
              "l_inp out_inp fb_inp 1g",
              "cfb_inp fb_inp 0 1",
              "cd_inp inp_inp d_inp 1",
              "vd_inp d_inp 0 dc 0 ac 1"]
    for node in NODES:
        lines.append(f"cg_inp_{node} {net_name(node, 'inp')} 0 1")
    saves.append(("inp", ["v(x_inp.xcore.vcn)"]))
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "ac dec 10 1k 10meg"]
    for drive, columns in saves:
        lines.append(f"wrdata y_{drive}.dat {' '.join(columns)}")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def admittances(folder):
    """Y[node][drive](f) = -(current into the node's AC ground or driver), complex."""
    y = {node: {} for node in DRIVES}
    table = waveform.read_columns(Path(folder) / "y_inp.dat", 3)
    frequency = table[0]
    vcn = table[1] + 1j * table[2]
    for drive in DRIVES:
        rows = rows_of(drive)
        table = waveform.read_columns(Path(folder) / f"y_{drive}.dat", 1 + 2 * len(rows))
        if not np.allclose(frequency, table[0]):
            raise BlockError(f"y_{drive}.dat: its frequencies differ from the other files")
        for index, node in enumerate(rows):
            y[node][drive] = -(table[1 + 2 * index] + 1j * table[2 + 2 * index])
    return frequency, y, vcn


def at(frequency, values, point):
    index = int(np.argmin(np.abs(np.log(frequency / point))))
    if abs(frequency[index] / point - 1) > 0.01:
        raise BlockError(f"the sweep has no point at {point:g} Hz")
    return frequency[index], values[index]


def lag_pole(frequency, values):
    """Pole (Hz) of a one-pole lag K / (1 + j f / fp), from its phase at HIGH against LOW."""
    _, low = at(frequency, values, LOW)
    high_f, high = at(frequency, values, HIGH)
    ratio = high / low
    x = -ratio.imag / ratio.real
    if not x > 0:
        raise BlockError(f"the lag shows no phase delay at {high_f:g} Hz (ratio {ratio:.4g})")
    return high_f / x


def stage_parameters(frequency, y, vcn, cc1, cc2, cm):
    def real(node, drive):
        return at(frequency, y[node][drive], LOW)[1].real

    def cap(node, drive=None):
        f, value = at(frequency, y[node][drive or node], CAP)
        return value.imag / (2 * np.pi * f)

    p = {}
    p["gm1"] = -2 * real("f", "fb")
    # vcn follows inp as the follower's current into vcn over vcn's own admittance, so the
    # follower alone is vcn times that admittance
    p["f_rep"] = lag_pole(frequency, vcn * y["vcn"]["vcn"])
    p["mirror"] = real("e", "fb") / real("f", "fb")
    p["f_mirror"] = lag_pole(frequency, y["e"]["fb"])
    p["gmc1"] = -real("v1", "e")
    p["gmc2"] = -real("v1", "f")
    p["g_e"] = real("e", "e") - p["gmc1"]
    p["g_f"] = real("f", "f") - p["gmc2"]
    p["gds_c1"] = -real("e", "v1")
    p["gds_c2"] = -real("f", "v1")
    p["g_1"] = real("v1", "v1")
    p["gm2"] = -real("v2", "v1")
    p["f_stage2"] = lag_pole(frequency, y["v2"]["v1"])
    p["g_2"] = real("v2", "v2")
    p["gmf"] = real("out", "v1")
    p["gml"] = real("out", "v2")
    p["g_out"] = real("out", "out")
    p["cc1"], p["cc2"], p["cm"] = cc1, cc2, cm
    p["c_e1"] = -cap("e", "v1")
    p["c_f1"] = -cap("f", "v1")
    p["c_e"] = cap("e") - cc1 - p["c_e1"]
    p["c_f"] = cap("f") - cc2 - p["c_f1"]
    p["c_1"] = cap("v1") - cm
    p["c_2"] = cap("v2")
    p["c_out"] = cap("out") - cc1 - cc2 - cm

    p["gmp"] = real("v1", "vcp")
    p["g_p"] = real("vcp", "vcp")
    p["c_pe"] = -cap("vcp", "e")
    p["c_p1"] = -cap("vcp", "v1")
    p["c_po"] = -cap("vcp", "out")
    p["c_pm"] = -cap("vcp", "fb")
    p["c_p"] = cap("vcp") - p["c_pe"] - p["c_p1"] - p["c_po"]

    p["gmn"] = real("v1", "vcn")
    p["g_en"] = real("e", "vcn")
    p["c_n"] = cap("vcn")

    signs = {name: p[name] for name in ["gm1", "gmc1", "gmc2", "gm2", "gmf", "gml", "g_1", "g_2", "g_out",
                                        "c_1", "c_2", "c_out", "cc1", "cc2", "cm",
                                        "gmp", "g_p", "c_p", "c_pe", "gmn", "c_n"]}
    signs["c_e + cc1 + c_e1"] = p["c_e"] + cc1 + p["c_e1"]
    signs["c_f + cc2 + c_f1"] = p["c_f"] + cc2 + p["c_f1"]
    wrong = [f"{name} = {value:.4g}" for name, value in signs.items() if not value > 0]
    if wrong:
        raise BlockError(f"parameters not above zero: {', '.join(wrong)}")
    return p


# Large-signal curves

def supply(header):
    """vdd of the corner, from the header's .param line."""
    for line in Path(header).read_text().splitlines():
        match = re.fullmatch(r"\s*\.param\s+vdd\s*=\s*(\S+)\s*", line, re.I)
        if match:
            return spice_number(match[1])
    raise BlockError(f"{header}: no .param vdd line")


def curves_deck(header, netlist, speed, vin, vdd, span=0.25, step=2.5e-3):
    """Stage 1's current into V1 held at its operating point, and vcn, against inp, and the output
    stage's current into out held at vin against V1."""
    lines = [deck_head(f"large-signal curves at inp {vin} V", header, netlist, speed),
             f"vin ins 0 {vin}",
             "* closed loop, for the operating point of V1",
             "rin_op ins inp_op 1k",
             "x_op vdd 0 inp_op fb_op out_op range 0 refbuf",
             "rs_op out_op fb_op 0.4",
             "* stage 1 with V1 and out held",
             f"vp_s ps 0 {vin}",
             "rp_s ps inp_s 1k",
             "rf_s ins fb_s 1k",
             "x_s vdd 0 inp_s fb_s out_s range 0 refbuf",
             f"vo_s out_s 0 {vin}",
             "vh_s x_s.xcore.v1 0 0.6",
             "* output stage with V1 and out held",
             "rp_o ins inp_o 1k",
             "rf_o ins fb_o 1k",
             "x_o vdd 0 inp_o fb_o out_o range 0 refbuf",
             f"vo_o out_o 0 {vin}",
             "vh_o x_o.xcore.v1 0 0.6",
             "* inp 0.1 V below and above fb, out held: V1 at the ends of its swing",
             f"vp_hi ps_hi 0 {vin - 0.1:.6g}",
             "rp_hi ps_hi inp_hi 1k",
             "rf_hi ins fb_hi 1k",
             "x_hi vdd 0 inp_hi fb_hi out_hi range 0 refbuf",
             f"vo_hi out_hi 0 {vin}",
             f"vp_lo ps_lo 0 {vin + 0.1:.6g}",
             "rp_lo ps_lo inp_lo 1k",
             "rf_lo ins fb_lo 1k",
             "x_lo vdd 0 inp_lo fb_lo out_lo range 0 refbuf",
             f"vo_lo out_lo 0 {vin}",
             ".control", "set wr_singlescale", "set wr_vecnames",
             "op",
             "let v1op = v(x_op.xcore.v1)",
             "let fbop = v(fb_op)",
             "let v1max = v(x_hi.xcore.v1)",
             "let v1min = v(x_lo.xcore.v1)",
             "echo \"v1op = $&v1op\"",
             "echo \"fbop = $&fbop\"",
             "echo \"v1max = $&v1max\"",
             "echo \"v1min = $&v1min\"",
             "alter vh_s dc = v1op",
             "alter vh_o dc = v1op",
             f"dc vp_s {vin - span:.6g} {vin + span:.6g} {step:.6g}",
             "* the replica sets vcn from inp alone",
             "wrdata stage1.dat i(vh_s) v(x_s.xcore.vcn)",
             f"dc vh_o 0.1 {vdd - 0.01:.6g} {step:.6g}",
             "wrdata output.dat i(vo_o)",
             ".endc", ".end", ""]
    return "\n".join(lines)


def gates_deck(header, netlist, speed, vin, vdd, span=0.25, step=2.5e-3):
    """The cascodes' currents into e and f held at their operating point against V1, and the
    replica's current into vcn held against vcn, in a deck of their own so that each sweep
    solves few copies."""
    lines = [deck_head(f"cascode and replica curves at inp {vin} V", header, netlist, speed),
             f"vin ins 0 {vin}",
             "* closed loop, for the operating point of e, f and vcn",
             "rin_op ins inp_op 1k",
             "x_op vdd 0 inp_op fb_op out_op range 0 refbuf",
             "rs_op out_op fb_op 0.4",
             "* the cascodes with e, f and out held: V1 swept across their drains",
             "rp_c ins inp_c 1k",
             "rf_c ins fb_c 1k",
             "x_c vdd 0 inp_c fb_c out_c range 0 refbuf",
             f"vo_c out_c 0 {vin}",
             "vh_c x_c.xcore.v1 0 0.6",
             "ve_c x_c.xcore.e 0 0.9",
             "vf_c x_c.xcore.f 0 0.4",
             "* the closed loop with the cascode gates vcn held and swept",
             "rin_n ins inp_n 1k",
             "x_n vdd 0 inp_n fb_n out_n range 0 refbuf",
             "rs_n out_n fb_n 0.4",
             "vn_n x_n.xcore.vcn 0 0.7",
             ".control", "set wr_singlescale", "set wr_vecnames",
             "op",
             "let eop = v(x_op.xcore.e)",
             "let fop = v(x_op.xcore.f)",
             "let vcnop = v(x_op.xcore.vcn)",
             "echo \"vcnop = $&vcnop\"",
             f"let vcnlo = vcnop - {span:.6g}",
             f"let vcnhi = vcnop + {span:.6g}",
             "* the sweep's ends outlive the op plot as variables",
             "set vcnlo = $&vcnlo",
             "set vcnhi = $&vcnhi",
             "alter ve_c dc = eop",
             "alter vf_c dc = fop",
             "alter vn_n dc = vcnop",
             f"dc vh_c 0.1 {vdd - 0.01:.6g} {step:.6g}",
             "wrdata cascode.dat i(ve_c) i(vf_c)",
             f"dc vn_n $vcnlo $vcnhi {step:.6g}",
             "wrdata vcn.dat i(vn_n)",
             ".endc", ".end", ""]
    return "\n".join(lines)


def operating_point(text):
    """V1 and fb of the closed loop, the ends of V1's swing and vcn, as echoed by the curves and
    gates decks."""
    names = ["v1op", "fbop", "v1max", "v1min", "vcnop"]
    found = {}
    for line in text.splitlines():
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if match and match[1] in names:
            found[match[1]] = float(match[2])
    missing = [name for name in names if name not in found]
    if missing:
        raise BlockError(f"the curves run did not echo {', '.join(missing)}")
    return [found[name] for name in names]


def curves(folder, text, vin):
    """Large-signal parameters: stage 1 against fb - inp, the output and the cascodes against V1,
    and the replica against vcn."""
    v1op, fbop, v1max, v1min, vcnop = operating_point(text)
    swept, held, vcn = waveform.read_columns(Path(folder) / "stage1.dat", 3)
    stage1_v = vin - swept[::-1]
    stage1_i = held[::-1]
    v1, pushed = waveform.read_columns(Path(folder) / "output.dat", 2)
    # i(vo_o) is the current that the buffer pushes into the holding source
    swept, into_e, into_f = waveform.read_columns(Path(folder) / "cascode.dat", 3)
    # i(vn_n) is the current that the replica pushes into vcn's holding source
    held_vcn, into_vcn = waveform.read_columns(Path(folder) / "vcn.dat", 2)
    # The holding sources take up what the cascodes change: e loses xm6's current, and f
    # gains xm8's. Each curve is offset by the constant current of the node's other devices.
    return {"v1_op": v1op, "fb_op": fbop - vin, "v1_min": v1min, "v1_max": v1max,
            "stage1_v": list(stage1_v), "stage1_i": list(stage1_i), "stage1_vcn": list(vcn[::-1]),
            "output_v": list(v1), "output_i": list(pushed),
            "cascode_v": list(swept), "cascode_e": list(-into_e), "cascode_f": list(into_f),
            "vcn_op": vcnop, "vcn_v": list(held_vcn), "vcn_i": list(into_vcn)}
