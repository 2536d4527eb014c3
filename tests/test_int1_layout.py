import os
import subprocess

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
PYTHON_EXE = os.environ.get("PYTHON_EXE") or "python3"

# Seeds 1 and 2 put channel 0's outp and vss tracks in opposite orders when ties follow set order.
SEEDS = ("1", "2")

# Every shape of the flattened cell, one line each, sorted within its layer
DUMP = """
import sys
import klayout.db as db

layout = db.Layout()
layout.read(sys.argv[1])
top = layout.top_cell()
for index in layout.layer_indexes():
    info = layout.get_info(index)
    lines = []
    shapes = top.begin_shapes_rec(index)
    while not shapes.at_end():
        shape = shapes.shape()
        if shape.is_text():
            text = shape.text.transformed(shapes.trans())
            lines.append(f"text {text.string} {text.x} {text.y}")
        elif not shape.is_edge() and not shape.is_point():
            lines.append(str(shape.polygon.transformed(shapes.trans())))
        else:
            sys.exit(f"unexpected shape on {info.layer}/{info.datatype}: {shape}")
        shapes.next()
    for line in sorted(lines):
        print(f"{info.layer}/{info.datatype} {line}")
"""


def run(command, env=None):
    result = subprocess.run(command, env=env, capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, f"{' '.join(command[:2])} exited {result.returncode}: {result.stderr}"
    return result.stdout


def draw(seed, folder):
    gds = os.path.join(folder, f"int1_seed{seed}.gds")
    run([PYTHON_EXE, os.path.join(ROOT, "layout", "int1.py"), gds], dict(os.environ, PYTHONHASHSEED=seed))
    dump = run([PYTHON_EXE, "-c", DUMP, gds])
    layers = {}
    for line in dump.splitlines():
        layer, shape = line.split(" ", 1)
        layers.setdefault(layer, []).append(shape)
    return layers


def test_int1_draws_the_same_shapes_under_two_hash_seeds(tmp_path):
    first, second = (draw(seed, str(tmp_path)) for seed in SEEDS)

    assert {"68/20", "69/20", "89/44"} <= set(first), f"int1 drew layers {sorted(first)} only"
    assert sum(len(shapes) for shapes in first.values()) > 10000
    assert sorted(first) == sorted(second)
    differ = {}
    for layer in first:
        only_first = set(first[layer]) - set(second[layer])
        only_second = set(second[layer]) - set(first[layer])
        if only_first or only_second or len(first[layer]) != len(second[layer]):
            differ[layer] = (len(only_first), len(only_second))
    assert not differ, f"shapes that differ between PYTHONHASHSEED={SEEDS[0]} and {SEEDS[1]}, by layer: {differ}"
