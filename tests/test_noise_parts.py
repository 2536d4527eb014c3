import math
import os
import sys

import pytest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, os.path.join(ROOT, "benches"))

import noise_parts


def totals_text(parts, separator=".", total=None):
    """ngspice 'print all' lines for the given {device: volts}, each with two sub-parts."""
    lines = []
    for device, value in parts.items():
        lines.append(f"inoise_total{separator}{device} = {value:.10e}")
        lines.append(f"inoise_total{separator}{device}{separator}1overf = {0.8 * value:.10e}")
        lines.append(f"inoise_total{separator}{device}{separator}id = {0.6 * value:.10e}")
    if total is None:
        total = math.sqrt(sum(value * value for value in parts.values()))
    lines.append(f"inoise_total = {total:.10e}")
    lines.append(f"onoise_total = {1e3 * total:.10e}")
    return "\n".join(lines) + "\n"


PARTS = {
    "r.xdut.xrp1.x0.rbody": 3e-6,
    "r.xdut.xrn4.x0.rbody": 4e-6,
    "m.xdut.xdac.xmpp.msky130_fd_pr__pfet_01v8_lvt": 12e-6,
    "r.xdut.xdac.xrpp1.x0.rbody": 5e-6,
    "m.xdut.xota.xm1.msky130_fd_pr__nfet_01v8_lvt": 2e-6,
    "r.xdut.xota.xrsp1.x0.rbody": 1e-6,
    "r.xr2p1.x0.rbody": 0.5e-6,
}


def write(tmp_path, text):
    path = tmp_path / "noise_parts.txt"
    path.write_text(text)
    return str(path)


# GROUPING

@pytest.mark.parametrize("separator", [".", "_"])
def test_groups_known_answer(tmp_path, separator):
    parts = noise_parts.group(noise_parts.read_totals(write(tmp_path, totals_text(PARTS, separator))))
    assert parts["in_r1_uv"] == pytest.approx(5.0)
    assert parts["in_dac_uv"] == pytest.approx(13.0)
    assert parts["in_ota_uv"] == pytest.approx(math.sqrt(5.0))
    assert parts["in_other_uv"] == pytest.approx(0.5)


def test_sub_parts_are_not_counted_twice(tmp_path):
    devices = noise_parts.device_totals(noise_parts.read_totals(write(tmp_path, totals_text(PARTS))))
    assert sorted(devices) == sorted(PARTS)


def test_ota_resistors_are_not_input_resistors(tmp_path):
    only = {"r.xdut.xota.xrsp1.x0.rbody": 3e-6}
    parts = noise_parts.group(noise_parts.read_totals(write(tmp_path, totals_text(only))))
    assert parts["in_r1_uv"] == 0.0
    assert parts["in_ota_uv"] == pytest.approx(3.0)


# BAD INPUT

def test_parts_that_miss_the_total_fail(tmp_path):
    text = totals_text(PARTS, total=2 * math.sqrt(sum(value * value for value in PARTS.values())))
    with pytest.raises(ValueError):
        noise_parts.group(noise_parts.read_totals(write(tmp_path, text)))


def test_missing_total_fails(tmp_path):
    text = "\n".join(line for line in totals_text(PARTS).splitlines() if not line.startswith("inoise_total ="))
    with pytest.raises(ValueError):
        noise_parts.read_totals(write(tmp_path, text))


def test_garbled_file_fails(tmp_path, monkeypatch, capsys):
    write(tmp_path, "inoise_total = 1e-5\nnot a number line\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert noise_parts.main() == 1
    assert "=" not in capsys.readouterr().out


def test_missing_file_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "absent"))
    assert noise_parts.main() == 1
