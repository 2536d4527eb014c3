import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))

from analysis.bitstream import CLOCK_PERIOD, RecordError, density
from analysis.ideal_loop import window_density
from analysis.model_run import (CMP_CLOCKS, MODEL_NAMES, ModelError, band_rms, comparator, dac1_node,
                                edge_deck, fit_noise, full_scale, gain_table, output_range, read_figures,
                                run_model, write_parameters)
from mod import agreement_pct


# NOISE FIT

def test_fit_noise_recovers_floor_and_flicker():
    frequency = np.logspace(0, math.log10(20e3), 44)
    density = np.sqrt((120e-9) ** 2 + (3e-6) ** 2 / frequency)
    fit = fit_noise(frequency, density)
    assert fit["floor"] == pytest.approx(120e-9, rel=1e-4)
    assert fit["flicker"] == pytest.approx(3e-6, rel=1e-4)
    assert fit["lorentz"] == pytest.approx(0.0, abs=1e-9)
    assert fit["error"] < 1e-4


def test_fit_noise_recovers_a_first_order_term():
    frequency = np.logspace(0, math.log10(20e3), 44)
    corner = 10 ** 2.5
    density = np.sqrt((130e-9) ** 2 + (2e-6) ** 2 / (1 + (frequency / corner) ** 2))
    fit = fit_noise(frequency, density)
    assert fit["corner"] == pytest.approx(corner, rel=1e-6)
    assert fit["lorentz"] == pytest.approx(2e-6, rel=1e-3)
    assert fit["floor"] == pytest.approx(130e-9, rel=1e-3)


def test_fit_noise_places_a_corner_of_a_few_hertz():
    # a leaker on DAC1's gate at 125 C: a 2.5 Hz corner on a 130 nV floor
    frequency = np.logspace(0, math.log10(20e3), 44)
    corner = 10 ** 0.4
    density = np.sqrt((130e-9) ** 2 + (20e-6) ** 2 / (1 + (frequency / corner) ** 2))
    fit = fit_noise(frequency, density)
    assert fit["corner"] == pytest.approx(corner, rel=1e-6)
    assert fit["lorentz"] == pytest.approx(20e-6, rel=1e-3)


def test_fit_noise_sees_a_doubled_floor():
    frequency = np.logspace(1, math.log10(20e3), 30)
    fit = fit_noise(frequency, np.full(30, 240e-9))
    assert fit["floor"] == pytest.approx(240e-9, rel=1e-6)


def test_band_rms_of_a_flat_density():
    frequency = np.linspace(10, 20e3, 50)
    assert band_rms(frequency, np.full(50, 100e-9)) == pytest.approx(100e-9 * math.sqrt(20e3 - 10))


def test_fit_noise_rejects_a_negative_density():
    frequency = np.logspace(1, 4, 10)
    density = np.full(10, 1e-7)
    density[3] = -1e-7
    with pytest.raises(ModelError):
        fit_noise(frequency, density)


def test_fit_noise_rejects_too_few_points():
    with pytest.raises(ModelError):
        fit_noise([1e3, 2e3], [1e-7, 1e-7])


# OUTPUT RANGE

def test_output_range_interpolates_the_6_db_point():
    swings = [0.0, 0.4, 0.8, 1.2, 1.6]
    gains = [70.0, 69.0, 67.0, 63.0, 50.0]
    assert output_range(swings, gains) == pytest.approx(0.8 + 0.4 * 3 / 4)


def test_output_range_reads_magnitudes_of_a_negative_sweep():
    assert output_range([0.0, -0.5, -1.0], [60.0, 57.0, 50.0]) == pytest.approx(0.5 + 0.5 * 3 / 7)


def test_output_range_without_the_drop_is_the_last_swing():
    assert output_range([0.0, 0.5, 1.0], [60.0, 59.0, 58.0]) == pytest.approx(1.0)


def test_output_range_rejects_a_swing_that_does_not_grow():
    with pytest.raises(ModelError):
        output_range([0.0, 0.5, 0.4], [60.0, 59.0, 50.0])


# FIGURES

def write(tmp_path, text):
    path = tmp_path / "run.log"
    path.write_text(text)
    return str(path)


def test_read_figures_takes_named_values(tmp_path):
    path = write(tmp_path, "Doing analysis\nc1 = 8.2E-12\nugf1 = 3.6E+07\nother = 1\n")
    assert read_figures(path, ["c1", "ugf1"]) == {"c1": 8.2e-12, "ugf1": 3.6e7}


def test_read_figures_fails_on_a_missing_figure(tmp_path):
    path = write(tmp_path, "c1 = 8.2E-12\nswing1 = \n")
    with pytest.raises(ModelError):
        read_figures(path, ["c1", "swing1"])


def test_read_figures_fails_on_a_garbled_or_repeated_figure(tmp_path):
    with pytest.raises(ModelError):
        read_figures(write(tmp_path, "c1 = 8.2x\n"), ["c1"])
    with pytest.raises(ModelError):
        read_figures(write(tmp_path, "c1 = 1\nc1 = 2\n"), ["c1"])
    with pytest.raises(ModelError):
        read_figures(write(tmp_path, "c1 = nan\n"), ["c1"])


def test_read_figures_fails_on_an_ngspice_error(tmp_path):
    with pytest.raises(ModelError):
        read_figures(write(tmp_path, 'Error: RHS "k + 1" invalid\nc1 = 1\n'), ["c1"])


def test_read_figures_fails_on_a_missing_file(tmp_path):
    with pytest.raises(ModelError):
        read_figures(str(tmp_path / "none.log"), ["c1"])


# FULL SCALE AND AGREEMENT

def test_full_scale_is_twice_the_mean_current_times_r1():
    assert full_scale({"i1_q1": 4.1e-6, "i1_q0": 3.9e-6, "r1": 100e3}) == pytest.approx(0.8)


def test_agreement_takes_the_worst_input_in_either_order():
    transistors = [(-0.4, -0.497), (0.0, 0.001), (0.4, 0.498)]
    model = {-0.4: (-0.500, 92), 0.0: (0.0, 92), 0.4: (0.500, 92)}
    assert agreement_pct(transistors, model) == pytest.approx(0.3)
    transistors = [(-0.4, -0.4995), (0.0, 0.004), (0.4, 0.499)]
    assert agreement_pct(transistors, model) == pytest.approx(0.4)


def test_agreement_needs_every_input():
    with pytest.raises(RecordError):
        agreement_pct([(-0.4, -0.5), (0.4, 0.5)], {-0.4: (-0.5, 92)})


# MODEL

IDEAL = {
    "r1": 100e3, "c1": 8e-12, "r2": 200e3, "c2": 1.5e-12, "i1_q1": 4e-6, "i1_q0": 4e-6,
    "i2_q1": 1.5 * 4e-6 * CLOCK_PERIOD / (200e3 * 8e-12), "i2_q0": 1.5 * 4e-6 * CLOCK_PERIOD / (200e3 * 8e-12),
    "gain1": 1e12, "gain2": 1e12, "ugf1": 1e12, "ugf2": 1e12, "swing1": 100.0, "swing2": 100.0,
    "t_cmp": 0.0, "vos_cmp": 0.0, "t_bias_ok": 1e-6, "t_ota": 2e-6, "t_release": 3e-6, "dac1_step": 0.0, "dac1_tau": 1e3,
    "dac1_edge_rise": 0.0, "dac1_edge_fall": 0.0, "dac2_edge_rise": 0.0, "dac2_edge_fall": 0.0,
    "noise1_floor": 0.0, "noise1_flicker": 0.0, "noise1_lorentz": 0.0, "noise1_corner": 10.0,
    "noise2_floor": 0.0, "noise2_flicker": 0.0, "noise2_lorentz": 0.0, "noise2_corner": 10.0,
}


def test_ideal_model_gives_the_difference_equation_densities(tmp_path):
    assert set(IDEAL) == set(MODEL_NAMES)
    params = str(tmp_path / "params.txt")
    write_parameters(params, IDEAL, "test")
    for vin in (-0.3, 0.25):
        bits, figures = run_model(str(tmp_path), params, "dc", 256, vin=vin)
        skip = int(figures["decisions_before_ready"]) - 1
        assert density(bits) == pytest.approx(window_density(vin / 0.8, skip, first_bit=0, settle=1), abs=1e-12)


def model_density(tmp_path, name, params, vin):
    path = str(tmp_path / f"{name}.txt")
    write_parameters(path, params, "test")
    bits, _ = run_model(str(tmp_path), path, name, 256, vin=vin)
    return density(bits)


def test_gain_table_acts_as_the_gain_it_holds(tmp_path):
    # a table that drops from 69.5 to 40 dB at once must act as a flat gain of 40 dB, and a flat
    # table must change nothing
    base = dict(IDEAL, gain1=3000.0, gain2=3000.0, ugf1=40e6, ugf2=40e6)
    top = 20 * math.log10(3000.0)
    for vin in (-0.5, 0.6):
        flat = model_density(tmp_path, "flat", base, vin)
        low = model_density(tmp_path, "low", dict(base, gain1=100.0), vin)
        table = model_density(tmp_path, "table", dict(base, gain1_table=[(0.0, top), (1e-4, 40.0), (5.0, 40.0)]), vin)
        same = model_density(tmp_path, "same", dict(base, gain1_table=[(0.0, top), (5.0, top)]), vin)
        assert abs(low - flat) > 1e-3
        assert table == pytest.approx(low, abs=2.5e-4)
        assert same == flat


def test_gain_table_rejects_a_shrinking_swing(tmp_path):
    params = tmp_path / "params.txt"
    write_parameters(str(params), IDEAL, "test")
    with open(params, "a") as handle:
        handle.write("gain1_swing_0 0\ngain1_db_0 60\ngain1_swing_1 0.5\ngain1_db_1 60\n"
                     "gain1_swing_2 0.4\ngain1_db_2 50\n")
    with pytest.raises(ModelError, match="must start at zero or above and grow"):
        run_model(str(tmp_path), str(params), "dc", 16)


def test_gain_table_from_a_sweep():
    table = gain_table([0.002, 0.1, 0.2, 0.3, 0.29], [65.7, 65.6, 65.4, 65.0, 40.0])
    assert table == [(0.0, 65.7), (0.1, 65.6), (0.2, 65.4), (0.3, 65.0)]
    with pytest.raises(ModelError):
        gain_table([0.1, 0.0], [60, 60])
    with pytest.raises(ModelError):
        gain_table([0.0, 0.1], [60, float("nan")])


def test_release_step_decays_with_its_time_constant(tmp_path):
    # DAC1 5 % high from the release: held, it scales the density by 1/1.05; with a 1 ns time
    # constant it is gone long before ready
    stepped = dict(IDEAL, dac1_step=0.05)
    plain = model_density(tmp_path, "plain", IDEAL, 0.6)
    held = model_density(tmp_path, "held", stepped, 0.6)
    gone = model_density(tmp_path, "gone", dict(stepped, dac1_tau=1e-9), 0.6)
    assert held == pytest.approx(plain / 1.05, abs=5e-3)
    assert gone == pytest.approx(plain, abs=5e-4)


def test_dac1_node_in_extracted_and_schematic_netlists(tmp_path):
    extracted = tmp_path / "extracted.spice"
    extracted.write_text(".subckt int1 vdd vss\nC0 xdac_ng vss 1f\nC1 xdac_ngx vss 1f\n.ends\n")
    assert dac1_node(str(extracted), "ng") == "xint1.xdac_ng"
    schematic = tmp_path / "schematic.spice"
    schematic.write_text(".subckt dac1 vdd vss ng\n.ends\n")
    assert dac1_node(str(schematic), "ng") == "xint1.xdac.ng"
    neither = tmp_path / "neither.spice"
    neither.write_text(".subckt int1 vdd vss\nC0 xdac_ngx vss 1f\n.ends\n")
    with pytest.raises(ModelError):
        dac1_node(str(neither), "ng")
    with pytest.raises(ModelError):
        dac1_node(str(tmp_path / "missing.spice"), "ng")


def test_model_fails_on_an_unknown_parameter(tmp_path):
    params = tmp_path / "params.txt"
    params.write_text("r1 100e3\nr3 1\n")
    with pytest.raises(ModelError, match="unknown parameter"):
        run_model(str(tmp_path), str(params), "dc", 16)


def test_model_fails_on_an_unparsed_line(tmp_path):
    params = tmp_path / "params.txt"
    params.write_text("# comment\n\nr1 100e3 # trailing comment\nc1 eight\n")
    with pytest.raises(ModelError, match="expected 'name value'"):
        run_model(str(tmp_path), str(params), "dc", 16)


def test_model_fails_on_a_missing_parameter_file(tmp_path):
    with pytest.raises(ModelError, match="cannot open"):
        run_model(str(tmp_path), str(tmp_path / "none.txt"), "dc", 16)


# COMPARATOR SERVO RECORD

def servo_record(path, delay, offset, clocks=CMP_CLOCKS):
    """A cmp.txt with q toggling `delay` after every clock edge and the input dithering around `offset`."""
    period = CLOCK_PERIOD
    times = np.arange(0, 20e-9 + clocks * period + 10e-9, 0.05e-9)
    edges = 20.5e-9 + period * np.arange(clocks)
    clk = np.where(((times - 20e-9) % period < period / 2) & (times >= 20e-9), 1.8, 0.0)
    decisions = np.searchsorted(edges + delay, times)  # switchings so far
    q = np.where(decisions % 2 == 1, 1.8, 0.0)
    dither = np.where(np.searchsorted(edges + period / 2, times) % 2 == 1, 0.1e-3, -0.1e-3)
    inp = offset / 2 + dither / 2
    table = np.column_stack([times, clk, times, q, times, inp, times, -inp])
    np.savetxt(path, table)


def test_comparator_reads_delay_and_offset(tmp_path):
    path = str(tmp_path / "cmp.txt")
    servo_record(path, 6.2e-9, 0.3e-3)
    delay, offset = comparator(path)
    assert delay == pytest.approx(6.2e-9, abs=0.06e-9)
    assert offset == pytest.approx(0.3e-3, abs=1e-6)
    servo_record(path, 9.3e-9, -0.2e-3)
    delay, offset = comparator(path)
    assert delay == pytest.approx(9.3e-9, abs=0.06e-9)
    assert offset == pytest.approx(-0.2e-3, abs=1e-6)


def test_comparator_fails_when_q_never_moves(tmp_path):
    path = str(tmp_path / "cmp.txt")
    servo_record(path, 6.2e-9, 0.0)
    table = np.loadtxt(path)
    table[:, 3] = 0.0
    np.savetxt(path, table)
    with pytest.raises(ModelError):
        comparator(path)


def test_comparator_fails_on_a_garbled_record(tmp_path):
    path = tmp_path / "cmp.txt"
    path.write_text("0 0 0 0 0 0 0 0\n1e-9 x 1e-9 0 1e-9 0 1e-9 0\n")
    with pytest.raises(ModelError):
        comparator(str(path))


def test_edge_charge_of_one_sign_moves_the_density_with_the_changes(tmp_path):
    # a charge of one sign at every change of q shifts the mean feedback by that charge times the
    # rate of changes; equal and opposite charges are a delay of the DAC edge and shift nothing
    plain = model_density(tmp_path, "plain", IDEAL, 0.0)
    even = model_density(tmp_path, "even", dict(IDEAL, dac1_edge_rise=0.01, dac1_edge_fall=0.01), 0.0)
    odd = model_density(tmp_path, "odd", dict(IDEAL, dac1_edge_rise=0.01, dac1_edge_fall=-0.01), 0.0)
    far = model_density(tmp_path, "far", dict(IDEAL, dac1_edge_rise=0.01, dac1_edge_fall=0.01), 0.7)
    far_plain = model_density(tmp_path, "far_plain", IDEAL, 0.7)
    assert even - plain == pytest.approx(-0.01 * 0.62, rel=0.3)
    assert abs(odd - plain) < 1e-3
    assert abs(far - far_plain) < abs(even - plain) / 2


def test_edge_charge_beyond_half_a_clock_is_refused(tmp_path):
    params = str(tmp_path / "params.txt")
    write_parameters(params, dict(IDEAL, dac2_edge_fall=0.6), "test")
    with pytest.raises(ModelError, match="edge charge"):
        run_model(str(tmp_path), params, "dc", 16)


def test_edge_deck_takes_the_corner_after_its_title(tmp_path):
    values = dict(header="/corner/header.spice", netlist="/corner/netlist.spice", root=os.getcwd())
    lines = edge_deck(values).splitlines()
    assert lines[0].startswith("dac_edge")
    assert lines[1] == ".include /corner/header.spice"
    assert lines[2] == ".include /corner/netlist.spice"
    assert not any("$ROOT" in line for line in lines)
    assert not any(line.strip().startswith("shell ") for line in lines)
    assert any(line.strip().startswith("wrdata dac_edge.txt") for line in lines)


def test_edge_deck_fails_without_the_bench(tmp_path):
    with pytest.raises(ModelError, match="cannot read"):
        edge_deck(dict(header="h", netlist="n", root=str(tmp_path)))
