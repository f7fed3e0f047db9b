"""Command-line frame shared by the post scripts."""

import argparse
import sys


class MeasureError(Exception):
    """A raw file or waveform that cannot give the figure."""


class Parser(argparse.ArgumentParser):
    # Bad options fail like any other input, on one line
    def error(self, message):
        raise MeasureError(message)


def figure(name, value, decimals=4):
    return f"{name} = {value:.{decimals}f}"


def run(name, parser, measure, argv=None):
    """Print the lines that `measure` returns, or one line of reason on stderr.

    Nothing reaches stdout unless every figure was found, so a failed run never
    leaves a partial set of figures behind.
    """
    try:
        lines = measure(parser.parse_args(argv))
    except MeasureError as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1
    except Exception as error:
        print(f"{name}: {type(error).__name__}: {error}".replace("\n", " "), file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0
