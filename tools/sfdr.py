#!/usr/bin/env python3
#-----------------------------------------------------------------
# sfdr.py  spurious-free dynamic range of a held record
#-----------------------------------------------------------------
"""Spurious-free dynamic range of a coherent held-output record."""

import argparse
import math
import numbers
import sys
from dataclasses import dataclass

import numpy as np

MIN_SAMPLES   = 64
LEAKAGE_LIMIT = 1e-4
FLAT_LIMIT    = 1e-9
ROUNDOFF      = 1e-12


class SfdrError(Exception):
    pass


@dataclass(frozen=True)
class Measurement:
    n:               int
    fundamental_bin: int
    spur_bin:        int
    amplitude:       float
    sfdr_db:         float
    spur_dbc:        float
    spectrum_dbc:    np.ndarray


#-- record ----------------------------------------------------------
def load_samples(path):
    try:
        with open(path) as handle:
            lines = handle.readlines()
    except FileNotFoundError:
        raise SfdrError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise SfdrError(f"{path}: cannot read ({error})") from None

    values = []
    for number, line in enumerate(lines, start=1):
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        if len(words) > 1:
            raise SfdrError(f"{path}, line {number}: {len(words)} values, expected one")
        try:
            value = float(words[0])
        except ValueError:
            raise SfdrError(f"{path}, line {number}: '{words[0]}' is not a number") from None
        if not math.isfinite(value):
            raise SfdrError(f"{path}, line {number}: non-finite value '{words[0]}'")
        values.append(value)

    if not values:
        raise SfdrError(f"{path}: empty record, no samples")
    return np.array(values)


#-- spectrum --------------------------------------------------------
def check_cycles(cycles, n):
    if isinstance(cycles, bool) or not isinstance(cycles, numbers.Integral):
        raise SfdrError(f"cycles must be a whole number, got {cycles!r}")
    if not 0 < cycles < n / 2:
        raise SfdrError(f"{cycles} cycles lie outside 1 to {(n - 1) // 2} "
                        f"for {n} samples")
    common = math.gcd(int(cycles), n)
    if common != 1:
        raise SfdrError(f"{cycles} cycles are not coprime with {n} samples "
                        f"(common factor {common})")


def one_sided_power(record):
    n = record.size
    magnitude = np.abs(np.fft.rfft(record))
    power = 2.0 * (magnitude / n) ** 2

    # An even record has a Nyquist bin without a mirror image, so its power
    # is not doubled. An alternating pattern of +-a then reads a*a, as it must.
    if n % 2 == 0:
        power[-1] /= 2.0
    return magnitude, power


def measure(samples, cycles=None):
    try:
        record = np.asarray(samples, dtype=float)
    except (TypeError, ValueError):
        raise SfdrError("samples are not numbers") from None
    if record.ndim != 1:
        raise SfdrError(f"record must be one-dimensional, not of shape {record.shape}")
    n = record.size
    if n < MIN_SAMPLES:
        raise SfdrError(f"{n} samples, at least {MIN_SAMPLES} are needed")
    if not np.all(np.isfinite(record)):
        raise SfdrError("record holds a non-finite value")
    if cycles is not None:
        check_cycles(cycles, n)

    magnitude, power = one_sided_power(record)

    # no tone
    tones = magnitude[1:]
    peak = tones.max()
    if peak <= ROUNDOFF * magnitude[0]:
        raise SfdrError("no tone in the record, every bin but DC is empty")
    if np.ptp(tones) <= FLAT_LIMIT * peak:
        raise SfdrError("no tone in the record, every bin but DC is equal")

    # fundamental
    fundamental = int(np.argmax(power[1:])) + 1
    if n % 2 == 0 and fundamental == n // 2:
        raise SfdrError(f"fundamental at the Nyquist bin {fundamental}")
    if cycles is not None and fundamental != cycles:
        raise SfdrError(f"fundamental at bin {fundamental}, not at {cycles} cycles")
    p_fundamental = power[fundamental]

    # coherence
    neighbours = [k for k in (fundamental - 1, fundamental + 1) if 1 <= k <= n // 2]
    leakage = sum(power[k] for k in neighbours)
    if leakage > LEAKAGE_LIMIT * p_fundamental:
        raise SfdrError(f"record is not coherent, the bins next to the fundamental "
                        f"at bin {fundamental} hold "
                        f"{10.0 * math.log10(leakage / p_fundamental):.1f} dBc")

    # largest other bin
    others = power.copy()
    others[0] = -np.inf
    others[fundamental] = -np.inf
    spur = int(np.argmax(others))
    p_spur = power[spur]
    if p_spur <= 0.0:
        raise SfdrError("every bin but DC and the fundamental is empty, "
                        "so the figure is unbounded")

    with np.errstate(divide="ignore"):
        spectrum_dbc = 10.0 * np.log10(power / p_fundamental)
    spectrum_dbc[0] = -np.inf
    sfdr_db = 10.0 * math.log10(p_fundamental / p_spur)

    return Measurement(n=n, fundamental_bin=fundamental, spur_bin=spur,
                       amplitude=math.sqrt(2.0 * p_fundamental),
                       sfdr_db=sfdr_db, spur_dbc=-sfdr_db,
                       spectrum_dbc=spectrum_dbc)


#-- command line ----------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("record", help="held differential output, one value a line")
    parser.add_argument("--cycles", type=int, help="input cycles in the record")
    args = parser.parse_args(argv)

    try:
        samples = load_samples(args.record)
    except SfdrError as error:
        print(f"sfdr: {error}", file=sys.stderr)
        return 2
    try:
        result = measure(samples, args.cycles)
    except SfdrError as error:
        print(f"sfdr: {args.record}: {error}", file=sys.stderr)
        return 2

    print(f"sfdr_db = {result.sfdr_db:.2f}")
    print(f"fundamental bin {result.fundamental_bin} of {result.n} samples, "
          f"spur bin {result.spur_bin} at {result.spur_dbc:.2f} dBc")
    return 0


if __name__ == "__main__":
    sys.exit(main())
