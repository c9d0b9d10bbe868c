import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import figures  # noqa: E402
import prbs7  # noqa: E402

CASES = ROOT / "tests" / "cases" / "figures"


def write_table(path, names, columns):
    lines = [" ".join(names)]
    lines += [" ".join(f"{value:.12e}" for value in row) for row in zip(*columns)]
    path.write_text("\n".join(lines) + "\n")


def single_pole(freq, midband=500.0, pole=20e9, delay=0.0):
    return midband / (1 + 1j * freq / pole) * np.exp(-2j * np.pi * freq * delay)


FREQ = np.logspace(4, 11, 701)


# frequency response

def test_midband_and_bandwidth_of_a_single_pole():
    response = single_pole(FREQ)
    mid = figures.midband_db(FREQ, response)
    # mean of -10 log10(1 + (f/fp)^2) over 0.5 to 2 GHz, by fine quadrature
    fine = np.linspace(0.5e9, 2e9, 200001)
    exact_mid = np.mean(20 * np.log10(500) - 10 * np.log10(1 + (fine / 20e9) ** 2))
    assert mid == pytest.approx(exact_mid, abs=1e-4)
    exact_bw = 20e9 * np.sqrt(10 ** ((3 - (mid - 20 * np.log10(500))) / 10) - 1)
    assert figures.bandwidth(FREQ, response, mid) / 1e9 == pytest.approx(exact_bw / 1e9, rel=2e-3)


def test_bandwidth_ignores_falls_below_the_start():
    notch = single_pole(FREQ, pole=30e9) * np.where((FREQ > 1e8) & (FREQ < 1.2e8), 0.1, 1)
    mid = figures.midband_db(FREQ, notch)
    assert figures.bandwidth(FREQ, notch, mid) / 1e9 == pytest.approx(30, rel=0.02)


def test_bandwidth_fails_without_a_fall():
    flat = np.full(FREQ.shape, 500.0 + 0j)
    with pytest.raises(figures.FigureError):
        figures.bandwidth(FREQ, flat, figures.midband_db(FREQ, flat))


def high_pass(freq, corner):
    return 1j * freq / corner / (1 + 1j * freq / corner)


def test_low_corner_of_a_first_order_high_pass():
    response = single_pole(FREQ, pole=30e9) * high_pass(FREQ, 200e3)
    mid = figures.midband_db(FREQ, response)
    assert figures.low_corner(FREQ, response, mid) / 1e3 == pytest.approx(200, rel=0.005)


def test_low_corner_takes_the_highest_fall_in_either_order():
    # a dip of 10 dB between 0.9 and 1.1 MHz, above and then below the high-pass corner
    base = single_pole(FREQ, pole=30e9)
    dip = lambda low, high: np.where((FREQ > low) & (FREQ < high), 10 ** (-10 / 20), 1)  # noqa: E731
    above = base * high_pass(FREQ, 100e3) * dip(0.9e6, 1.1e6)
    below = base * high_pass(FREQ, 2e6) * dip(0.18e6, 0.22e6)
    assert 1.1e6 <= figures.low_corner(FREQ, above, figures.midband_db(FREQ, above)) < 1.13e6
    assert figures.low_corner(FREQ, below, figures.midband_db(FREQ, below)) / 1e6 == \
        pytest.approx(2, rel=0.005)


@pytest.mark.parametrize("shape", ["flat", "lift"])
def test_low_corner_below_the_sweep_is_its_first_point(shape):
    response = single_pole(FREQ, pole=30e9)
    if shape == "lift":
        response = response * (1 + 0.2 / (1 + 1j * FREQ / 30e6))
    assert figures.low_corner(FREQ, response, figures.midband_db(FREQ, response)) == FREQ[0]


def shelf(freq, step_db, corner):
    """A first-order step of step_db below corner, flat above it."""
    ratio = 10 ** (step_db / 20)
    return (ratio + 1j * freq / corner) / (1 + 1j * freq / corner)


@pytest.mark.parametrize("step_db", [0.7, -0.7])
def test_flatness_of_a_shelf_in_either_direction(step_db):
    response = single_pole(FREQ, pole=30e9) * shelf(FREQ, step_db, 20e6)
    mid = figures.midband_db(FREQ, response)
    # the shelf is whole at 1 MHz, and gone by the midband
    expected = abs(20 * np.log10(abs(response[np.argmin(abs(FREQ - 1e6))])) - mid)
    assert figures.flatness(FREQ, response, mid) == pytest.approx(expected, abs=0.01)
    assert figures.flatness(FREQ, response, mid) == pytest.approx(abs(step_db), abs=0.05)


def test_flatness_takes_the_worse_of_a_lift_and_a_dip():
    dip = np.where((FREQ > 100e6) & (FREQ < 120e6), 10 ** (-1.5 / 20), 1)
    response = single_pole(FREQ, pole=30e9) * shelf(FREQ, 0.5, 20e6) * dip
    mid = figures.midband_db(FREQ, response)
    assert figures.flatness(FREQ, response, mid) == pytest.approx(1.5, abs=0.05)


def test_flatness_needs_the_whole_band():
    freq = np.logspace(7, 11, 401)
    response = single_pole(freq)
    with pytest.raises(figures.FigureError):
        figures.flatness(freq, response, figures.midband_db(freq, response))


def test_group_delay_of_a_pure_delay_is_flat():
    response = single_pole(FREQ, pole=1e15, delay=25e-12)
    centre, delay = figures.group_delay(FREQ, response)
    assert np.allclose(delay[centre > 1e8] * 1e12, 25, rtol=1e-4, atol=0)
    assert figures.delay_ripple(FREQ, response) * 1e12 == pytest.approx(0, abs=1e-3)


def test_group_delay_ripple_of_a_single_pole():
    # tau(f) = 1 / (2 pi fp (1 + (f/fp)^2)), falling from 0.5 to 17 GHz
    pole = 20e9
    tau = lambda f: 1 / (2 * np.pi * pole * (1 + (f / pole) ** 2))  # noqa: E731
    ripple = figures.delay_ripple(FREQ, single_pole(FREQ, pole=pole, delay=40e-12))
    assert ripple * 1e12 == pytest.approx((tau(0.5e9) - tau(17e9)) * 1e12, rel=0.01)


def test_group_delay_ripple_sign_is_positive_for_rising_delay():
    # a pole pair that peaks gives delay rising with frequency; the spread is still positive
    q = 1.2
    pole = 25e9
    response = 1 / (1 - (FREQ / pole) ** 2 + 1j * FREQ / (q * pole))
    assert figures.delay_ripple(FREQ, response) > 0


def test_input_noise_density_of_white_output_noise():
    density = 2e-9
    result = figures.input_noise_density(FREQ, np.full(FREQ.shape, density ** 2), 500.0, 20e9)
    expected = density * np.sqrt(40e9 - 10e6) / 500.0 / np.sqrt(20e9)
    assert result * 1e12 == pytest.approx(expected * 1e12, rel=1e-6)


def test_input_noise_density_ignores_noise_above_twice_the_bandwidth():
    psd = np.where(FREQ < 45e9, 1e-18, 1e-12)
    low = figures.input_noise_density(FREQ, psd, 500.0, 20e9)
    assert low * 1e12 == pytest.approx(np.sqrt(1e-18 * (40e9 - 10e6)) / 500 / np.sqrt(20e9) * 1e12, rel=1e-6)


def test_input_noise_density_needs_the_whole_band():
    with pytest.raises(figures.FigureError):
        figures.input_noise_density(FREQ, np.ones(FREQ.shape), 500.0, 60e9)


# time response

def test_settling_time_of_two_exponentials_in_either_order():
    time = np.linspace(0, 1e-6, 200001)
    event = 100e-9
    after = np.clip(time - event, 0, None)
    output = 0.2 + 0.1 * np.exp(-after / 10e-9)
    supply = 0.02 * (1 - 0.9 * np.exp(-after / 20e-9))
    # output leaves 10 mV at 10 ns ln(10), supply leaves 2% at 20 ns ln(0.9 / 0.02)
    expected = max(10e-9 * np.log(10), 20e-9 * np.log(0.9 / 0.02))
    bands = [10e-3, 0.02 * 0.02]
    forward = figures.settling_time(time, [output, supply], bands, event)
    backward = figures.settling_time(time, [supply, output], bands[::-1], event)
    assert forward * 1e9 == pytest.approx(expected * 1e9, rel=1e-3)
    assert backward * 1e9 == pytest.approx(expected * 1e9, rel=1e-3)


def test_settling_time_of_a_drifting_signal_is_late():
    time = np.linspace(0, 1e-6, 1001)
    drift = time * 1e4
    # within 1 mV of the final value only over the last 0.1 us
    assert figures.settling_time(time, [drift], [1e-3], 0.5e-6) * 1e9 == pytest.approx(400, rel=1e-6)


def test_settling_time_needs_data_after_the_event():
    time = np.linspace(0, 1e-6, 1001)
    with pytest.raises(figures.FigureError):
        figures.settling_time(time, [time], [1e-3], 2e-6)


def test_falling_edge_is_the_last_fall():
    time = np.linspace(0, 100e-9, 10001)
    drive = np.where((time > 10e-9) & (time < 60e-9), 1.5, 0.0)
    assert figures.falling_edge(time, drive) * 1e9 == pytest.approx(60, abs=0.02)


def test_live_error_takes_the_worst_stage_in_either_order():
    point = [5.0, 3.0, 3.0, 6.0]
    final = [5.0, 3.3, 2.9, 6.0]
    assert figures.live_error_pct(point, final) == pytest.approx(10.0)
    assert figures.live_error_pct(point[::-1], final[::-1]) == pytest.approx(10.0)


def test_live_error_refuses_a_dead_operating_point():
    with pytest.raises(figures.FigureError):
        figures.live_error_pct([0.0, 3.0], [0.0, 3.0])


# eye

def nrz(bits, count, delay, rise_extra=0.0, isi=0.0, invert=False, edge=8e-12, ui=40e-12):
    """Trapezoid NRZ with levels 0 and 1, a 1 after a 0 reaching only 1 - isi."""
    points = [(0.0, float(bits[0]))]
    for index in range(1, count):
        previous, bit = bits[(index - 1) % len(bits)], bits[index % len(bits)]
        level = 1.0 - isi if bit and not previous else float(bit)
        start = index * ui + delay + (rise_extra if bit and not previous else 0.0)
        points += [(start, points[-1][1]), (start + edge, level)]
    time, value = (np.array(column) for column in zip(*points))
    dense = np.arange(0, count * ui, 0.5e-12)
    signal = np.interp(dense, time, value)
    return dense, (1 - signal if invert else signal)


BITS = prbs7.prbs7(127)


@pytest.mark.parametrize("invert", [False, True])
def test_eye_of_a_clean_trapezoid(invert):
    time, signal = nrz(BITS, 381, delay=13e-12, invert=invert)
    height, width = figures.eye_opening(time, signal, BITS, 40e-12, 127, 247)
    assert height == pytest.approx(1.0, abs=1e-9)
    assert width * 1e12 == pytest.approx(40, abs=0.3)


def test_eye_height_and_width_with_isi_and_late_rising_edges():
    time, signal = nrz(BITS, 381, delay=13e-12, rise_extra=6e-12, isi=0.2)
    height, width = figures.eye_opening(time, signal, BITS, 40e-12, 127, 247)
    assert height == pytest.approx(0.8, abs=1e-9)
    # rising edges cross the mid level (0.4) later than falling ones (0.5 of 0.8 swing) do
    rise_cross = 6e-12 + 0.4 / 0.8 * 8e-12
    fall_cross = 0.5 * 8e-12
    assert width * 1e12 == pytest.approx((40e-12 - (rise_cross - fall_cross)) * 1e12, abs=0.3)


def test_eye_with_the_wrong_bits_is_closed():
    time, signal = nrz(BITS, 381, delay=13e-12)
    shuffled = BITS[64:] + BITS[:64]
    height, width = figures.eye_opening(time, signal, shuffled[::-1], 40e-12, 127, 247)
    assert height < 0 and width == 0


def test_eye_needs_the_whole_window():
    time, signal = nrz(BITS, 300, delay=13e-12)
    with pytest.raises(figures.FigureError):
        figures.eye_opening(time, signal, BITS, 40e-12, 127, 247)


# pattern

def test_prbs7_period_and_balance():
    bits = prbs7.prbs7(254)
    assert bits[:127] == bits[127:]
    assert sum(bits[:127]) == 64
    assert "".join(map(str, bits[:21])) == "111111100000010000011"


def test_pattern_files_are_current():
    assert (ROOT / "benches" / "prbs7_pwl.inc").read_text() == prbs7.render()
    assert (ROOT / "benches" / "prbs7_unit_pwl.inc").read_text() == prbs7.render_unit()


def test_unit_pattern_is_the_current_pattern_scaled():
    bits = prbs7.prbs7(40)
    current = prbs7.pwl_points(bits)
    unit = prbs7.pwl_points(bits, -0.5, 0.5)
    assert [time for time, _ in unit] == [time for time, _ in current]
    scale = prbs7.HIGH - prbs7.LOW
    assert [prbs7.AVERAGE + scale * level for _, level in unit] == \
        pytest.approx([level for _, level in current], abs=1e-12)


def test_pattern_starts_at_the_average_and_keeps_its_edges():
    points = prbs7.pwl_points(prbs7.prbs7(20))
    assert points[0] == (0.0, prbs7.AVERAGE)
    assert points[1] == pytest.approx((prbs7.EDGE, prbs7.HIGH))
    times = [time for time, _ in points]
    assert all(later > earlier for earlier, later in zip(times, times[1:]))


# files and command line

@pytest.mark.parametrize("case, name, columns", [
    ("ac_garbled", "ac_0", ["frequency", "real(v(out))", "imag(v(out))"]),
    ("ac_header", "ac_0", ["frequency", "real(v(out))", "imag(v(out))"]),
    ("noise_nan", "noise_spectrum_0", ["frequency", "onoise_spectrum"]),
    ("wake_missing_column", "wake_short",
     ["time", "v(out)", "i(vidd)", "v(pwdn_drive)", "v(i_q1)", "v(i_qa)", "v(i_qb)", "v(i_qf)"]),
])
def test_garbled_tables_fail(case, name, columns):
    with pytest.raises(figures.FigureError):
        figures.read_table(CASES / case / name, columns)


def test_missing_and_empty_tables_fail(tmp_path):
    with pytest.raises(figures.FigureError):
        figures.read_table(tmp_path / "absent.txt", ["time", "v(out)"])
    (tmp_path / "empty.txt").write_text("")
    with pytest.raises(figures.FigureError):
        figures.read_table(tmp_path / "empty.txt", ["time", "v(out)"])


@pytest.mark.parametrize("bench, case", [
    ("ac", "ac_garbled"), ("ac", "ac_header"), ("eye", "eye_short"),
    ("noise", "noise_nan"), ("wake", "wake_missing_column"), ("eye", "absent"),
])
def test_command_fails_and_prints_nothing(bench, case, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(CASES / case))
    assert figures.main([bench]) == 1
    assert capsys.readouterr().out == ""


def test_command_fails_without_a_run_folder(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert figures.main(["ac"]) == 1
    assert capsys.readouterr().out == ""


def printed_values(output):
    values = {}
    for line in output.splitlines():
        name, value = line.split(" = ")
        values.setdefault(name, []).append(float(value))
    return values


def test_command_prints_the_ac_figures_for_each_light(tmp_path, monkeypatch, capsys):
    corners = {0: 400e3, 60: 200e3, 110: 100e3}
    for light, corner in corners.items():
        response = single_pole(FREQ, pole=40e9, delay=25e-12) * high_pass(FREQ, corner)
        write_table(tmp_path / f"ac_{light}", ["frequency", "real(v(OUT))", "imag(v(OUT))"],
                    [FREQ, response.real, response.imag])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert figures.main(["ac"]) == 0
    printed = printed_values(capsys.readouterr().out)
    assert all(len(values) == 3 for values in printed.values())
    # a first-order section at fc adds delay fc / (2 pi (fc^2 + f^2)), falling with frequency
    tau = lambda f, fc: fc / (2 * np.pi * (fc ** 2 + f ** 2))  # noqa: E731
    for index, corner in enumerate(corners.values()):
        delay = lambda f: tau(f, corner) + tau(f, 40e9)  # noqa: E731
        assert printed["gd_ripple_ps"][index] == \
            pytest.approx((delay(0.5e9) - delay(17e9)) * 1e12, rel=0.01)
        assert printed["bw_ghz"][index] == pytest.approx(40, rel=0.01)
        assert printed["lf_corner_khz"][index] == pytest.approx(corner / 1e3, rel=0.005)
        # a first-order section is 10 log10(1 + (f/fc)^2) down, the high-pass at fc/f
        loss = lambda f: 10 * np.log10(1 + (f / 40e9) ** 2) + 10 * np.log10(1 + (corner / f) ** 2)  # noqa: E731
        fine = np.linspace(0.5e9, 2e9, 20001)
        band = np.logspace(6, np.log10(0.5e9), 20001)
        assert printed["flat_db"][index] == \
            pytest.approx(np.abs(loss(band) - np.mean(loss(fine))).max(), rel=0.01)


def test_command_ac_needs_every_light(tmp_path, monkeypatch, capsys):
    response = single_pole(FREQ)
    for light in (0, 110):
        write_table(tmp_path / f"ac_{light}", ["frequency", "real(v(OUT))", "imag(v(OUT))"],
                    [FREQ, response.real, response.imag])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert figures.main(["ac"]) == 1
    assert capsys.readouterr().out == ""


STAGES = ["v(i_q1)", "v(i_qa)", "v(i_qb)", "v(i_qf)"]
LEVELS = {"dark": (0.2, 0.02, 5.0, 3.0, 3.0, 6.0), "lit": (0.19, 0.021, 5.4, 3.3, 3.0, 6.0)}
CASE_LIGHTS = {"short": "dark", "unbounded": "dark", "dark_to_lit": "lit", "lit_to_dark": "dark"}


def write_wake_points(folder):
    for light, levels in LEVELS.items():
        write_table(folder / f"wake_op_{light}", ["v(OUT)", "v(OUT)", "i(vidd)"] + STAGES,
                    [[levels[0]]] + [[value] for value in levels])


def write_wake_case(folder, case, recovery, time, fall):
    """A run whose every column goes from 0 in power-down to its case's live value."""
    drive = np.where((time > 10e-9) & (time < fall), 1.5, 0.0)
    levels = LEVELS[CASE_LIGHTS[case]]
    columns = [time, levels[0] * recovery, levels[1] * recovery, drive]
    columns += [level * recovery for level in levels[2:]]
    write_table(folder / f"wake_{case}", ["time", "v(OUT)", "i(vidd)", "v(pwdn_drive)"] + STAGES,
                columns)


def exponential_wake(time, fall, tau):
    return np.where(time < fall, 0.0, 1 - np.exp(-np.clip(time - fall, 0, None) / tau))


def test_command_wake_times_each_case_against_the_live_point(tmp_path, monkeypatch, capsys):
    write_wake_points(tmp_path)
    time = np.linspace(0, 1.51e-6, 15101)
    taus = {"short": 10e-9, "unbounded": 20e-9, "dark_to_lit": 5e-9, "lit_to_dark": 40e-9}
    for case, tau in taus.items():
        write_wake_case(tmp_path, case, exponential_wake(time, 510e-9, tau), time, 510e-9)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert figures.main(["wake"]) == 0
    printed = printed_values(capsys.readouterr().out)
    # output leaves 10 mV of 0.2 V at tau ln(20), supply 2% at tau ln(50), so ln(50) rules
    for index, tau in enumerate(taus.values()):
        assert printed["t_ns"][index] == pytest.approx(tau * 1e9 * np.log(50), rel=3e-3)
        assert printed["live_err_pct"][index] < 1e-3


def test_command_wake_reads_a_wrong_final_point_as_never_settled(tmp_path, monkeypatch, capsys):
    write_wake_points(tmp_path)
    time = np.linspace(0, 1.51e-6, 15101)
    for case in CASE_LIGHTS:
        write_wake_case(tmp_path, case, exponential_wake(time, 510e-9, 10e-9), time, 510e-9)
    # the light went up in power-down, but the chip wakes to its dark point as if it were held
    dark = LEVELS["dark"]
    columns = [time, dark[0] * np.ones_like(time), dark[1] * np.ones_like(time),
               np.where((time > 10e-9) & (time < 510e-9), 1.5, 0.0)]
    asleep = (time > 10e-9) & (time < 511e-9)
    columns[1][asleep] = 0
    columns[2][asleep] = 0
    columns += [level * np.ones_like(time) for level in dark[2:]]
    write_table(tmp_path / "wake_dark_to_lit", ["time", "v(OUT)", "i(vidd)", "v(pwdn_drive)"] + STAGES,
                columns)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert figures.main(["wake"]) == 0
    printed = printed_values(capsys.readouterr().out)
    assert printed["t_ns"][2] == pytest.approx(1000, rel=1e-3)
    # QA is furthest off: 3.0 mA against the lit 3.3 mA
    assert printed["live_err_pct"][2] == pytest.approx(100 * 0.3 / 3.3, rel=1e-3)
    assert printed["t_ns"][0] < 50


def test_command_wake_refuses_a_run_without_power_down(tmp_path, monkeypatch, capsys):
    write_wake_points(tmp_path)
    time = np.linspace(0, 1.51e-6, 15101)
    for case in CASE_LIGHTS:
        write_wake_case(tmp_path, case, np.ones_like(time), time, 510e-9)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert figures.main(["wake"]) == 1
    assert capsys.readouterr().out == ""


# harness

def device_geometry(path, instance):
    for line in path.read_text().splitlines():
        fields = line.split()
        if fields and fields[0].lower() == instance.lower():
            model = next(field for field in fields if field in ("rppd", "rsil", "rhigh"))
            sizes = sorted(field.lower() for field in fields if "=" in field)
            return model, sizes
    raise AssertionError(f"{instance} not found in {path}")


@pytest.mark.parametrize("cell, instance, replica", [
    ("tia_in.sp", "XRE1", "xref_re1"),
    ("out_ef.sp", "XRPD", "xref_pulldown"),
    ("out_ef.sp", "XRBT", "xref_backterm"),
])
def test_stage_current_replicas_follow_the_cells(cell, instance, replica):
    harness = ROOT / "benches" / "harness.sp"
    assert device_geometry(harness, replica) == device_geometry(ROOT / "cells" / cell, instance)


def instance_parameter(path, instance, name):
    for line in path.read_text().splitlines():
        fields = line.split()
        if fields and fields[0].lower() == instance.lower():
            for field in fields:
                if field.lower().startswith(name + "="):
                    return field.split("=", 1)[1].lower()
    raise AssertionError(f"{name} of {instance} not found in {path}")


@pytest.mark.parametrize("top, instance, replica", [
    ("core.sp", "Xga", "xref_rea"),
    ("chapip.sp", "Xgb", "xref_reb"),
])
def test_gain_stage_replicas_follow_their_instances(top, instance, replica):
    # Re of gain_stage is a 1 um rppd strip whose width comes from the instance
    model, sizes = device_geometry(ROOT / "cells" / "gain_stage.sp", "XRE")
    width = instance_parameter(ROOT / "cells" / top, instance, "wre")
    cell = (model, sorted(size.replace("{wre}", width) for size in sizes))
    assert device_geometry(ROOT / "benches" / "harness.sp", replica) == cell


# the stab bench's copy of the top level

def chip_lines(text, start, end, skip):
    body = text[text.index(start):text.index(end)].splitlines()[1:]
    return [" ".join(line.split()) for line in body
            if line.strip() and not line.startswith("*") and not line.split()[0].startswith(skip)]


def top_level_lines():
    return chip_lines((ROOT / "cells" / "chapip.sp").read_text(), ".subckt chapip", ".ends chapip", ("Xbias",))


def stab_copy_lines(text):
    return chip_lines(text, ".subckt stab_top", ".ends stab_top", ("XCTRL", "XCORE", "XVB1", "XREG", "XHDR"))


def test_stab_copy_follows_the_top_level():
    assert stab_copy_lines((ROOT / "benches" / "stab.sp").read_text()) == top_level_lines()


def test_stab_copy_check_sees_a_changed_coil():
    text = (ROOT / "benches" / "stab.sp").read_text()
    first_coil = next(line for line in text.splitlines() if line.startswith("XLT "))
    changed = text.replace(first_coil, first_coil.rsplit("=", 1)[0] + "=1n")
    assert stab_copy_lines(changed) != top_level_lines()
