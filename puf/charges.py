import math
from dataclasses import dataclass

import numpy as np

from puf.resolve_files import ResolveFileError, _data_lines, _number

TIMES = ("tclk", "t_wake", "t_pch", "t_ramp", "t_latch", "t_read", "t_end")
PHASES = ("wake", "precharge", "ramp", "latch")
EDGE_LEAD = 1e-9    # s a window opens before its clock edge, so that the edge's charge falls inside


class ChargeError(ValueError):
    pass


@dataclass(frozen=True)
class Supply:
    """Current drawn from vdd (A) at the time points of one transient (s)."""
    time: np.ndarray
    current: np.ndarray


@dataclass(frozen=True)
class Timing:
    vdd: float
    tclk: float
    t_wake: float
    t_pch: float
    t_ramp: float
    t_latch: float
    t_read: float
    t_end: float
    reads: int

    def window(self, phase):
        """Start and stop of a phase as the sequencer sets it; read N is the Nth read cycle."""
        bounds = {"wake": (self.t_wake, self.t_pch), "precharge": (self.t_pch, self.t_ramp),
                  "ramp": (self.t_ramp, self.t_latch), "latch": (self.t_latch, self.t_read),
                  "enrollment": (self.t_wake - EDGE_LEAD, self.t_read)}
        if phase in bounds:
            return bounds[phase]
        if phase.startswith("read") and phase[4:].isdigit() and 1 <= int(phase[4:]) <= self.reads:
            edge = self.t_read + (int(phase[4:]) - 0.5) * self.tclk
            return edge - EDGE_LEAD, edge + self.tclk - EDGE_LEAD
        raise ChargeError(f"no window '{phase}'")

    def tail(self, phase):
        """The quiet end of a phase, where only its static current flows.

        Wake's tail starts after the eq phase has ended, four cycles before PCH; the ramp's
        last step rises a cycle and a half before the latch phase, whose FTG edge settles
        within its first cycle.
        """
        start, stop = self.window(phase)
        length = {"wake": 3, "precharge": 8, "ramp": 1, "latch": 1.5}[phase] * self.tclk
        return stop - length, stop

    def standby(self, stop):
        """Standby after the enrollment: from 0.5 us after the controls turn the macro off
        (a cycle after t_end) to the end of the run."""
        start = self.t_end + self.tclk + 0.5e-6
        if stop <= start:
            raise ChargeError(f"the run ends at {stop:.4g} s, before its standby window opens")
        return start, stop


# FILES

def read_supply(path):
    """supply.txt: a header 'time drawn', then 'time current' a line, times increasing."""
    path, lines = _data_lines(path)
    if not lines or lines[0][1] != ["time", "drawn"]:
        raise ResolveFileError(f"{path}: expected the header 'time drawn'")
    if len(lines) < 3:
        raise ResolveFileError(f"{path}: expected at least 2 time points, found {len(lines) - 1}")
    table = []
    for number, fields in lines[1:]:
        if len(fields) != 2:
            raise ResolveFileError(f"{path}:{number}: expected 2 fields, found {len(fields)}")
        table.append([_number(field, path, number) for field in fields])
    table = np.array(table)
    if (np.diff(table[:, 0]) <= 0).any():
        raise ResolveFileError(f"{path}: times do not increase")
    return Supply(time=table[:, 0], current=table[:, 1])


def read_timing(path):
    """timing.txt of the model bench: 'vdd', the phase times in s and 'reads', a name and value a line."""
    path, lines = _data_lines(path)
    names = ("vdd",) + TIMES + ("reads",)
    values = {}
    for number, fields in lines:
        if len(fields) != 2 or fields[0] not in names:
            raise ResolveFileError(f"{path}:{number}: expected one of {', '.join(names)} and a value")
        if fields[0] in values:
            raise ResolveFileError(f"{path}:{number}: {fields[0]} repeats")
        values[fields[0]] = _number(fields[1], path, number)
    missing = [name for name in names if name not in values]
    if missing:
        raise ResolveFileError(f"{path}: no {', '.join(missing)}")
    times = [values[name] for name in TIMES[1:]]
    if values["vdd"] <= 0 or values["tclk"] <= 0 or any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise ResolveFileError(f"{path}: vdd and tclk must be positive and the phase times must increase")
    if values["reads"] != int(values["reads"]) or values["reads"] < 0:
        raise ResolveFileError(f"{path}: reads must be a whole number")
    values["reads"] = int(values["reads"])
    return Timing(**values)


# CHARGES

def charge(supply, start, stop):
    """Charge drawn between the run's time points nearest to start and stop (C).

    The sum runs over the run's own points by the trapezoidal rule, which is how ngspice
    integrated it: a current that rings from step to step then adds up to the charge that
    actually moved, where cutting a step in two would keep half of one swing.
    """
    if not supply.time[0] <= start < stop <= supply.time[-1] + 1e-15:
        raise ChargeError(f"window {start:.4g} s to {stop:.4g} s lies outside the run "
                          f"({supply.time[0]:.4g} s to {supply.time[-1]:.4g} s)")
    first, last = (int(np.argmin(np.abs(supply.time - edge))) for edge in (start, stop))
    if last <= first:
        raise ChargeError(f"window {start:.4g} s to {stop:.4g} s holds no time step")
    time, current = supply.time[first:last + 1], supply.current[first:last + 1]
    return float(np.sum(np.diff(time) * (current[1:] + current[:-1]) / 2))


@dataclass(frozen=True)
class PhaseCharge:
    """A phase's charge split into a charge at its start and a static current through it."""
    total: float
    edge: float
    static: float


def phase_charge(supply, timing, phase):
    start, stop = timing.window(phase)
    tail_start, tail_stop = timing.tail(phase)
    total = charge(supply, start, stop)
    static = charge(supply, tail_start, tail_stop) / (tail_stop - tail_start)
    return PhaseCharge(total=total, edge=total - static * (stop - start), static=static)


def combine(bare, row, rows):
    """A whole array's figure from runs with no rows and with one: bare + rows * (row - bare)."""
    if not math.isfinite(bare) or not math.isfinite(row):
        raise ChargeError("charges must be finite")
    return float(bare + rows * (row - bare))
