import json
import os
import re
import subprocess
import sys

import pytest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import seq_cosim  # noqa: E402

SC_HD = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.ref", "sky130_fd_sc_hd")
CELLS = os.path.join(SC_HD, "spice", "sky130_fd_sc_hd.spice")
LIBERTY = os.path.join(SC_HD, "lib", "sky130_fd_sc_hd__tt_025C_1v80.lib")
JSON = os.path.join(ROOT, "build", "seq.json")
PORTS = "clk en bias_ok q pd pdb rst_int clk_cmp dout ready"
KEPT = ("pd_driver", "pdb_driver", "sync_gate", "run_gate", "cmp_gate")
INPUTS = ["bias_ok", "en", "q", "run_clk", "sync_clk"]
OUTPUTS = ["dout", "en_sync", "ready", "rst_int", "run_cmp"]

def write_split(folder, keep=" ".join(KEPT)):
    paths = {name: os.path.join(folder, name) for name in ("cosim.spice", "logic.v", "split.spice", "top.spice")}
    status = seq_cosim.main(["--json", JSON, "--cells", CELLS, "--liberty", LIBERTY, "--top", "seq",
                             "--ports", PORTS, "--keep", keep, "--cosim", paths["cosim.spice"],
                             "--verilog", paths["logic.v"], "--split", paths["split.spice"],
                             "--macro", os.path.join(ROOT, "blocks", "baudwake.spice"), paths["top.spice"]])
    return status, paths


def subckt_lines(path, name):
    lines = open(path).read().splitlines()
    start = lines.index(next(line for line in lines if line.startswith(f".subckt {name} ")))
    end = lines.index(f".ends {name}")
    return lines[start:end + 1]


# NETLISTS

def test_cosim_keeps_the_drivers_and_gates_and_bridges_the_rest(tmp_path):
    status, paths = write_split(str(tmp_path))
    assert status == 0
    body = subckt_lines(paths["cosim.spice"], "seq_cosim")
    assert body[0].split()[1:] == ["seq_cosim", "vdd", "vss"] + PORTS.split()
    assert sorted(line.split()[0] for line in body if line.startswith("X")) == sorted(f"X{name}" for name in KEPT)

    logic = next(line for line in body if line.startswith("Alogic"))
    inputs, outputs = re.findall(r"\[([^\]]*)\]", logic)
    assert inputs.split() == [f"d_{net}" for net in INPUTS]
    assert outputs.split() == [f"d_{net}" for net in OUTPUTS]
    assert sorted(line.split()[1] for line in body if line.startswith("Cpin_")) == sorted(INPUTS)
    assert sorted(line.split()[2] for line in body if line.startswith("Rout_")) == sorted(OUTPUTS)
    assert "in_low={vdd/2}" in " ".join(body) and "out_high={vdd}" in " ".join(body)


def test_split_puts_every_replaced_cell_on_its_own_supply(tmp_path):
    _, paths = write_split(str(tmp_path))
    design = json.load(open(JSON))
    body = subckt_lines(paths["split.spice"], "seq_split")
    instances = [line.split() for line in body if line.startswith("X")]
    assert len(instances) == len(design["modules"]["seq"]["cells"])
    for words in instances:
        kept = words[0][1:] in KEPT
        assert ("vdd_cells" in words) != kept, words[0]


def test_macro_runs_its_sequencer_in_cosim(tmp_path):
    _, paths = write_split(str(tmp_path))
    text = open(paths["top.spice"]).read()
    assert ".subckt baudwake_cosim vdd vss inp inn vcm clk en dout ready" in text
    assert re.search(r"^Xseq .* seq_cosim$", text, re.MULTILINE)
    assert not re.search(r" seq$", text, re.MULTILINE)


# ERRORS

def test_a_kept_cell_that_is_not_there_is_an_error(tmp_path, capsys):
    status, _ = write_split(str(tmp_path), keep="pd_driver no_such_gate")
    assert status == 1
    assert "Xno_such_gate" in capsys.readouterr().err


def test_a_macro_without_a_sequencer_is_an_error(tmp_path):
    source = tmp_path / "top.spice"
    source.write_text(".subckt baudwake vdd vss\nR1 vdd vss 1k\n.ends baudwake\n")
    with pytest.raises(seq_cosim.CosimError, match="0 seq instances"):
        seq_cosim.write_top(str(source), str(tmp_path / "out.spice"))


# EQUIVALENCE
# The co-simulated cells with the kept cells wired back in Verilog must be the synthesized netlist.

WRAPPER = """`timescale 1ns / 1ps
module split (input wire clk, en, bias_ok, q, output wire pd, pdb, rst_int, clk_cmp, dout, ready);
    wire sync_clk, run_clk, en_sync, run_cmp;
    sky130_fd_sc_hd__inv_4 pd_driver (.A(en), .Y(pd));
    sky130_fd_sc_hd__buf_4 pdb_driver (.A(en), .X(pdb));
    sky130_fd_sc_hd__dlclkp_1 sync_gate (.CLK(clk), .GATE(en), .GCLK(sync_clk));
    sky130_fd_sc_hd__dlclkp_1 run_gate (.CLK(sync_clk), .GATE(en_sync), .GCLK(run_clk));
    sky130_fd_sc_hd__dlclkp_2 cmp_gate (.CLK(run_clk), .GATE(run_cmp), .GCLK(clk_cmp));
    seq_logic cells (.din({bias_ok, en, q, run_clk, sync_clk}), .dq({dout, en_sync, ready, rst_int, run_cmp}));
endmodule

module bench;
    reg clk = 0, en = 0, bias_ok = 0, q = 0;
    wire [5:0] whole, parts;
    integer seed = 7, step, mismatches = 0;
    seq reference (.clk(clk), .en(en), .bias_ok(bias_ok), .q(q), .pd(whole[0]), .pdb(whole[1]),
                   .rst_int(whole[2]), .clk_cmp(whole[3]), .dout(whole[4]), .ready(whole[5]));
    split cosim (.clk(clk), .en(en), .bias_ok(bias_ok), .q(q), .pd(parts[0]), .pdb(parts[1]),
                 .rst_int(parts[2]), .clk_cmp(parts[3]), .dout(parts[4]), .ready(parts[5]));
    always #97.65625 clk = !clk;
    initial begin
        for (step = 0; step < 6000; step = step + 1) begin
            #13;
            q = $random(seed);
            if (($random(seed) & 255) == 0) en = !en;
            if (($random(seed) & 127) == 0) bias_ok = !bias_ok;
            #30;
            if (whole !== parts) mismatches = mismatches + 1;
        end
        $display("mismatches = %0d", mismatches);
        $finish;
    end
endmodule
"""


def test_cosim_cells_with_the_kept_cells_equal_the_synthesized_sequencer(tmp_path):
    _, paths = write_split(str(tmp_path))
    whole = str(tmp_path / "seq.v")
    subprocess.run(["yosys", "-q", "-p", f"read_json {JSON}; write_verilog -noattr {whole}"], check=True, timeout=120)
    bench = tmp_path / "bench.v"
    bench.write_text(WRAPPER)
    binary = str(tmp_path / "bench.vvp")
    compiled = subprocess.run(["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=", "-s", "bench", "-o", binary,
                               os.path.join(SC_HD, "verilog", "primitives.v"),
                               os.path.join(SC_HD, "verilog", "sky130_fd_sc_hd.v"),
                               whole, paths["logic.v"], str(bench)], capture_output=True, text=True, timeout=300)
    assert compiled.returncode == 0, compiled.stderr
    result = subprocess.run(["vvp", "-n", binary], capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stderr
    assert "mismatches = 0" in result.stdout, result.stdout
