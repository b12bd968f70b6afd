# ----------------------------------------------------------------------------
# __main__.py    Command line of the bench cross-check
# ----------------------------------------------------------------------------

import argparse
import os
import sys

from . import benches
from .waveforms import CheckError

BENCHES = list(benches.RUNS) + ["mismatch"]
SUMMARIES = ["mismatch.txt", "mismatch.out"]


def arguments(argv):
    parser = argparse.ArgumentParser(
        prog="python3 -m crosscheck",
        description="Recompute the figures of bench runs from the waveforms of the same runs.",
        epilog="A single FOLDER holds one run folder for each bench, named after it, and the "
               "mismatch summary as mismatch.txt or mismatch.out.")
    parser.add_argument("runs", nargs="+", metavar="BENCH FOLDER",
                        help=f"bench ({', '.join(BENCHES)}) and its run folder, one pair or more, "
                             f"or a single FOLDER of every bench")
    parser.add_argument("--corner", default="tt", help="corner of the runs to read (tt)")
    parser.add_argument("--summary", help="the tool's Monte Carlo summary, for mismatch")
    options = parser.parse_args(argv)

    # every bench under one folder
    if len(options.runs) == 1:
        root = options.runs[0]
        if root in BENCHES:
            parser.error(f"{root} needs a run folder")
        return options, [(bench, os.path.join(root, bench)) for bench in BENCHES]

    if len(options.runs) % 2:
        parser.error("runs must be pairs of a bench and a folder")
    pairs = list(zip(options.runs[0::2], options.runs[1::2]))
    names = [bench for bench, _ in pairs]
    for bench in names:
        if bench not in BENCHES:
            parser.error(f"unknown bench '{bench}', known: {', '.join(BENCHES)}")
    if options.summary and "mismatch" not in names:
        parser.error("--summary is read for mismatch only")
    if "mismatch" in names and not options.summary:
        parser.error("mismatch needs --summary")
    return options, pairs


def summary_of(folder, options):
    """The summary given, or the one beside the mismatch run folder."""
    if options.summary:
        return options.summary
    root = os.path.dirname(os.path.normpath(folder))
    found = [os.path.join(root, name) for name in SUMMARIES if os.path.isfile(os.path.join(root, name))]
    if len(found) != 1:
        raise CheckError(f"{root}: {len(found)} of {' and '.join(SUMMARIES)}, one expected")
    return found[0]


def check(bench, folder, options):
    if bench == "mismatch":
        return benches.mismatch(folder, summary_of(folder, options))
    return benches.RUNS[bench](folder, options.corner)


def line(comparison):
    verdict = "pass" if comparison.passed else "FAIL"
    text = (f"{comparison.bench:<10} {comparison.figure:<22} {comparison.measured:>14.7g} "
            f"{comparison.recomputed:>14.7g} {comparison.difference:>10.2e} "
            f"{comparison.tolerance:>10.2e}  {verdict}")
    if comparison.note:
        text += f"  ({comparison.note})"
    return text


def main(argv=None):
    options, pairs = arguments(sys.argv[1:] if argv is None else argv)
    passed = failed = 0
    largest = []

    print(f"{'bench':<10} {'figure':<22} {'.meas':>14} {'numpy':>14} {'rel. diff':>10} "
          f"{'tolerance':>10}  verdict")
    for bench, folder in pairs:
        try:
            comparisons = check(bench, folder, options)
        except CheckError as error:
            print(f"{bench:<10} error: {error}")
            failed += 1
            continue
        for comparison in comparisons:
            print(line(comparison))
            if comparison.passed:
                passed += 1
            else:
                failed += 1
        largest.append((bench, max(comparisons, key=lambda comparison: comparison.difference)))

    print()
    for bench, comparison in largest:
        print(f"largest relative difference {bench:<10} {comparison.difference:.2e} ({comparison.figure})")
    print(f"crosscheck: {passed} passed, {failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
