import os
import sys

import pytest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, ROOT)

from analysis.bitstream import RecordError
from analysis.cosim import LINK, VVP, cpu_so_far, model_card, run_ngspice


def test_model_card_links_the_compiled_cells_under_a_lowercase_name(tmp_path):
    root = tmp_path / "Project"
    (root / os.path.dirname(VVP)).mkdir(parents=True)
    (root / VVP).write_text("compiled")
    folder = tmp_path / "Run"
    folder.mkdir()
    card = model_card(str(folder), str(root))
    assert f'sim_args=["{LINK}"]' in card and "d_cosim" in card and "delay=" in card
    assert LINK == LINK.lower()
    assert os.path.realpath(folder / LINK) == os.path.realpath(root / VVP)
    # a second run in the same folder replaces the link
    model_card(str(folder), str(root))


def test_model_card_without_the_compiled_cells_is_an_error(tmp_path):
    with pytest.raises(RecordError, match="make build"):
        model_card(str(tmp_path), str(tmp_path))


def test_cpu_so_far_reads_a_live_process_and_none_for_a_gone_one():
    assert cpu_so_far(os.getpid()) >= 0
    assert cpu_so_far(2 ** 22 + 12345) is None


def test_a_failing_ngspice_run_raises_and_names_its_log(tmp_path):
    progress = tmp_path / "progress.txt"
    with pytest.raises(RecordError, match="run.log"):
        run_ngspice(str(tmp_path / "run"), "broken deck\n.include /no/such/file.spice\n.end\n", "test",
                    progress=str(progress))
    assert "test: started" in progress.read_text()
