#!/usr/bin/env python3
# =============================================================================
# schedule.py  code windows and bench stimulus of the phase decks
# =============================================================================
"""Code windows of the phase benches, and the stimulus decks made from them.

Run as a script it writes benches/stimulus_BENCH.inc for every bench, which
the decks include. Those files are generated, and say so in their first line.
"""

import argparse
import dataclasses
import sys
from pathlib import Path

# -----------------------------------------------------------------------------
# Clock and timing
# -----------------------------------------------------------------------------

PERIOD_PS = 800.0
QUADRATURE_PS = 200.0
SWING_V = 0.4
CLOCK_EDGE_PS = 40.0 / 0.6          # 0-100% ramp of a 40 ps 20-80% edge
CODE_EDGE_PS = 30.0
CODE_STEP_PS = 100.0                # after a rising crossing of cki, mod 400 ps
MEASURED_PERIODS = 4
SETTLE_PERIODS = 16                 # after a step of up to SMALL_STEP codes
LONG_SETTLE_PERIODS = 24            # after a larger step
SMALL_STEP = 16
LEAD_PERIODS = 30                   # first window, from the balanced start
BALANCED_START_PS = 200.0           # code 0 crosses its mid level here
BITS = 7

# -----------------------------------------------------------------------------
# Code sequences
# -----------------------------------------------------------------------------
# One code of each sequence is read twice, entered from both sides, as the
# settling check. Its second reading follows a small step, as most do.

SEQUENCES = {
    "whole": [0, 16, 32, 48, 64, 80, 96, 112, 127, 112],
    "carry": [0, 1, 2, 3, 4, 7, 8, 15, 16, 31, 32, 63, 64, 63, 127],
    "mismatch": [0, 63, 64, 63, 127],
}


@dataclasses.dataclass(frozen=True)
class Window:
    code: int
    start_ps: float
    end_ps: float

    @property
    def measured_from_ps(self):
        return self.end_ps - MEASURED_PERIODS * PERIOD_PS


def windows(name):
    """The code windows of a bench, in time order."""
    if name not in SEQUENCES:
        raise KeyError(f"no code sequence for bench {name!r}")
    found, start, previous = [], 0.0, None
    for code in SEQUENCES[name]:
        if not 0 <= code < 2 ** BITS:
            raise ValueError(f"code {code} is outside 0 to {2 ** BITS - 1}")
        if previous is None:
            settle = LEAD_PERIODS
        else:
            settle = SETTLE_PERIODS if abs(code - previous) <= SMALL_STEP else LONG_SETTLE_PERIODS
        previous = code
        end = (start // PERIOD_PS + settle + MEASURED_PERIODS) * PERIOD_PS + CODE_STEP_PS
        found.append(Window(code, start, end))
        start = end
    return found


def stop_ps(name):
    return windows(name)[-1].end_ps


# -----------------------------------------------------------------------------
# Stimulus text
# -----------------------------------------------------------------------------

def _pwl(points):
    words = []
    for time, level in points:
        words.append(f"{time:.3f}p {level}")
    lines, line = [], "+ PWL("
    for word in words:
        if len(line) + len(word) > 76:
            lines.append(line)
            line = "+ "
        line += word + " "
    lines.append(line.rstrip() + ")")
    return "\n".join(lines)


def clock_points(delay_ps, stop, start_ps=0.0, held=None):
    """Leg voltage against vdd (0 high, -SWING_V low) of the positive leg.

    delay_ps is a rising zero crossing. With held None the leg sits at its
    common mode until start_ps and then joins its steady waveform; with held
    "high" or "low" it sits there until start_ps and starts with a full edge.
    """
    half, ramp = PERIOD_PS / 2, CLOCK_EDGE_PS / 2
    high, low, middle = 0.0, -SWING_V, -SWING_V / 2
    crossing = delay_ps - PERIOD_PS * (1 + max(0.0, start_ps - delay_ps) // PERIOD_PS)
    edges = []
    while crossing - ramp < stop:
        edges += [(crossing, high), (crossing + half, low)]
        crossing += PERIOD_PS
    points = [(0.0, {"high": high, "low": low, None: middle}[held])]
    begin = start_ps
    if held is not None:
        if start_ps > 0:
            points.append((start_ps, points[0][1]))
    else:
        across = [edge for edge in edges if abs(edge[0] - start_ps) < ramp]
        if across:
            # The start lies on an edge, which passes the middle at its centre.
            points.append((across[0][0], middle))
            points.append((across[0][0] + ramp, across[0][1]))
            begin = across[0][0] + ramp
        else:
            level = [after for edge, after in edges if edge < start_ps][-1]
            points.append((max(0.0, start_ps - ramp / 2), middle))
            points.append((start_ps + ramp / 2, level))
            begin = start_ps + ramp / 2
    for edge, after in edges:
        level = points[-1][1]
        if edge - ramp < begin or level == after:
            continue
        points += [(edge - ramp, level), (edge + ramp, after)]
    return points


def code_points(name, bit, levels=("0", "{vdd}")):
    points, previous = [], None
    for window in windows(name):
        level = levels[(window.code >> bit) & 1]
        if previous is None:
            points.append((0.0, level))
        elif level != previous:
            points += [(window.start_ps - CODE_EDGE_PS / 2, previous), (window.start_ps + CODE_EDGE_PS / 2, level)]
        previous = level
    return points


def clock_sources(stop, start_ps=0.0, held=None):
    lines = ["* clocks, each leg from a source at vdd + PWL through 50 ohm"]
    for clock, delay in (("cki", 0.0), ("ckq", QUADRATURE_PS)):
        positive = clock_points(delay, stop, start_ps, held)
        negative = [(time, round(-SWING_V - level, 6) + 0.0) for time, level in positive]
        for leg, points in (("p", positive), ("n", negative)):
            lines.append(f"v{clock}_{leg} {clock}_src_{leg} vdd")
            lines.append(_pwl(points))
            lines.append(f"r{clock}_{leg} {clock}_src_{leg} {clock}_{leg} 50")
    return lines


def code_sources(name):
    lines = ["* code pins at rail levels through 50 ohm"]
    for bit in range(BITS):
        lines.append(f"vcode{bit} code{bit}_src 0")
        lines.append(_pwl(code_points(name, bit)))
        lines.append(f"rcode{bit} code{bit}_src code{bit} 50")
    return lines


def stimulus(name):
    stop = stop_ps(name)
    head = [f"* stimulus_{name}.inc  generated by tools/schedule.py, do not edit",
            f".param tstop={stop:g}p"]
    return "\n".join(head + clock_sources(stop, BALANCED_START_PS) + code_sources(name)) + "\n"


def startup_stimulus(clock_start_ns, run_ns):
    """Clocks held with both in the high polarity until clock_start_ns, code 0."""
    start, stop = clock_start_ns * 1e3, (clock_start_ns + run_ns) * 1e3
    head = ["* stimulus_startup.inc  generated by tools/schedule.py, do not edit",
            f".param tstop={stop:g}p tclock={start:g}p"]
    codes = ["* code 0 at rail level through 50 ohm"]
    codes += [f"vcode{bit} code{bit}_src 0 0\nrcode{bit} code{bit}_src code{bit} 50" for bit in range(BITS)]
    return "\n".join(head + clock_sources(stop, start, "high") + codes) + "\n"


def noise_stimulus(code, periods):
    """Both clocks high at t = 0, the state at the output crossing of mid codes."""
    stop = periods * PERIOD_PS
    crossing = QUADRATURE_PS + code / 128 * QUADRATURE_PS
    lines = ["* stimulus_noise.inc  generated by tools/schedule.py, do not edit",
             f".param tstop={stop:g}p"]
    for clock, delay in (("cki", -crossing), ("ckq", QUADRATURE_PS - crossing)):
        positive = clock_points(delay, stop, 0.0, "high")
        negative = [(time, round(-SWING_V - level, 6) + 0.0) for time, level in positive]
        for leg, points in (("p", positive), ("n", negative)):
            lines += [f"v{clock}_{leg} {clock}_src_{leg} vdd", _pwl(points), f"r{clock}_{leg} {clock}_src_{leg} {clock}_{leg} 50"]
    lines.append(f"* code {code} at rail levels through 50 ohm")
    for bit in range(BITS):
        level = "{vdd}" if (code >> bit) & 1 else "0"
        lines.append(f"vcode{bit} code{bit}_src 0 {level}\nrcode{bit} code{bit}_src code{bit} 50")
    return "\n".join(lines) + "\n"


STARTUP_CLOCK_NS = 1050.0
STARTUP_RUN_NS = 300.0
NOISE_CODE = 64
NOISE_PERIODS = 12


def files():
    """{file name: text} of every generated stimulus."""
    found = {f"stimulus_{name}.inc": stimulus(name) for name in SEQUENCES}
    found["stimulus_startup.inc"] = startup_stimulus(STARTUP_CLOCK_NS, STARTUP_RUN_NS)
    found["stimulus_noise.inc"] = noise_stimulus(NOISE_CODE, NOISE_PERIODS)
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description="write the stimulus files of the phase benches")
    parser.add_argument("--out", default=str(Path(__file__).resolve().parent.parent / "benches"))
    parser.add_argument("--check", action="store_true", help="fail if a written file differs")
    args = parser.parse_args(argv)
    stale = []
    for name, text in files().items():
        path = Path(args.out, name)
        if args.check:
            if not path.exists() or path.read_text() != text:
                stale.append(name)
        else:
            path.write_text(text)
    if stale:
        print(f"stale stimulus files: {' '.join(stale)} (run tools/schedule.py)", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
