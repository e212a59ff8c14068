"""Minimax fit of tanh by four quadratic pieces, odd about x = 0 and continuous at every breakpoint."""

import argparse
import json
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import linprog

CENTRES = {"inner": 0.6, "outer": 1.85}
BREAKPOINT = 1.2
END = 2.5
GRID = 5e-4

# fitted ranges of the right-hand pieces: the segments alone, or overlapped about the breakpoint so that
# a handover anywhere inside the overlap reads both pieces where they were fitted
SEGMENTS = {"inner": (0.0, BREAKPOINT), "outer": (BREAKPOINT, END)}
HALVES = {"inner": (0.0, 1.5), "outer": (1.1, END)}
HALVES_CENTRES = {"inner": 0.75, "outer": 1.8}
LAYOUTS = {"segments": (SEGMENTS, CENTRES), "halves": (HALVES, HALVES_CENTRES)}


def square(u):
    return np.asarray(u, dtype=float) ** 2


def span(bounds, grid):
    low, high = bounds
    return np.linspace(low, high, round((high - low) / grid) + 1)


def fit(shape_inner=square, shape_outer=square, grid=GRID, ranges=SEGMENTS, centres=CENTRES):
    """Coefficients of the right-hand pieces in units of 2 uA, p(u) = A shape(u) + B u + C with u = x - m.

    A shape is the squarer's even output against u, normalised so that the ideal one is u squared.
    Each piece is fitted over its own range, and the two meet at the breakpoint. The left-hand pieces
    follow from odd symmetry. Returns the pieces and the largest error of the piecewise function
    (inner piece up to the breakpoint) on a grid ten times finer than the one fitted."""
    inner = span(ranges["inner"], grid)
    outer = span(ranges["outer"], grid)
    m_inner, m_outer = centres["inner"], centres["outer"]

    # unknowns: A, B, C of the inner piece, A, B, C of the outer piece, and the error bound
    def basis(x, shape, centre):
        u = x - centre
        return np.column_stack([shape(u), u, np.ones_like(u)])

    zeros_inner = np.zeros((inner.size, 3))
    zeros_outer = np.zeros((outer.size, 3))
    piece = np.vstack([
        np.hstack([basis(inner, shape_inner, m_inner), zeros_inner]),
        np.hstack([zeros_outer, basis(outer, shape_outer, m_outer)]),
    ])
    target = np.tanh(np.concatenate([inner, outer]))
    bound = -np.ones((piece.shape[0], 1))
    upper = np.vstack([np.hstack([piece, bound]), np.hstack([-piece, bound])])
    limits = np.concatenate([target, -target])

    # p(0) = 0 for odd symmetry, and the two pieces meet at the breakpoint
    at_zero = basis(np.array([0.0]), shape_inner, m_inner)[0]
    at_break_inner = basis(np.array([BREAKPOINT]), shape_inner, m_inner)[0]
    at_break_outer = basis(np.array([BREAKPOINT]), shape_outer, m_outer)[0]
    equal = np.array([
        [*at_zero, 0, 0, 0, 0],
        [*at_break_inner, *(-at_break_outer), 0],
    ])

    cost = np.zeros(7)
    cost[-1] = 1
    result = linprog(cost, A_ub=upper, b_ub=limits, A_eq=equal, b_eq=[0, 0],
                     bounds=[(None, None)] * 7, method="highs")
    if not result.success:
        raise RuntimeError(f"linear program failed: {result.message}")

    values = result.x
    fitted = {
        "inner": dict(zip("ABC", values[0:3])),
        "outer": dict(zip("ABC", values[3:6])),
        "centres": dict(centres),
        "ranges": {name: list(bounds) for name, bounds in ranges.items()},
    }
    fine = np.linspace(-END, END, round(2 * END / grid) * 10 + 1)
    error = approximation(fine, fitted, shape_inner, shape_outer) - np.tanh(fine)
    fitted["max_error"] = float(np.abs(error).max())
    fitted["error_at_end"] = float(approximation(np.array([END]), fitted, shape_inner, shape_outer)[0] - np.tanh(END))
    inside = np.concatenate([np.abs(value(name, span(bounds, grid / 10), fitted, shape)
                                    - np.tanh(span(bounds, grid / 10)))
                             for (name, bounds), shape in zip(ranges.items(), (shape_inner, shape_outer))])
    fitted["max_error_in_ranges"] = float(inside.max())
    return fitted


def value(name, x, fitted, shape=square):
    """One right-hand piece at x, in units of 2 uA."""
    coefficients = fitted[name]
    u = np.asarray(x, dtype=float) - fitted["centres"][name]
    return coefficients["A"] * shape(u) + coefficients["B"] * u + coefficients["C"]


def approximation(x, fitted, shape_inner=square, shape_outer=square, handover=BREAKPOINT):
    """The piecewise function over [-2.5, 2.5] with the outer pieces taking over at |x| = handover, in
    units of 2 uA."""
    x = np.asarray(x, dtype=float)
    side = np.abs(x)
    result = np.empty_like(side)
    for name, shape, segment in (("inner", shape_inner, side <= handover),
                                 ("outer", shape_outer, side > handover)):
        result[segment] = value(name, side[segment], fitted, shape)
    return np.sign(x) * result


def handover_step(fitted, low, high, grid=GRID / 10):
    """The largest step, outer piece less inner piece, of a handover anywhere in [low, high], in units of
    2 uA."""
    x = span((low, high), grid)
    return float(np.abs(value("outer", x, fitted) - value("inner", x, fitted)).max())


def pieces(fitted):
    """All four pieces from left to right, the left ones mirrored: A and C change sign, B does not."""
    centres = fitted.get("centres", CENTRES)
    listed = []
    for name in ("outer", "inner"):
        right = fitted[name]
        listed.append({"piece": f"{name}_neg", "m": -centres[name],
                       "A": -right["A"], "B": right["B"], "C": -right["C"]})
    for name in ("inner", "outer"):
        listed.append({"piece": f"{name}_pos", "m": centres[name], **fitted[name]})
    return listed


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m design.fit")
    parser.add_argument("--out", default="build/fit.json")
    parser.add_argument("--ranges", choices=sorted(LAYOUTS), default="segments",
                        help="segments: each piece over its own segment; halves: overlapped about 1.2")
    options = parser.parse_args(argv)

    ranges, centres = LAYOUTS[options.ranges]
    fitted = fit(ranges=ranges, centres=centres)
    listed = pieces(fitted)
    print(f"{'piece':<10} {'m':>6} {'A':>10} {'B':>10} {'C':>10}")
    for row in listed:
        print(f"{row['piece']:<10} {row['m']:>6.2f} {row['A']:>10.6f} {row['B']:>10.6f} {row['C']:>10.6f}")
    print(f"fit_error_pct = {100 * fitted['max_error']:.4f}")
    print(f"error_at_end_pct = {100 * fitted['error_at_end']:.4f}")
    overlap = (ranges["outer"][0], ranges["inner"][1])
    if overlap[0] < overlap[1]:
        print(f"in_ranges_error_pct = {100 * fitted['max_error_in_ranges']:.4f}")
        print(f"step_in_overlap_pct = {100 * handover_step(fitted, *overlap):.4f}")
        print(f"step_above_breakpoint_pct = {100 * handover_step(fitted, BREAKPOINT, overlap[1]):.4f}")

    record = {
        "unit": "2 uA",
        "variable": "u = x - m, x = Iin / 2 uA",
        "breakpoints": [-BREAKPOINT, 0.0, BREAKPOINT],
        "ranges": fitted["ranges"],
        "pieces": listed,
        "max_error_pct": 100 * fitted["max_error"],
        "error_at_end_pct": 100 * fitted["error_at_end"],
    }
    out = Path(options.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps(record, indent=2) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
