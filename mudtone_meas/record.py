"""Reading ngspice raw files and cutting coherent windows out of them."""

from dataclasses import dataclass
from pathlib import Path

import numpy as np


class MeasurementError(Exception):
    """A record that can't give a figure: missing, garbled, short or without a needed trace."""


@dataclass
class Record:
    time: np.ndarray
    traces: dict

    def trace(self, name):
        key = name.lower()
        if key not in self.traces:
            raise MeasurementError(f"the record has no trace {name}; it has {', '.join(sorted(self.traces))}")
        return self.traces[key]

    def crossing(self, name, level):
        """First time the trace rises through level, linearly interpolated."""
        rises = self.rises(name, level)
        if not rises:
            raise MeasurementError(f"{name} never rises through {level:g}")
        return rises[0]

    def rises(self, name, level):
        """Every time the trace rises through level, linearly interpolated."""
        values = self.trace(name)
        above = np.flatnonzero((values[:-1] < level) & (values[1:] >= level))
        return [self._between(values, index, level) for index in above]

    def crossings(self, name, level, after):
        """Every time from after on that the trace passes level either way, linearly interpolated."""
        values = self.trace(name)
        side = values > level
        passes = np.flatnonzero((side[1:] != side[:-1]) & (self.time[1:] >= after))
        return [self._between(values, index, level) for index in passes]

    def _between(self, values, index, level):
        share = (level - values[index]) / (values[index + 1] - values[index])
        return float(self.time[index] + share * (self.time[index + 1] - self.time[index]))

    def window(self, names, start, length, points):
        """Traces resampled on a uniform grid of points over [start, start + length)."""
        stop = start + length
        if start < self.time[0] or stop > self.time[-1]:
            raise MeasurementError(
                f"the record covers {self.time[0]:.4g} s to {self.time[-1]:.4g} s, "
                f"not the window {start:.4g} s to {stop:.4g} s"
            )
        grid = start + np.arange(points) * (length / points)
        return {name: np.interp(grid, self.time, self.trace(name)) for name in names}


def read_record(path):
    """The time axis and real traces of an ngspice raw file (binary or ascii)."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"no raw file at {path}")
    from spicelib import RawRead

    try:
        raw = RawRead(str(path), verbose=False, dialect="ngspice")
        names = raw.get_trace_names()
        time = np.abs(np.real(np.asarray(raw.get_trace("time").get_wave(), dtype=complex)))
        traces = {
            name.lower(): np.real(np.asarray(raw.get_trace(name).get_wave(), dtype=complex))
            for name in names
            if name.lower() != "time"
        }
    except MeasurementError:
        raise
    except Exception as error:
        raise MeasurementError(f"{path} is not a readable raw file: {error}") from None
    if time.size < 2 or not np.all(np.isfinite(time)) or np.any(np.diff(time) < 0):
        raise MeasurementError(f"{path} has no usable time axis")
    for name, values in traces.items():
        if values.shape != time.shape or not np.all(np.isfinite(values)):
            raise MeasurementError(f"{path}: trace {name} is garbled")
    return Record(time, traces)
