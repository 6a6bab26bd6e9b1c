#!/usr/bin/env python3
"""Compares an AC response with the third-order Butterworth: butter3_fit.py [FILE]."""
import math
import sys

from biquad_fit import MIN_POINTS, FitError, f3db, run_post

BAND_LOW = 0.1       # deviation from this many times f3db up to f3db
STOP = 10.0          # attenuation at this many times f3db


def db(magnitude):
    if not magnitude > 0:
        raise FitError(f"zero magnitude {magnitude}")
    return 20 * math.log10(magnitude)


def level_at(points, frequency):
    for (f_low, m_low), (f_high, m_high) in zip(points, points[1:]):
        if f_low <= frequency <= f_high:
            share = 0.0 if f_high == f_low else math.log(frequency / f_low) / math.log(f_high / f_low)
            return db(m_low) + share * (db(m_high) - db(m_low))
    raise FitError(f"the sweep ends at {points[-1][0]:.4g} Hz, short of {frequency:.4g} Hz")


def shape(points):
    fc = f3db(points)
    reference = db(points[0][1])

    band = [(f, m) for f, m in points if BAND_LOW * fc <= f <= fc]
    if len(band) < MIN_POINTS:
        raise FitError(f"{len(band)} points from {BAND_LOW * fc:.4g} to {fc:.4g} Hz, at least {MIN_POINTS} needed")
    deviation = max(abs(db(m) - reference + 10 * math.log10(1 + (f / fc) ** 6)) for f, m in band)

    return {
        "f3db_mhz": fc / 1e6,
        "dev_db": deviation,
        "atten_10fc_db": reference - level_at(points, STOP * fc),
    }


def main(argv):
    return run_post(argv, "butter3 fit", shape)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
