#!/usr/bin/env python3
"""Time from the comparator firing until the electrode current is back within 10% of its setpoint."""

import argparse
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import rawfile  # noqa: E402


class RecoverError(Exception):
    pass


class NeverFired(RecoverError):
    pass


def recover(time, current, fire, start, stop, setpoint, threshold):
    """Seconds from the first rise of fire through threshold after start, until |current| last lies outside 10% of setpoint before stop."""
    window = (time >= start) & (time <= stop)
    above = window & (fire > threshold)
    if not np.any(above):
        raise NeverFired("the comparator never fired in the window")
    fired = time[np.argmax(above)]
    low = window & (time >= fired) & (np.abs(np.abs(current) - abs(setpoint)) > 0.1 * abs(setpoint))
    if not np.any(low):
        return fired, 0.0
    return fired, float(time[np.nonzero(low)[0][-1]] - fired)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("raw")
    parser.add_argument("--current", required=True, help="branch whose current is the electrode's")
    parser.add_argument("--fire", required=True, help="node of the comparator output")
    parser.add_argument("--start", type=float, required=True)
    parser.add_argument("--stop", type=float, required=True)
    parser.add_argument("--setpoint", type=float, required=True)
    parser.add_argument("--threshold", type=float, required=True)
    args = parser.parse_args(argv)
    try:
        names, data = rawfile.read(args.raw)
        if names[0] != "time":
            raise RecoverError("the first variable of the run is not time")
        fired, seconds = recover(data[:, 0], data[:, rawfile.column(names, args.current)], data[:, rawfile.column(names, args.fire)],
                                 args.start, args.stop, args.setpoint, args.threshold)
    except NeverFired as error:
        # The circuit did not do what is measured: the figure fails, and the run's other figures still stand.
        print(f"recover: {error}", file=sys.stderr)
        print("recover_us = failed")
        return 0
    except (RecoverError, rawfile.RawError) as error:
        print(f"recover: error: {error}", file=sys.stderr)
        return 1
    print(f"fire_time_us = {fired * 1e6:.4f}")
    print(f"recover_us = {seconds * 1e6:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
