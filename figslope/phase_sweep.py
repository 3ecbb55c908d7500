"""Bench phase_sweep: free-running start and stop stepped in phase through clear's fall.

For each interval and band, one copy of bench/phase_sweep.sp runs the core and bias with clear
as the logic drives it. The phase of the pins to clear's fall moves by one step a cycle, so each
cycle is one phase. In each cycle the I1 window (on1_b low) less the pins' interval is held
against the deck's own reference cycles, and a cycle whose stop_first rises is a conversion that
the logic aborts. The logic then moves clear's fall by half a clock, so a phase locks when both
it and the phase 2 ns away abort.
"""

import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from figslope.measure import MeasureError, crossings
from figslope.model_bench import BenchError, compose, simulate
from figslope.raw import RawFileError, read_raw

DECK = "bench/phase_sweep.sp"
INTERVALS = (0.3e-9, 0.7e-9, 1.25e-9, 1.5e-9)
STEP = 5e-12
HALF = 2e-9                  # half a clock: the logic's move of clear's fall after an abort
PERIOD = 4e-9
# Bands as the pin edge that meets clear's fall, against the source edge of clear: the stop
# edge that comes while clear is high and the start edge that follows the release. At each
# corner they put start edges from 0.13 to 0.24 ns before the core's fall of clear to 0.47 ns
# or more after it, and stop edges from 0.47 ns or more before it to 0.12 to 0.23 ns after it.
BANDS = {"stop": (-0.35e-9, 0.35e-9), "start": (0.0, 0.7e-9)}
WORKERS = 4                  # ngspice runs at a time, one thread each
LIMIT_PS = 15


def deck_text(root, interval, x0, cycles):
    with open(os.path.join(root, DECK)) as handle:
        text = handle.read()
    text, count = re.subn(r"interval=\S+ x0=\S+", f"interval={interval * 1e9:.4f}n x0={x0 * 1e9:.4f}n", text)
    if count != 1:
        raise BenchError(f"{DECK}: no 'interval= x0=' parameters")
    stop = 40 + 20 * (cycles + 6) + 10
    text, count = re.subn(r"^tran 10p \S+ 0 50p$", f"tran 10p {stop}n 0 50p", text, flags=re.MULTILINE)
    if count != 1:
        raise BenchError(f"{DECK}: no tran line")
    return text


def cycles_of(waves, interval):
    """Per cycle: start edge after clear's fall, window error in ps, and whether it aborted."""
    for name in ("time", "start", "stop", "clear", "stop_first", "on1_b"):
        if name not in waves:
            raise MeasureError(f"raw file has no vector '{name}'")
    time = waves["time"]
    threshold = 0.5 * np.max(waves["start"])
    falls = crossings(time, waves["clear"], threshold, rising=False)
    rises = crossings(time, waves["clear"], threshold)
    starts = crossings(time, waves["start"], threshold)
    stops = crossings(time, waves["stop"], threshold)
    firsts = crossings(time, waves["stop_first"], threshold)
    opens = crossings(time, waves["on1_b"], threshold, rising=False)
    closes = crossings(time, waves["on1_b"], threshold)
    rows = []
    for index, fall in enumerate(falls):
        rise = rises[rises > fall]
        if rise.size == 0:
            break
        rise = rise[0]
        aborted = bool(np.any((firsts > fall - 1e-9) & (firsts < rise)))
        window = opens[(opens > fall) & (opens < rise)]
        if window.size == 0:
            # no window and no abort: the start latch missed its edge, a wrong phase
            edge, error = starts[starts > fall][0], None if aborted else np.inf
        else:
            close = closes[closes > window[0]][0]
            edge = starts[starts < window[0]][-1]
            stop = stops[stops > edge][0]
            if abs(stop - edge - interval) > 5e-12:
                raise MeasureError(f"pins {(stop - edge) * 1e12:.1f} ps apart at {edge * 1e9:.1f} ns")
            error = close - window[0] - (stop - edge)
        rows.append((index, (edge - fall + PERIOD / 2) % PERIOD - PERIOD / 2, error, aborted))
    reference = [error for index, _, error, aborted in rows
                 if index < 5 and not aborted and error is not None and np.isfinite(error)]
    if len(reference) < 4:
        raise MeasureError(f"{len(reference)} reference cycles, four needed")
    nominal = np.median(reference)
    # cycle 5 is the first swept one, which lacks the pins' edges while clear was high
    return [(x, None if error is None else (error - nominal) * 1e12, aborted)
            for index, x, error, aborted in rows if index >= 6]


def run(root, folder, header, netlist):
    cases = []
    for interval in INTERVALS:
        for band, (low, high) in BANDS.items():
            cycles = int(round((high - low) / STEP)) + 1
            # the start edge's delay after clear's source edge at the first swept cycle
            x0 = low if band == "start" else low - interval
            name = f"{band}_{interval * 1e12:.0f}ps"
            cases.append((name, interval, x0, cycles))

    def one(case):
        name, interval, x0, cycles = case
        path = os.path.join(folder, name)
        os.makedirs(path, exist_ok=True)
        deck = os.path.join(path, "case.sp")
        with open(deck, "w") as handle:
            handle.write(deck_text(root, interval, x0, cycles))
        simulate(deck, path, header, [netlist], root, ["phase_sweep.raw"])
        return cycles_of(read_raw(os.path.join(path, "phase_sweep.raw")), interval)

    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        results = list(pool.map(one, cases))

    lines, figures = [], {"wrong_phases": 0, "locked_phases": 0, "error_ps": 0.0}
    for interval in INTERVALS:
        rows = []
        for (name, case_interval, _, _), result in zip(cases, results):
            if case_interval == interval:
                rows += [(name.split("_")[0], x, error, aborted) for x, error, aborted in result]
        phases = np.array([x for _, x, _, _ in rows])
        for band, x, error, aborted in sorted(rows, key=lambda row: row[1]):
            shifted = (x + HALF + PERIOD / 2) % PERIOD - PERIOD / 2
            near = np.abs(phases - shifted) < STEP / 2
            other = "not swept"
            if np.any(near):
                other = "aborts" if rows[int(np.argmax(near))][3] else "converts"
            if aborted:
                status = f"aborted, 2 ns away {other}"
                figures["locked_phases"] += other == "aborts"
            else:
                status = f"window {error:+7.2f} ps"
                figures["error_ps"] = max(figures["error_ps"], abs(error))
                figures["wrong_phases"] += abs(error) > LIMIT_PS
            lines.append(f"dt={interval * 1e12:6.0f}ps band={band:5s} start {x * 1e9:+7.3f} ns after clear's fall: {status}")
    return lines, figures


def main():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        print(f"phase_sweep: {', '.join(missing)} not set; run it through signoff", file=sys.stderr)
        return 1
    try:
        lines, figures = run(os.getcwd(), os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_HEADER"],
                             os.environ["SIGNOFF_NETLIST"])
    except (BenchError, RawFileError, MeasureError, OSError, subprocess.SubprocessError) as error:
        print(f"phase_sweep: {error}", file=sys.stderr)
        return 1
    for line in lines:
        print(line)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
