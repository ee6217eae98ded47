"""Run time of each bench in a signoff run folder, for the CI log.

signoff writes NAME.log.cmd as a run starts and appends to NAME.log until it ends,
so the two files' times bound the run. An ngspice run holds one core, so its time is
close to its processor time. A command bench that starts processes of its own in
parallel (the flow) uses more processor time than it shows here.
"""

import argparse
import collections
import sys
from pathlib import Path


def runs(folder):
    """(run folder, seconds) of every run below folder."""
    for start in folder.rglob("*.log.cmd"):
        log = start.with_suffix("")
        if log.is_file():
            yield start.parent, max(0.0, log.stat().st_mtime - start.stat().st_mtime)


def by_bench(folder):
    """Runs and seconds for each bench, keyed by the folder that holds its runs.

    A run's folder may hold more than one log, such as a deck's and its post script's,
    and counts once.
    """
    folders = collections.defaultdict(set)
    seconds = collections.defaultdict(float)
    for run, spent in runs(folder):
        key = run.parent.relative_to(folder).as_posix()
        folders[key].add(run)
        seconds[key] += spent
    return {key: [len(folders[key]), seconds[key]] for key in folders}


def main(argv=None):
    parser = argparse.ArgumentParser(description="run time of each bench in a signoff run folder")
    parser.add_argument("folder", type=Path)
    args = parser.parse_args(argv)
    if not args.folder.is_dir():
        sys.exit(f"runtime: {args.folder} is not a folder")
    totals = by_bench(args.folder)
    if not totals:
        sys.exit(f"runtime: no runs below {args.folder}")

    print(f"run time of {args.folder}, one core a run")
    print(f"{'bench':<56} {'runs':>5} {'core-minutes':>13}")
    for key, (count, seconds) in sorted(totals.items(), key=lambda item: -item[1][1]):
        print(f"{key:<56} {count:>5} {seconds / 60:>13.1f}")
    print(f"{'all':<56} {sum(c for c, _ in totals.values()):>5} "
          f"{sum(s for _, s in totals.values()) / 60:>13.1f}")


if __name__ == "__main__":
    main()
