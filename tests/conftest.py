import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))


@dataclass
class Result:
    code: int
    stdout: str
    stderr: str
    figures: dict = field(default_factory=dict)
    notes: list = field(default_factory=list)


def write_wrdata(path, names, *columns):
    """Write columns the way ngspice wrdata does with wr_singlescale and wr_vecnames."""
    lines = ["".join(f" {name:<15}" for name in names)]
    lines += ["".join(f"{value: .8e} " for value in row) for row in zip(*columns)]
    Path(path).write_text("\n".join(lines) + "\n")
    return Path(path)


def run_script(script, *arguments):
    done = subprocess.run([sys.executable, str(ROOT / "benches" / script), *map(str, arguments)],
                          capture_output=True, text=True, cwd=ROOT)
    result = Result(done.returncode, done.stdout, done.stderr)
    for line in done.stdout.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            result.figures[name] = float(value)
        else:
            result.notes.append(line)
    return result


def spoil(text, how):
    lines = text.splitlines()
    fields = lines[5].split()
    if how == "text":
        lines[5] = " ".join([fields[0], "1.0x", *fields[2:]])
    elif how == "columns":
        lines[5] = " ".join(fields[:-1])
    elif how == "nan":
        lines[5] = " ".join([fields[0], "nan", *fields[2:]])
    elif how == "order":
        lines[5], lines[6] = lines[6], lines[5]
    elif how == "empty":
        lines = lines[:1]
    return "\n".join(lines) + "\n"


@pytest.fixture
def wrdata():
    return write_wrdata


@pytest.fixture
def bench():
    return run_script


@pytest.fixture(params=["text", "columns", "nan", "order", "empty"])
def garbled(request):
    """Turn a good wrdata file into a bad one, once for each kind of damage."""
    def damage(path):
        path.write_text(spoil(path.read_text(), request.param))
        return path
    return damage
