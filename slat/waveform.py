"""Waveforms from ngspice raw files, and the levels, swings and delays of a transition bench recomputed from them."""

from pathlib import Path

import numpy as np


class WaveformError(Exception):
    pass


def read_raw(path):
    """The first transient plot of a binary ngspice raw file, as {name: array}, names in lower case."""
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no raw file")
    data = path.read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise WaveformError(f"{path}: no binary section")
    header = data[:marker].decode("ascii", errors="replace").splitlines()
    fields, names, listing = {}, [], False
    for line in header:
        if listing:
            parts = line.split()
            if len(parts) < 3 or not parts[0].isdigit():
                raise WaveformError(f"{path}: garbled variable line {line!r}")
            names.append(parts[1].lower())
            continue
        if line.startswith("Variables:"):
            listing = True
            continue
        key, _, value = line.partition(":")
        fields[key.strip()] = value.strip()
    if fields.get("Plotname") != "Transient Analysis":
        raise WaveformError(f"{path}: the first plot is {fields.get('Plotname')!r}, not a transient")
    if "complex" in fields.get("Flags", ""):
        raise WaveformError(f"{path}: complex values")
    try:
        count, points = int(fields["No. Variables"]), int(fields["No. Points"])
    except (KeyError, ValueError):
        raise WaveformError(f"{path}: no variable or point count") from None
    if count != len(names) or count == 0:
        raise WaveformError(f"{path}: {count} variables announced, {len(names)} listed")
    body = data[marker + len(b"Binary:\n"):]
    size = count * points * 8
    if len(body) < size:
        raise WaveformError(f"{path}: {len(body)} bytes of data where {points} points need {size}")
    values = np.frombuffer(body[:size], dtype="<f8").reshape(points, count)
    if not np.all(np.isfinite(values)):
        raise WaveformError(f"{path}: non-finite values")
    return {name: values[:, i].copy() for i, name in enumerate(names)}


def voltage(waves, node):
    for name in (f"v({node})", node):
        if name in waves:
            return waves[name]
    raise WaveformError(f"no waveform of node {node}")


def crossing(time, values, level, after, rising):
    """The first time after `after` at which values cross level in the given direction, interpolated."""
    start = max(np.searchsorted(time, after, side="right") - 1, 0)
    below = values[start:] < level
    steps = np.flatnonzero(below[:-1] & ~below[1:]) if rising else np.flatnonzero(~below[:-1] & below[1:])
    for i in start + steps:
        t0, t1, v0, v1 = time[i], time[i + 1], values[i], values[i + 1]
        moment = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
        if moment > after:
            return moment
    raise WaveformError(f"no {'rising' if rising else 'falling'} crossing of {level:g} after {after:g} s")


def window_extremes(time, values, windows):
    """(least, greatest) of values inside each window (start, stop)."""
    extremes = []
    for start, stop in windows:
        inside = values[(time >= start) & (time <= stop)]
        if inside.size == 0:
            raise WaveformError(f"no point between {start:g} and {stop:g} s")
        extremes.append((inside.min(), inside.max()))
    return extremes


def swing(extremes, expected):
    """Least high level less greatest low level, over windows whose expected bit is 1 and 0 in turn."""
    highs = [low for (low, _), bit in zip(extremes, expected) if bit]
    lows = [high for (_, high), bit in zip(extremes, expected) if not bit]
    if not highs or not lows:
        raise WaveformError("the node is never both high and low")
    return min(highs) - max(lows)


def worst_delay(delays):
    """The largest of (delay, label) pairs."""
    if not delays:
        raise WaveformError("no delay")
    return max(delays, key=lambda pair: pair[0])
