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


def square(u):
    return np.asarray(u, dtype=float) ** 2


def fit(shape_inner=square, shape_outer=square, grid=GRID):
    """Coefficients of the right-hand pieces in units of 2 uA, p(u) = A shape(u) + B u + C with u = x - m.

    A shape is the squarer's even output against u, normalised so that the ideal one is u squared.
    The left-hand pieces follow from odd symmetry. Returns the pieces and the largest error found
    on a grid ten times finer than the one fitted."""
    inner = np.linspace(0, BREAKPOINT, round(BREAKPOINT / grid) + 1)
    outer = np.linspace(BREAKPOINT, END, round((END - BREAKPOINT) / grid) + 1)
    m_inner, m_outer = CENTRES["inner"], CENTRES["outer"]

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
    }
    fine = np.linspace(-END, END, round(2 * END / grid) * 10 + 1)
    error = approximation(fine, fitted, shape_inner, shape_outer) - np.tanh(fine)
    fitted["max_error"] = float(np.abs(error).max())
    fitted["error_at_end"] = float(approximation(np.array([END]), fitted, shape_inner, shape_outer)[0] - np.tanh(END))
    return fitted


def approximation(x, fitted, shape_inner=square, shape_outer=square):
    """The piecewise function over [-2.5, 2.5], in units of 2 uA."""
    x = np.asarray(x, dtype=float)
    side = np.abs(x)
    result = np.empty_like(side)
    for name, shape, segment in (("inner", shape_inner, side <= BREAKPOINT),
                                 ("outer", shape_outer, side > BREAKPOINT)):
        coefficients = fitted[name]
        u = side[segment] - CENTRES[name]
        result[segment] = coefficients["A"] * shape(u) + coefficients["B"] * u + coefficients["C"]
    return np.sign(x) * result


def pieces(fitted):
    """All four pieces from left to right, the left ones mirrored: A and C change sign, B does not."""
    listed = []
    for name in ("outer", "inner"):
        right = fitted[name]
        listed.append({"piece": f"{name}_neg", "m": -CENTRES[name],
                       "A": -right["A"], "B": right["B"], "C": -right["C"]})
    for name in ("inner", "outer"):
        listed.append({"piece": f"{name}_pos", "m": CENTRES[name], **fitted[name]})
    return listed


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m design.fit")
    parser.add_argument("--out", default="build/fit.json")
    options = parser.parse_args(argv)

    fitted = fit()
    listed = pieces(fitted)
    print(f"{'piece':<10} {'m':>6} {'A':>10} {'B':>10} {'C':>10}")
    for row in listed:
        print(f"{row['piece']:<10} {row['m']:>6.2f} {row['A']:>10.6f} {row['B']:>10.6f} {row['C']:>10.6f}")
    print(f"fit_error_pct = {100 * fitted['max_error']:.4f}")
    print(f"error_at_end_pct = {100 * fitted['error_at_end']:.4f}")

    record = {
        "unit": "2 uA",
        "variable": "u = x - m, x = Iin / 2 uA",
        "breakpoints": [-BREAKPOINT, 0.0, BREAKPOINT],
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
