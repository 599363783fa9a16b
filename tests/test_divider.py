import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import divider  # noqa: E402
import measure  # noqa: E402
import spice  # noqa: E402


def clock_edges(frequency, count, delay=0.0):
    return delay + np.arange(count) / frequency


# DIVISION COUNTS

def test_counts_of_a_divide_by_16():
    inputs = clock_edges(4e9, 100, delay=10e-12)
    outputs = inputs[3::16] + 30e-12
    counts = divider.division_counts(inputs, outputs)
    assert counts.tolist() == [16] * (outputs.size - 1)


def test_counts_catch_a_divide_by_8_and_a_slip():
    inputs = clock_edges(4e9, 100)
    assert divider.division_counts(inputs, inputs[0:80:8] + 1e-12).tolist() == [8] * 9
    outputs = np.array([inputs[2], inputs[18], inputs[33], inputs[49]]) + 1e-12
    assert divider.division_counts(inputs, outputs).tolist() == [16, 15, 16]


def test_counts_see_inputs_that_stop_early():
    inputs = clock_edges(4e9, 40)
    outputs = np.array([inputs[2], inputs[18], inputs[34], inputs[39] + 4e-9]) + 1e-12
    assert divider.worst_ratio(divider.division_counts(inputs, outputs), 16) == 5


def test_counts_use_the_half_open_window():
    inputs = clock_edges(1e9, 40)
    outputs = inputs[[4, 20, 36]]
    assert divider.division_counts(inputs, outputs).tolist() == [16, 16]


def test_counts_reject_missing_or_garbled_edges():
    inputs = clock_edges(4e9, 100)
    with pytest.raises(measure.MeasureError):
        divider.division_counts(inputs, inputs[5:6])
    with pytest.raises(measure.MeasureError):
        divider.division_counts([], [1e-9, 2e-9])
    with pytest.raises(measure.MeasureError):
        divider.division_counts(inputs, [inputs[40], inputs[20]])
    with pytest.raises(measure.MeasureError):
        divider.division_counts(inputs, [inputs[10], np.nan])
    with pytest.raises(measure.MeasureError):
        divider.division_counts(inputs[20:], [inputs[10], inputs[40]])


# WORST RATIO

def test_worst_ratio_picks_the_count_farthest_from_the_target():
    assert divider.worst_ratio([16, 16, 17, 16], 16) == 17
    assert divider.worst_ratio([17, 16, 8], 16) == 8
    assert divider.worst_ratio([8, 16, 17], 16) == 8
    assert divider.worst_ratio([16, 16], 16) == 16


def test_worst_ratio_keeps_the_earlier_count_on_a_tie():
    assert divider.worst_ratio([15, 17], 16) == 15
    assert divider.worst_ratio([17, 15], 16) == 17


def test_worst_ratio_needs_a_count():
    with pytest.raises(measure.MeasureError):
        divider.worst_ratio([], 16)


# INPUT EDGES

def test_input_edges_pass_a_clean_train_after_the_start():
    edges = clock_edges(13e9, 60, delay=5e-12)
    period = 1 / 13e9
    kept = divider.check_input_edges(edges, period, period, edges[-1] + 0.5 * period)
    assert kept.tolist() == edges[edges > period].tolist()


def test_input_edges_allow_a_quarter_period_of_spread():
    period = 1 / 13e9
    edges = clock_edges(13e9, 40)
    edges[20:] += 0.2 * period
    divider.check_input_edges(edges, period, period, edges[-1])
    edges[30:] += 0.3 * period
    with pytest.raises(measure.MeasureError):
        divider.check_input_edges(edges, period, period, edges[-1])


def test_input_edges_catch_a_missing_or_extra_edge():
    period = 1 / 12.5e9
    edges = clock_edges(12.5e9, 40)
    with pytest.raises(measure.MeasureError):
        divider.check_input_edges(np.delete(edges, 20), period, period, edges[-1])
    with pytest.raises(measure.MeasureError):
        divider.check_input_edges(np.sort(np.append(edges, edges[20] + 0.5 * period)), period, period, edges[-1])


def test_input_edges_catch_half_or_twice_the_source_frequency():
    period = 1 / 13e9
    for frequency in (6.5e9, 26e9):
        edges = clock_edges(frequency, 40)
        with pytest.raises(measure.MeasureError):
            divider.check_input_edges(edges, period, period, edges[-1])


def test_input_edges_must_cover_the_run():
    period = 1 / 13e9
    edges = clock_edges(13e9, 40)
    with pytest.raises(measure.MeasureError):
        divider.check_input_edges(edges, period, period, edges[-1] + 3 * period)
    with pytest.raises(measure.MeasureError):
        divider.check_input_edges(edges[10:], period, period, edges[-1])
    with pytest.raises(measure.MeasureError):
        divider.check_input_edges(edges[:2], period, period, edges[1])


# COUNTED PERIODS

FREQUENCY = 4e9
STOP = (divider.COUNTED_PERIODS + 2.25) * divider.DIVIDE / FREQUENCY


def counting_waves(divide=16, output_until=None, input_gap=None):
    """An input clock at FREQUENCY and an output at FREQUENCY / divide, optionally cut short."""
    time, inputs = pulse_train(FREQUENCY, 0.0, 0.5 / FREQUENCY, stop=STOP, step=1e-12)
    _, outputs = pulse_train(FREQUENCY / divide, 30e-12, 0.5 * divide / FREQUENCY, stop=STOP, step=1e-12)
    if output_until is not None:
        outputs = np.where(time < output_until, outputs, 0.0)
    if input_gap is not None:
        inputs = np.where((time > input_gap[0]) & (time < input_gap[1]), 0.0, inputs)
    return time, inputs, outputs


def test_counted_periods_of_a_divide_by_16():
    time, inputs, outputs = counting_waves()
    counts = divider.count_periods(time, inputs, outputs, 1 / FREQUENCY, STOP, 0.35, divider.COUNTED_PERIODS)
    assert counts.tolist() == [16] * divider.COUNTED_PERIODS


def test_counted_periods_show_a_divide_by_8():
    time, inputs, outputs = counting_waves(divide=8)
    counts = divider.count_periods(time, inputs, outputs, 1 / FREQUENCY, STOP, 0.35, divider.COUNTED_PERIODS)
    assert counts.tolist() == [8] * divider.COUNTED_PERIODS


def test_counted_periods_fail_on_too_few_output_edges():
    for until in (10e-9, 0.0):
        time, inputs, outputs = counting_waves(output_until=until)
        with pytest.raises(measure.MeasureError, match="output edges"):
            divider.count_periods(time, inputs, outputs, 1 / FREQUENCY, STOP, 0.35, divider.COUNTED_PERIODS)


def test_counted_periods_fail_on_a_missing_input_edge():
    time, inputs, outputs = counting_waves(input_gap=(9.9e-9, 10.2e-9))
    with pytest.raises(measure.MeasureError, match="source periods"):
        divider.count_periods(time, inputs, outputs, 1 / FREQUENCY, STOP, 0.35, divider.COUNTED_PERIODS)


# WRONG RATIOS

def test_wrong_ratios_name_every_run_off_the_target_in_order():
    assert divider.wrong_ratios({"1500mhz": 16, "13000mhz": 15}, 16) == ["13000mhz"]
    assert divider.wrong_ratios({"13000mhz": 15, "1500mhz": 16}, 16) == ["13000mhz"]
    assert divider.wrong_ratios({"1500mhz": 8, "13000mhz": 17}, 16) == ["1500mhz", "13000mhz"]
    assert divider.wrong_ratios({"13000mhz": 17, "1500mhz": 8}, 16) == ["13000mhz", "1500mhz"]
    assert divider.wrong_ratios({"4000mhz": 16}, 16) == []


# POWER-UP STATE

def test_power_up_states_are_seeded_and_within_the_rails():
    first = divider.random_state(7, 0.7)
    assert first == divider.random_state(7, 0.7)
    assert first != divider.random_state(8, 0.7)
    assert set(first) == set(divider.STATE_NODES)
    assert all(0.0 <= value <= 0.7 for value in first.values())


# TAP DRIVER DELAY

def pulse_train(frequency, delay, width, stop=10e-9, step=0.25e-12, vdd=0.7, edge=4e-12):
    """Trapezoidal pulses: rising edge starts at delay, high for width, every 1/frequency."""
    time = np.arange(0.0, stop, step)
    since = ((time - delay) * frequency) % 1.0 / frequency
    wave = np.clip(since / edge, 0, 1) - np.clip((since - width) / edge, 0, 1)
    return time, vdd * wave


def test_tap_delay_averages_both_edges():
    time, gate = pulse_train(4e9, 0.0, 125e-12)
    # Tap falls 5 ps after the gate rises and rises 9 ps after the gate falls.
    _, high = pulse_train(4e9, 5e-12, 125e-12 + 4e-12)
    tap = 0.7 - high
    assert divider.tap_delay(time, gate, tap, 0.35, 2e-9) == pytest.approx(7e-12, abs=0.05e-12)


def test_tap_delay_sign_follows_the_later_edge():
    time, gate = pulse_train(4e9, 10e-12, 125e-12)
    _, early = pulse_train(4e9, 4e-12, 125e-12)
    assert divider.tap_delay(time, gate, 0.7 - early, 0.35, 2e-9) == pytest.approx(-6e-12, abs=0.05e-12)


def test_tap_delay_needs_edges_after_the_start():
    time, gate = pulse_train(4e9, 0.0, 125e-12)
    with pytest.raises(measure.MeasureError):
        divider.tap_delay(time, gate, 0.7 - gate, 0.35, 20e-9)
    with pytest.raises(measure.MeasureError):
        divider.tap_delay(time, gate, np.full_like(gate, 0.7), 0.35, 2e-9)


# BENCH VERDICT

POWER_VALUES = {
    "divider_current": -10e-6, "receiver_current": -1e-6, "refbuf_delay_rise": 20e-12,
    "refbuf_delay_fall": 21e-12, "refbuf_rise": 11e-12, "refbuf_fall": 10e-12, "tap_skew": 0.2e-15,
}


def run_bench(monkeypatch, counts=None, failing=()):
    """main() on stand-in runs: counts by run name (16 elsewhere), and runs that raise."""
    counts = counts or {}

    def count_run(run, name, frequency, periods, seed, with_power=False):
        if name in failing:
            raise measure.MeasureError(f"{name}: 1 output edges after the first period, {periods + 1} needed")
        return np.array(counts.get(name, [16] * periods)), dict(POWER_VALUES) if with_power else {}

    monkeypatch.setattr(spice, "corner", lambda: {"vdd": 0.7})
    monkeypatch.setattr(divider, "count_run", count_run)
    divider.main()


def printed(text):
    return dict(line.split(" = ") for line in text.strip().splitlines())


def test_bench_passes_when_every_run_divides_by_16(monkeypatch, capsys):
    run_bench(monkeypatch)
    figures = printed(capsys.readouterr().out)
    assert [figures[f"ratio_{name}"] for name in divider.FREQUENCIES] == ["16"] * len(divider.FREQUENCIES)
    assert figures["start_states_dividing"] == "6"
    assert float(figures["divider_power_uw"]) == pytest.approx(7.0)


def test_bench_fails_when_a_run_gives_too_few_output_edges(monkeypatch, capsys):
    with pytest.raises(SystemExit) as stop:
        run_bench(monkeypatch, failing=("ratio_13000mhz",))
    assert stop.value.code == 1
    output = capsys.readouterr()
    figures = printed(output.out)
    assert "ratio_13000mhz" not in figures
    assert figures["ratio_12500mhz"] == "16"
    assert "ratio_13000mhz: 1 output edges" in output.err


def test_bench_fails_on_a_wrong_count_at_either_end(monkeypatch, capsys):
    for name in ("ratio_1500mhz", "ratio_12500mhz"):
        with pytest.raises(SystemExit) as stop:
            run_bench(monkeypatch, counts={name: [16, 15, 16]})
        assert stop.value.code == 1
        output = capsys.readouterr()
        assert printed(output.out)[name] == "15"
        assert f"{name}: a counted period holds 15" in output.err


def test_bench_fails_when_a_start_state_does_not_divide(monkeypatch, capsys):
    with pytest.raises(SystemExit) as stop:
        run_bench(monkeypatch, counts={"start_103": [16, 17]})
    assert stop.value.code == 1
    output = capsys.readouterr()
    assert printed(output.out)["start_states_dividing"] == "5"
    assert "1 of 6 start states" in output.err
