import pytest

COLUMNS = ["speed", "vin", "vdd", "vsat", "t", "b", "d", "c", "f", "v1", "e", "gm1", "gm6", "gm8"]

# Node voltages whose device Vds are round numbers: M0 0.25, M1 0.20, M7 0.35, M5 0.15, M3 0.25,
# M2 0.20, M8 0.30, M6 0.18, M4 0.27 (vdd 1.2 V), with 0.10 V taken as saturation
NODES = {"vdd": 1.2, "vsat": 0.1, "t": 0.25, "b": 0.45, "d": 0.80, "c": 0.95, "f": 0.45, "v1": 0.75, "e": 0.93}
GM = {"gm1": 10e-6, "gm6": 100e-6, "gm8": 120e-6}


def row(speed, vin, **changes):
    values = {"speed": speed, "vin": vin, **NODES, **GM, **changes}
    return [values[name] for name in COLUMNS]


def write(path, rows, header=True):
    lines = [" ".join(COLUMNS)] if header else []
    lines += [" ".join(f"{value:.9g}" for value in values) for values in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def four(**changes):
    """All four conditions, the last one (speed 1, inp 0.65) changed."""
    return [row(0, 0.55), row(0, 0.65), row(1, 0.55), row(1, 0.65, **changes)]


def figures_of(result, name):
    return [float(line.split(" = ")[1]) for line in result.stdout.splitlines() if line.startswith(name + " = ")]


def test_known_margins(tmp_path, bench):
    result = bench("headroom.py", write(tmp_path / "headroom.dat", four()))
    assert result.code == 0, result.stderr

    # fb column least is M5 (0.15 V), inp column M2 (0.20 V), above V1 M6 (0.18 V)
    assert figures_of(result, "margin_fb_mv") == pytest.approx([50.0] * 4)
    assert figures_of(result, "margin_inp_mv") == pytest.approx([100.0] * 4)
    assert figures_of(result, "margin_top_mv") == pytest.approx([80.0] * 4)
    assert figures_of(result, "margin_mv") == pytest.approx([50.0] * 4)
    assert figures_of(result, "gm1_us") == pytest.approx([10.0] * 4)
    assert figures_of(result, "gmc_ratio") == pytest.approx([10.0] * 4)
    assert all("least margin 50.0 mV at M5" in note for note in result.notes)


@pytest.mark.parametrize("changes, worst, device", [
    ({"t": 0.14, "b": 0.34, "f": 0.34}, 40.0, "M0"),          # tail, both columns
    ({"v1": 0.50}, -50.0, "M8"),                               # inp column: M8 0.05 V, M6 0.43 V
    ({"e": 1.16}, -60.0, "M4"),                                # above V1: M4 0.04 V
    ({"c": 1.10}, 0.0, "M3"),                                  # fb column: M3 0.10 V
])
def test_worst_in_each_stack(tmp_path, bench, changes, worst, device):
    result = bench("headroom.py", write(tmp_path / "headroom.dat", four(**changes)))
    assert result.code == 0, result.stderr
    assert figures_of(result, "margin_mv")[-1] == pytest.approx(worst, abs=1e-6)
    assert figures_of(result, "margin_mv")[:3] == pytest.approx([50.0] * 3)
    assert f"at {device};" in result.notes[-1]


@pytest.mark.parametrize("gm6, gm8", [(60e-6, 90e-6), (90e-6, 60e-6)])
def test_ratio_takes_the_smaller_cascode(tmp_path, bench, gm6, gm8):
    result = bench("headroom.py", write(tmp_path / "headroom.dat", four(gm6=gm6, gm8=gm8, gm1=20e-6)))
    assert result.code == 0, result.stderr
    assert figures_of(result, "gmc_ratio")[-1] == pytest.approx(3.0)
    assert figures_of(result, "gmc1_us")[-1] == pytest.approx(gm6 * 1e6)
    assert figures_of(result, "gmc2_us")[-1] == pytest.approx(gm8 * 1e6)


def test_order_of_lines_does_not_matter(tmp_path, bench):
    rows = four(v1=0.50)
    result = bench("headroom.py", write(tmp_path / "headroom.dat", rows[::-1]))
    assert result.code == 0, result.stderr
    assert figures_of(result, "margin_mv")[0] == pytest.approx(-50.0)


def test_missing_file(tmp_path, bench):
    result = bench("headroom.py", tmp_path / "headroom.dat")
    assert result.code != 0
    assert result.stdout == ""
    assert "cannot read" in result.stderr


@pytest.mark.parametrize("rows", [
    four()[:3],                                    # a condition missing
    four()[:3] + [row(1, 0.55)],                   # a condition twice
    [row(0, 0.55), row(0, 0.65), row(1, 0.55), row(1, 0.60)],
    [values[:-1] for values in four()],            # a column short
    four(gm1=0.0),                                 # no transconductance
    four(gm8=float("nan")),
    [],
])
def test_garbled_file(tmp_path, bench, rows):
    result = bench("headroom.py", write(tmp_path / "headroom.dat", rows))
    assert result.code != 0
    assert result.stdout == ""
    assert "headroom" in result.stderr


def test_text_in_a_field(tmp_path, bench):
    path = write(tmp_path / "headroom.dat", four())
    path.write_text(path.read_text().replace("0.25", "0.25x", 1))
    result = bench("headroom.py", path)
    assert result.code != 0
    assert "non-numeric" in result.stderr
