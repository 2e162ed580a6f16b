"""Supply rejection at three frequencies, from an AC run with the source on VDD."""

import argparse
import math
import sys

import wrdata

SPOTS = ((1e3, "psrr_1k_db"), (1e5, "psrr_100k_db"), (1e6, "psrr_1meg_db"))


def psrr_db(supply, output):
    """20 log10 |v(vdd)/v(out)| at each point."""
    result = []
    for k, (s, o) in enumerate(zip(supply, output)):
        if s == 0:
            raise wrdata.MeasureError(f"point {k}: v(vdd) is 0: no AC source on the supply")
        if o == 0:
            raise wrdata.MeasureError(f"point {k}: v(out) is 0: the output is not connected")
        result.append(20 * math.log10(abs(s / o)))
    return result


def value_at(freq, values, f):
    """values at f, interpolated linearly against log f."""
    if not freq[0] <= f <= freq[-1]:
        raise wrdata.MeasureError(
            f"{f:.6g} Hz lies outside the sweep ({freq[0]:.6g} to {freq[-1]:.6g} Hz)")
    for k in range(len(freq) - 1):
        if freq[k] <= f <= freq[k + 1]:
            x = math.log(f / freq[k]) / math.log(freq[k + 1] / freq[k])
            return values[k] + (values[k + 1] - values[k]) * x
    raise wrdata.MeasureError(f"internal: {f:.6g} Hz not bracketed")


def measure(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("file", nargs="?", help="wrdata file (default $SIGNOFF_DIR/psrr.dat)")
    parser.add_argument("--supply", default="v(vdd)", help="supply vector")
    parser.add_argument("--out", dest="vout", default="v(out)", help="output vector")
    args = parser.parse_args(argv)
    table = wrdata.read(wrdata.data_path(args.file, "psrr.dat"), min_points=20)
    freq = table.scale
    if freq[0] <= 0:
        raise wrdata.MeasureError("frequencies must be positive")
    db = psrr_db(table.complex(args.supply), table.complex(args.vout))
    lines = [f"# PSRR {db[0]:.4g} dB at {freq[0]:.6g} Hz, {min(db):.4g} dB at worst "
             f"over {freq[0]:.6g} to {freq[-1]:.6g} Hz"]
    for f, name in SPOTS:
        lines.append(wrdata.figure(name, value_at(freq, db, f)))
    return lines


if __name__ == "__main__":
    sys.exit(wrdata.main(measure))
