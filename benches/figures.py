#!/usr/bin/env python3
"""Figures that the Chapip benches compute outside ngspice.

Each sub-command reads what its deck wrote with wrdata into $SIGNOFF_DIR and prints its
figures as "name = number". Anything missing or unreadable stops with a non-zero exit and
prints no figure.
"""

import argparse
import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import prbs7  # noqa: E402


class FigureError(Exception):
    pass


# data files

def read_table(path, columns, min_rows=2):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames.

    A first column name of None takes any name, for an operating point, whose scale
    column is one of its own vectors.
    """
    path = pathlib.Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise FigureError(f"{path}: {error.strerror}") from None
    if not lines:
        raise FigureError(f"{path}: empty")
    header = [name.lower() for name in lines[0].split()]
    wanted = [name.lower() if name else None for name in columns]
    if header and wanted[0] is None:
        wanted[0] = header[0]
    if header != wanted:
        raise FigureError(f"{path}: columns {header}, expected {wanted}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        try:
            values = [float(field) for field in line.split()]
        except ValueError:
            raise FigureError(f"{path}:{number}: not a number row") from None
        if len(values) != len(wanted):
            raise FigureError(f"{path}:{number}: {len(values)} fields, expected {len(wanted)}")
        rows.append(values)
    if len(rows) < min_rows:
        raise FigureError(f"{path}: {len(rows)} rows, expected at least {min_rows}")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise FigureError(f"{path}: values that are not finite")
    scale = data[:, 0]
    if np.any(np.diff(scale) <= 0):
        raise FigureError(f"{path}: {wanted[0]} does not increase")
    return {name: data[:, index] for index, name in enumerate(wanted)}


def run_dir():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise FigureError("SIGNOFF_DIR is not set")
    return pathlib.Path(folder)


# frequency response

def magnitude_db(response):
    return 20 * np.log10(np.abs(response))


def band_mean(freq, values, low, high):
    """Mean of values over low..high, weighted linearly in frequency."""
    if low < freq[0] or high > freq[-1] or low >= high:
        raise FigureError(f"band {low:g} to {high:g} Hz is outside the sweep")
    inside = (freq > low) & (freq < high)
    grid = np.concatenate(([low], freq[inside], [high]))
    curve = np.interp(grid, freq, values)
    return np.trapezoid(curve, grid) / (high - low)


def midband_db(freq, response, low=0.5e9, high=2e9):
    return band_mean(freq, magnitude_db(response), low, high)


def bandwidth(freq, response, reference_db, start=2e9):
    """First frequency from start on where the response falls 3 dB below reference_db."""
    level = reference_db - 3
    gain = magnitude_db(response)
    for index in range(1, len(freq)):
        if freq[index] < start:
            continue
        if gain[index - 1] >= level > gain[index]:
            fraction = (gain[index - 1] - level) / (gain[index - 1] - gain[index])
            return freq[index - 1] + fraction * (freq[index] - freq[index - 1])
    raise FigureError("the response never falls 3 dB below the midband")


def low_corner(freq, response, reference_db, start=0.5e9):
    """Highest frequency below start where the response falls 3 dB below reference_db.

    A response that stays above that level down to the first point of the sweep has its
    corner below the sweep, and the first frequency is returned as its upper bound.
    """
    level = reference_db - 3
    gain = magnitude_db(response)
    for index in range(len(freq) - 1, 0, -1):
        if freq[index] > start:
            continue
        if gain[index] >= level > gain[index - 1]:
            fraction = (gain[index] - level) / (gain[index] - gain[index - 1])
            return freq[index] - fraction * (freq[index] - freq[index - 1])
    return freq[0]


def flatness(freq, response, reference_db, low=1e6, high=0.5e9):
    """Largest deviation of the response from reference_db over low..high, in dB."""
    if low < freq[0] or high > freq[-1] or low >= high:
        raise FigureError(f"band {low:g} to {high:g} Hz is outside the sweep")
    inside = (freq >= low) & (freq <= high)
    edges = np.interp([low, high], freq, magnitude_db(response))
    deviation = np.concatenate((magnitude_db(response)[inside], edges)) - reference_db
    return np.abs(deviation).max()


def group_delay(freq, response):
    """Group delay at the midpoints of the sweep, from the unwrapped phase."""
    phase = np.unwrap(np.angle(response))
    delay = -np.diff(phase) / (2 * np.pi * np.diff(freq))
    return 0.5 * (freq[1:] + freq[:-1]), delay


def delay_ripple(freq, response, low=0.5e9, high=17e9):
    """Spread (max less min) of the group delay over low..high."""
    centre, delay = group_delay(freq, response)
    if low < centre[0] or high > centre[-1] or low >= high:
        raise FigureError(f"band {low:g} to {high:g} Hz is outside the sweep")
    inside = (centre > low) & (centre < high)
    values = np.concatenate((np.interp([low, high], centre, delay), delay[inside]))
    return values.max() - values.min()


def input_noise_density(freq, output_psd, midband_ohm, bandwidth_hz, low=10e6):
    """Equation (11) of the CMOS reference over the root of bandwidth, in A/rtHz.

    output_psd is the output noise in V^2/Hz. It is integrated from low to twice the
    bandwidth, and the root of that is referred to the input by the midband transimpedance.
    """
    high = 2 * bandwidth_hz
    if low < freq[0] or high > freq[-1]:
        raise FigureError(f"noise sweep {freq[0]:g} to {freq[-1]:g} Hz misses {low:g} to {high:g} Hz")
    if midband_ohm <= 0 or bandwidth_hz <= 0:
        raise FigureError("midband transimpedance and bandwidth must be positive")
    inside = (freq > low) & (freq < high)
    grid = np.concatenate(([low], freq[inside], [high]))
    # Log-log interpolation at the two ends, because the sweep is logarithmic
    psd = np.exp(np.interp(np.log(grid), np.log(freq), np.log(output_psd)))
    rms = np.sqrt(np.trapezoid(psd, grid))
    return rms / midband_ohm / np.sqrt(bandwidth_hz)


# time response

def settling_time(time, signals, bands, event, finals=None):
    """Time from event to the last exit of any signal from its band around its final value.

    bands holds one half-width a signal, in the signal's unit. finals holds the value each
    signal must settle to; by default its last sample. A signal still outside its band at
    the end of the run gives the whole time from event to the end.
    """
    after = time >= event
    if np.count_nonzero(after) < 2:
        raise FigureError("no data after the event")
    if finals is None:
        finals = [signal[-1] for signal in signals]
    latest = event
    for signal, band, final in zip(signals, bands, finals):
        outside = np.abs(signal - final) > band
        outside &= after
        if not outside.any():
            continue
        index = np.nonzero(outside)[0][-1]
        if index == len(time) - 1:
            latest = time[-1]
            continue
        # interpolate the exit between the last sample outside and the next one
        first, second = abs(signal[index] - final), abs(signal[index + 1] - final)
        fraction = (first - band) / (first - second) if first != second else 0.0
        fraction = min(max(fraction, 0.0), 1.0)
        latest = max(latest, time[index] + fraction * (time[index + 1] - time[index]))
    return latest - event


def falling_edge(time, signal):
    """Time of the last falling crossing of half the signal's maximum."""
    level = 0.5 * signal.max()
    crossings = np.nonzero((signal[:-1] >= level) & (signal[1:] < level))[0]
    if crossings.size == 0:
        raise FigureError("the power-down drive never falls")
    index = crossings[-1]
    fraction = (signal[index] - level) / (signal[index] - signal[index + 1])
    return time[index] + fraction * (time[index + 1] - time[index])


def live_error_pct(operating_point, final):
    """Largest error of the final stage currents against the operating point, in percent."""
    operating_point = np.asarray(operating_point, dtype=float)
    final = np.asarray(final, dtype=float)
    # A stage below 0.1 mA at the operating point means that the op itself found a dead bias
    if np.any(operating_point < 0.1):
        raise FigureError("a stage carries less than 0.1 mA at the operating point")
    return 100 * np.max(np.abs(final - operating_point) / operating_point)


def eye_opening(time, signal, bits, unit_interval, first_bit, bit_count,
                latest_offset=6, resolution=0.25e-12):
    """Inner height at the best sampling phase and width at the mid level of that opening.

    bits[k % len(bits)] is the bit sent in unit interval k. Bits first_bit to
    first_bit + bit_count - 1 are judged, each sampled at k UI plus an offset searched from
    -1 UI to latest_offset UI, for either polarity. Returns (height, width) in the units of
    signal and time; a closed eye has a negative height and zero width.
    """
    offsets = np.arange(-unit_interval, latest_offset * unit_interval + resolution / 2, resolution)
    indices = np.arange(first_bit, first_bit + bit_count)
    if indices[0] * unit_interval + offsets[0] < time[0] or \
            indices[-1] * unit_interval + offsets[-1] > time[-1]:
        raise FigureError("the waveform does not cover the judged bits and offsets")
    values = np.array([bits[index % len(bits)] for index in indices], dtype=bool)
    if values.all() or not values.any():
        raise FigureError("the judged bits hold only one level")
    samples = np.interp(indices[None, :] * unit_interval + offsets[:, None], time, signal)
    ones, zeros = samples[:, values], samples[:, ~values]

    best = None
    for sign in (1, -1):
        high, low = (ones, zeros) if sign > 0 else (zeros, ones)
        height = high.min(axis=1) - low.max(axis=1)
        index = int(np.argmax(height))
        if best is None or height[index] > best[0]:
            best = (height[index], index, high, low)
    height, index, high, low = best
    if height <= 0:
        return height, 0.0

    mid = 0.5 * (high[index].min() + low[index].max())
    margin = np.minimum(high.min(axis=1) - mid, mid - low.max(axis=1))
    left = index
    while left > 0 and margin[left - 1] > 0:
        left -= 1
    right = index
    while right < len(offsets) - 1 and margin[right + 1] > 0:
        right += 1
    if left == 0 or right == len(offsets) - 1:
        raise FigureError("the eye opening reaches the end of the phase search")

    def crossing(outside, inside):
        fraction = margin[inside] / (margin[inside] - margin[outside])
        return offsets[inside] + fraction * (offsets[outside] - offsets[inside])

    width = crossing(right + 1, right) - crossing(left - 1, left)
    return height, width


# sub-commands
# Each returns (name, value) pairs in print order. A name may come once for each case of
# its bench, and every value printed is judged.

# average photocurrents of the ac and noise benches, in uA, as the decks name their files
LIGHTS = (0, 60, 110)
STAGES = ["v(i_q1)", "v(i_qa)", "v(i_qb)", "v(i_qf)"]
WAKE_CASES = {"short": "dark", "unbounded": "dark", "dark_to_lit": "lit", "lit_to_dark": "dark"}
EYE_CASES = ("mid", "top")


def read_response(path):
    data = read_table(path, ["frequency", "real(v(out))", "imag(v(out))"], min_rows=100)
    return data["frequency"], data["real(v(out))"] + 1j * data["imag(v(out))"]


def figures_ac(folder):
    figures = []
    for light in LIGHTS:
        freq, response = read_response(folder / f"ac_{light}")
        mid = midband_db(freq, response)
        gain = magnitude_db(response)
        peak = gain[freq >= 0.5e9].max() - mid
        figures += [
            ("zt_dbohm", mid),
            ("bw_ghz", bandwidth(freq, response, mid) / 1e9),
            ("peaking_db", max(peak, 0.0)),
            ("flat_db", flatness(freq, response, mid)),
            ("zt_lf_db", np.interp(10e6, freq, gain) - mid),
            ("gd_ripple_ps", delay_ripple(freq, response) * 1e12),
            # the low corner that a trim of the DC point sets
            ("lf_corner_khz", low_corner(freq, response, mid) / 1e3),
        ]
    return figures


def figures_noise(folder):
    figures = []
    for light in LIGHTS:
        freq, response = read_response(folder / f"noise_ac_{light}")
        noise = read_table(folder / f"noise_spectrum_{light}",
                           ["frequency", "onoise_spectrum"], min_rows=100)
        mid_db = midband_db(freq, response)
        bw = bandwidth(freq, response, mid_db)
        density = input_noise_density(noise["frequency"], noise["onoise_spectrum"] ** 2,
                                      10 ** (mid_db / 20), bw)
        figures.append(("in_avg_pa", density * 1e12))
    return figures


def figures_wake(folder):
    points = {}
    for light in ("dark", "lit"):
        # an operating point has no scale, so wrdata repeats its first vector as one
        point = read_table(folder / f"wake_op_{light}", [None, "v(out)", "i(vidd)"] + STAGES,
                           min_rows=1)
        points[light] = {name: values[0] for name, values in point.items()}
    figures = []
    for case, light in WAKE_CASES.items():
        point = points[light]
        run = read_table(folder / f"wake_{case}",
                         ["time", "v(out)", "i(vidd)", "v(pwdn_drive)"] + STAGES, min_rows=100)
        time = run["time"]
        event = falling_edge(time, run["v(pwdn_drive)"])
        supply = run["i(vidd)"]
        final_supply = point["i(vidd)"]
        if abs(final_supply) <= 0:
            raise FigureError(f"no supply current at the {light} operating point")
        # A circuit that never powered down would wake up in no time at all
        asleep = np.interp(event, time, supply)
        if abs(asleep) > 0.1 * abs(final_supply):
            raise FigureError(f"{case}: supply current at the fall of PWDN is "
                              f"{100 * asleep / final_supply:.3g}% of the live one, "
                              "so there was no power-down to wake from")
        settle = settling_time(time, [run["v(out)"], supply], [10e-3, 0.02 * abs(final_supply)],
                               event, finals=[point["v(out)"], final_supply])
        error = live_error_pct([point[name] for name in STAGES], [run[name][-1] for name in STAGES])
        figures += [("t_ns", settle * 1e9), ("live_err_pct", error)]
    return figures


def figures_eye(folder, cases=EYE_CASES):
    bits = prbs7.prbs7(prbs7.BITS_PER_PERIOD)
    first = prbs7.WARMUP_PERIODS * prbs7.BITS_PER_PERIOD
    count = (prbs7.PERIODS - prbs7.WARMUP_PERIODS) * prbs7.BITS_PER_PERIOD - 7
    figures = []
    for case in cases:
        run = read_table(folder / f"eye_{case}", ["time", "v(out)"], min_rows=1000)
        height, width = eye_opening(run["time"], run["v(out)"], bits, prbs7.UNIT_INTERVAL,
                                    first, count)
        figures += [("height_mv", height * 1e3), ("width_ps", width * 1e12)]
    return figures


def figures_overload(folder):
    return figures_eye(folder, cases=("mid",))


COMMANDS = {"ac": figures_ac, "noise": figures_noise, "wake": figures_wake, "eye": figures_eye,
            "overload": figures_overload}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Figures of the Chapip benches.")
    parser.add_argument("bench", choices=sorted(COMMANDS))
    arguments = parser.parse_args(argv)
    try:
        figures = COMMANDS[arguments.bench](run_dir())
    except FigureError as error:
        print(f"{arguments.bench}: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        if not np.isfinite(value):
            print(f"{arguments.bench}: {name} is not finite", file=sys.stderr)
            return 1
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
