import os
import shutil
import subprocess
import sys
import time

import pytest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "scripts"))

from analysis.model_run import finish_ngspice
from bench_times import bench_table, run_table, run_times


def make_run(folder, log_text, wall):
    folder.mkdir(parents=True)
    deck = folder / "run.sp"
    deck.write_text("* deck\n")
    log = folder / "run.log"
    log.write_text(log_text)
    start = time.time() - 1000
    os.utime(deck, (start, start))
    os.utime(log, (start + wall, start + wall))


def test_cpu_and_wall_per_run(tmp_path):
    make_run(tmp_path / "pd" / "ff_hot", "ipd_ua = 4.2\n\nngspice_user_cpu_s = 90.00\n", 120)
    make_run(tmp_path / "mod" / "tt" / "vin_p0p4", "x\nngspice_user_cpu_s = 600.5\n", 900)
    make_run(tmp_path / "mod" / "tt" / "vin_0p0", "a run that ended without its figure\n", 600)
    times = run_times(tmp_path)
    assert sorted(times) == ["mod", "pd"]
    assert times["pd"][0][1] == pytest.approx(120, abs=1)
    assert times["pd"][0][2] == pytest.approx(90.0)
    assert sorted(cpu for _, _, cpu in times["mod"] if cpu is not None) == [600.5]

    table = bench_table(times, 3600)
    mod_row = next(line for line in table if line.startswith("| mod |"))
    assert mod_row.split(" | ")[1:] == ["2", "15.0", "25.0", "10.0", "10.0", "1 |"]
    runs = run_table(times)
    assert any("vin_0p0" in line and line.endswith("| unread |") for line in runs)
    assert not any("| 0.00 |" in line for line in runs)


def test_a_linked_file_counts_at_the_time_of_its_link(tmp_path):
    target = tmp_path / "build" / "seq_logic.vvp"
    target.parent.mkdir()
    target.write_text("compiled")
    long_ago = time.time() - 100000
    os.utime(target, (long_ago, long_ago))
    folder = tmp_path / "spec" / "mod" / "tt" / "vin_p0p0"
    make_run(folder, "ngspice_user_cpu_s = 500.0\n", 600)
    (folder / "seq_logic.vvp").symlink_to(target)
    link_time = os.lstat(folder / "run.sp").st_mtime
    os.utime(folder / "seq_logic.vvp", (link_time, link_time), follow_symlinks=False)
    times = run_times(tmp_path / "spec")
    assert times["mod"][0][1] == pytest.approx(600, abs=1)


def test_a_run_without_its_deck_fails(tmp_path):
    folder = tmp_path / "pd" / "tt"
    folder.mkdir(parents=True)
    (folder / "run.log").write_text("ngspice_user_cpu_s = 1\n")
    with pytest.raises(ValueError):
        run_times(tmp_path)


def test_script_fails_on_a_missing_folder(tmp_path):
    result = subprocess.run([sys.executable, os.path.join(ROOT, "scripts", "bench_times.py"), str(tmp_path / "none"),
                             "--total", "1"], capture_output=True, text=True)
    assert result.returncode != 0 and "not a folder" in result.stderr
    result = subprocess.run([sys.executable, os.path.join(ROOT, "scripts", "bench_times.py"), str(tmp_path),
                             "--total", "1"], capture_output=True, text=True)
    assert result.returncode != 0 and "no run.log" in result.stderr


def test_finish_writes_the_child_cpu(tmp_path):
    # the child spends about half a second of user CPU and prints its own count of it last
    log = open(tmp_path / "run.log", "w")
    busy = "import os\ntotal = 0\nwhile os.times().user < 0.5:\n    total += sum(range(10000))\nprint(os.times().user)\n"
    process = subprocess.Popen([sys.executable, "-c", busy], stdout=log, stderr=subprocess.STDOUT)
    assert finish_ngspice(process, log) == 0
    own, figure = (tmp_path / "run.log").read_text().split("ngspice_user_cpu_s = ")
    assert float(figure) == pytest.approx(float(own), abs=0.05)
    assert float(figure) > 0.45


def test_finish_without_waiting_leaves_a_running_child(tmp_path):
    log = open(tmp_path / "run.log", "w")
    process = subprocess.Popen([sys.executable, "-c", "import time; time.sleep(1)"], stdout=log)
    assert finish_ngspice(process, log, wait=False) is None
    assert not log.closed
    assert finish_ngspice(process, log) == 0
    assert "ngspice_user_cpu_s = " in (tmp_path / "run.log").read_text()


def test_finish_keeps_the_time_of_the_last_write(tmp_path):
    # the run ends at once, and is reaped a second later, as a bench that waits in turn does
    log = open(tmp_path / "run.log", "w")
    process = subprocess.Popen([sys.executable, "-c", "print(1)"], stdout=log, stderr=subprocess.STDOUT)
    time.sleep(1.0)
    ended = time.time() - 1.0
    assert finish_ngspice(process, log) == 0
    assert os.stat(tmp_path / "run.log").st_mtime == pytest.approx(ended, abs=0.5)


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
def test_deck_line_prints_ngspice_cpu(tmp_path):
    deck = tmp_path / "run.sp"
    deck.write_text(f"""cpu line
V1 a 0 pulse(0 1 0 1n 1n 5n 10n)
R1 a b 1k
C1 b 0 1p
.control
tran 0.1n 2u
shell sh {ROOT}/scripts/ngspice_cpu.sh
.endc
.end
""")
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0
    lines = [line for line in result.stdout.splitlines() if line.startswith("ngspice_user_cpu_s = ")]
    assert len(lines) == 1
    assert 0.0 <= float(lines[0].split("=")[1]) < 10.0
