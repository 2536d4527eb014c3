#!/usr/bin/env python3
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# The kit's models compile in Icarus only as their functional views, and UNIT_DELAY gives
# every cell 1 ns. Nothing gives a flop an initial value, so unknown states stay unknown.
DEFINES = ["-DFUNCTIONAL", "-DUNIT_DELAY=#1"]

# bias_ok from en and the start: 1 us (5 clocks, as the bias block), the model's default (3 us,
# 15 clocks, just after the count has stopped at N0 = 12 to wait for it) and 41 clocks, then bias_ok
# lost in the clock after the first bias_good, and en tied high from time zero
CASES = {
    "bias_early": (1e-6, "en_low"),
    "bias_default": (None, "en_low"),
    "bias_late": (8e-6, "en_low"),
    "late_loss": (None, "late_loss"),
    "en_high": (None, "en_high"),
}
SEED = 1


class BenchError(Exception):
    pass


def cell_models():
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise BenchError("PDK_ROOT is not set")
    folder = os.path.join(pdk, "sky130A", "libs.ref", "sky130_fd_sc_hd", "verilog")
    files = [os.path.join(folder, name) for name in ("primitives.v", "sky130_fd_sc_hd.v")]
    for path in files:
        if not os.path.isfile(path):
            raise BenchError(f"missing cell models: {path}")
    return files


def run(command, log_path):
    result = subprocess.run(command, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    with open(log_path, "w") as handle:
        handle.write(result.stdout)
    if result.returncode != 0:
        raise BenchError(f"{' '.join(command[:2])} failed with code {result.returncode}, see {log_path}\n"
                         + result.stdout[-2000:])
    return result.stdout


def compile_bench(folder, name, sources):
    image = os.path.join(folder, name + ".vvp")
    run(["iverilog", "-g2012", *DEFINES, "-o", image, *sources, *cell_models()],
        os.path.join(folder, name + ".compile.log"))
    return image


def figure(text, name, log_path):
    """The one integer that a run printed as 'name = N'."""
    values = re.findall(rf"^{name} = (-?\d+)\s*$", text, re.MULTILINE)
    if len(values) != 1:
        raise BenchError(f"expected one '{name} = N' line in {log_path}, found {len(values)}")
    if re.search(r"^(FATAL|ERROR|VVP ERROR)|\$fatal", text, re.MULTILINE):
        raise BenchError(f"the simulation reported an error, see {log_path}")
    return int(values[0])


def main():
    folder = os.environ.get("SIGNOFF_DIR") or (sys.argv[1] if len(sys.argv) > 1 else None)
    if not folder:
        raise BenchError("give a run folder or set SIGNOFF_DIR")
    os.makedirs(folder, exist_ok=True)
    folder = os.path.abspath(folder)

    # RESET TEST
    image = compile_bench(folder, "seq_reset", ["benches/seq_reset_tb.sv", "rtl/seq.sv"])
    log_path = os.path.join(folder, "seq_reset.log")
    text = run(["vvp", "-n", image], log_path)
    unknown = figure(text, "unknown_outputs", log_path)
    unsafe = figure(text, "unsafe_starts", log_path)
    print(f"seq_reset: {unknown} unknown outputs, {unsafe} unsafe start counts")

    # SELF-CHECKING BENCH AROUND THE MODEL
    image = compile_bench(folder, "seq_tb", ["benches/seq_tb.sv", "model/baudwake.sv", "rtl/seq.sv"])
    failures = 0
    for case, (t_bias_ok, start) in CASES.items():
        command = ["vvp", "-n", image, f"+seed={SEED}", f"+start={start}"]
        if t_bias_ok is not None:
            command.append(f"+t_bias_ok={t_bias_ok}")
        log_path = os.path.join(folder, f"seq_tb_{case}.log")
        text = run(command, log_path)
        count = figure(text, "failures", log_path)
        bias = figure(text, "bias_ok_clocks", log_path)
        print(f"seq_tb {case}: bias_ok {bias} clocks after en, {count} failures")
        failures += count

    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")
    print(f"unsafe_starts = {unsafe}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError) as error:
        print(f"seq_tb: {error}", file=sys.stderr)
        sys.exit(1)
