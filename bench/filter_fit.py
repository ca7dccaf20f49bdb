#!/usr/bin/env python3
"""Q and f0 of the channel's low-pass from the poles of the response that the filter deck writes.

The numerator holds a zero, so that the feed-forward zero of the bp follower moves neither figure.
"""
import cmath
import math
import os
import sys
from pathlib import Path

BAND = 3
ITERATIONS = 8
MINIMUM_POINTS = 20
RESIDUAL_LIMIT = 0.01


class FitError(Exception):
    pass


def read_response(path):
    rows = []
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        try:
            frequency, real, imag = (float(field) for field in fields)
        except ValueError:
            if rows or len(fields) != 3:
                raise FitError(f"unreadable line in {path}: {line.strip()!r}")
            continue
        if not (math.isfinite(frequency) and math.isfinite(real) and math.isfinite(imag)) or frequency <= 0:
            raise FitError(f"bad point in {path}: {line.strip()!r}")
        rows.append((frequency, complex(real, imag)))
    if len(rows) < MINIMUM_POINTS or any(b[0] <= a[0] for a, b in zip(rows, rows[1:])):
        raise FitError(f"{path} holds no rising frequency sweep")
    return rows


def quarter_point(rows):
    """First frequency where the continuous phase reaches -90 deg, interpolated in log frequency."""
    phase = cmath.phase(rows[0][1])
    if abs(phase) > math.pi / 4:
        raise FitError(f"phase at {rows[0][0]:g} Hz is {math.degrees(phase):.1f} deg, not a low-pass passband")
    for (f1, h1), (f2, h2) in zip(rows, rows[1:]):
        step = cmath.phase(h2 / h1)
        if phase + step <= -math.pi / 2:
            share = (-math.pi / 2 - phase) / step
            return f1 * (f2 / f1) ** share
        phase += step
    raise FitError("the phase never reaches -90 deg")


def solve(matrix, vector):
    """Gaussian elimination with partial pivoting."""
    size = len(vector)
    rows = [list(row) + [value] for row, value in zip(matrix, vector)]
    for column in range(size):
        pivot = max(range(column, size), key=lambda row: abs(rows[row][column]))
        if abs(rows[pivot][column]) < 1e-300:
            raise FitError("the fit is singular")
        rows[column], rows[pivot] = rows[pivot], rows[column]
        for row in range(size):
            if row != column:
                factor = rows[row][column] / rows[column][column]
                for index in range(column, size + 1):
                    rows[row][index] -= factor * rows[column][index]
    return [rows[index][size] / rows[index][index] for index in range(size)]


def fit(rows):
    """(b0 + b1 s) / (1 + a1 s + a2 s^2) by Sanathanan-Koerner iteration, s normalised to the band's centre."""
    centre = quarter_point(rows)
    band = [(f, h) for f, h in rows if centre / BAND <= f <= centre * BAND]
    if len(band) < MINIMUM_POINTS or band[0][0] > centre / BAND * 1.1 or band[-1][0] < centre * BAND / 1.1:
        raise FitError(f"the sweep does not cover {centre / BAND:.4g} Hz to {centre * BAND:.4g} Hz")
    scale = 2 * math.pi * centre
    points = [(1j * f / centre, h) for f, h in band]
    weights = [1.0] * len(points)
    for _ in range(ITERATIONS):
        normal = [[0.0] * 4 for _ in range(4)]
        right = [0.0] * 4
        for (s, h), weight in zip(points, weights):
            columns = (1, s, -h * s, -h * s * s)
            for part in (lambda z: z.real, lambda z: z.imag):
                row = [part(complex(value)) * weight for value in columns]
                target = part(h) * weight
                for i in range(4):
                    right[i] += row[i] * target
                    for j in range(4):
                        normal[i][j] += row[i] * row[j]
        b0, b1, a1, a2 = solve(normal, right)
        weights = [1 / max(abs(1 + a1 * s + a2 * s * s), 1e-12) for s, _ in points]

    if a1 <= 0 or a2 <= 0:
        raise FitError(f"the fitted poles are not in the left half-plane (a1 {a1:.4g}, a2 {a2:.4g})")
    model = [(b0 + b1 * s) / (1 + a1 * s + a2 * s * s) for s, _ in points]
    residual = math.sqrt(sum(abs(m - h) ** 2 for m, (_, h) in zip(model, points)) /
                         sum(abs(h) ** 2 for _, h in points))
    if residual > RESIDUAL_LIMIT:
        raise FitError(f"the response is not second order over the band (residual {100 * residual:.2f} %)")
    if not 0.5 <= b0 <= 2:
        raise FitError(f"the fitted passband gain is {b0:.4g}, not near unity")
    f0 = scale / (2 * math.pi * math.sqrt(a2))
    zero = scale * b0 / b1 / (2 * math.pi) if b1 else math.inf
    return dict(q=math.sqrt(a2) / a1, f0=f0, gain=b0, zero=zero, residual=residual, low=band[0][0],
                high=band[-1][0])


def main(arguments):
    folder = Path(arguments[0] if arguments else os.environ.get("SIGNOFF_DIR", "."))
    try:
        result = fit(read_response(folder / "response.txt"))
    except (OSError, FitError) as error:
        print(f"error: filter fit: {error}")
        return 1
    print(f"fit from {result['low']:.4g} Hz to {result['high']:.4g} Hz: gain {result['gain']:.5f}, "
          f"zero at {result['zero']:.4g} Hz, residual {100 * result['residual']:.3f} %")
    print(f"q = {result['q']:.5f}")
    print(f"f0_khz = {result['f0'] / 1e3:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
