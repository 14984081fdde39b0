import pytest

DEVICES = ("xm0", "xm1", "xm2", "xmb1", "xmb2", "xm7", "xm8", "xm3", "xm4", "xm5", "xm6")
COLUMNS = ["speed", "vin"] + [f"{device}_{name}" for device in DEVICES for name in ("vds", "vdss")]

# Margins in mV: xm0 120, xm1 90, xm2 100, xmb1 200, xmb2 190, xm7 150, xm8 80, xm4 90, xm6 110,
# so the least on the signal side is xm8's 80 mV with xm4 10 mV above it; xm3 60 and xm5 40 on the diode side
VOLTAGES = {
    "xm0": (0.24, 0.12), "xm1": (0.27, 0.18), "xm2": (0.28, 0.18), "xmb1": (0.35, 0.15),
    "xmb2": (0.34, 0.15), "xm7": (0.27, 0.12), "xm8": (0.20, 0.12), "xm3": (0.16, 0.10),
    "xm4": (0.19, 0.10), "xm5": (0.16, 0.12), "xm6": (0.23, 0.12),
}


def row(speed, vin, **changes):
    values = {**VOLTAGES, **changes}
    return [speed, vin] + [voltage for device in DEVICES for voltage in values[device]]


def write(path, rows, header=" ".join(COLUMNS)):
    lines = [header] if header else []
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
    assert figures_of(result, "margin_mv") == pytest.approx([80.0] * 4)
    assert figures_of(result, "margin_diode_mv") == pytest.approx([40.0] * 4)
    assert len(result.notes) == 4
    assert all("margin_mv 80.0 at xm8," in note and "margin_diode_mv 40.0 at xm5;" in note
               for note in result.notes)


@pytest.mark.parametrize("changes, least, device", [
    ({"xm4": (0.17, 0.14)}, 30.0, "xm4"),          # PMOS below xm8
    ({"xm4": (0.17, 0.14), "xm8": (0.20, 0.18)}, 20.0, "xm8"),
    ({"xm0": (0.14, 0.12)}, 20.0, "xm0"),
    ({"xm0": (0.14, 0.12), "xmb2": (0.14, 0.15)}, -10.0, "xmb2"),
    ({"xm6": (0.13, 0.12)}, 10.0, "xm6"),
])
def test_least_on_the_signal_side(tmp_path, bench, changes, least, device):
    result = bench("headroom.py", write(tmp_path / "headroom.dat", four(**changes)))
    assert result.code == 0, result.stderr
    assert figures_of(result, "margin_mv") == pytest.approx([80.0] * 3 + [least])
    assert figures_of(result, "margin_diode_mv") == pytest.approx([40.0] * 4)
    assert f"margin_mv {least:.1f} at {device}," in result.notes[-1]


@pytest.mark.parametrize("xm3, xm5, least, device", [
    ((0.16, 0.13), (0.16, 0.12), 30.0, "xm3"),
    ((0.16, 0.13), (0.16, 0.14), 20.0, "xm5"),
])
def test_least_on_the_diode_side(tmp_path, bench, xm3, xm5, least, device):
    result = bench("headroom.py", write(tmp_path / "headroom.dat", four(xm3=xm3, xm5=xm5)))
    assert result.code == 0, result.stderr
    assert figures_of(result, "margin_diode_mv")[-1] == pytest.approx(least)
    assert figures_of(result, "margin_mv")[-1] == pytest.approx(80.0)
    assert f"margin_diode_mv {least:.1f} at {device};" in result.notes[-1]


def test_diode_side_does_not_set_the_margin(tmp_path, bench):
    result = bench("headroom.py", write(tmp_path / "headroom.dat", four(xm3=(0.10, 0.12))))
    assert result.code == 0, result.stderr
    assert figures_of(result, "margin_mv")[-1] == pytest.approx(80.0)
    assert figures_of(result, "margin_diode_mv")[-1] == pytest.approx(-20.0)


def test_order_of_lines_does_not_matter(tmp_path, bench):
    rows = four(xm8=(0.15, 0.12))
    result = bench("headroom.py", write(tmp_path / "headroom.dat", rows[::-1]))
    assert result.code == 0, result.stderr
    assert figures_of(result, "margin_mv")[0] == pytest.approx(30.0)
    assert result.notes[0].startswith("note: speed 1 inp 0.65:")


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
    four(xm6=(0.23, 0.0)),                         # no saturation voltage
    four(xm8=(float("nan"), 0.12)),
    [],
])
def test_garbled_file(tmp_path, bench, rows):
    result = bench("headroom.py", write(tmp_path / "headroom.dat", rows))
    assert result.code != 0
    assert result.stdout == ""
    assert "headroom" in result.stderr


@pytest.mark.parametrize("header", [
    " ".join(COLUMNS[:2] + COLUMNS[4:6] + COLUMNS[2:4] + COLUMNS[6:]),   # xm0 and xm1 swapped
    "",
])
def test_header_must_name_the_columns(tmp_path, bench, header):
    result = bench("headroom.py", write(tmp_path / "headroom.dat", four(), header=header))
    assert result.code != 0
    assert result.stdout == ""
    assert "header" in result.stderr


def test_text_in_a_field(tmp_path, bench):
    path = write(tmp_path / "headroom.dat", four())
    path.write_text(path.read_text().replace("0.24", "0.24x", 1))
    result = bench("headroom.py", path)
    assert result.code != 0
    assert "non-numeric" in result.stderr
