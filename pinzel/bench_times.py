"""Wall time of each bench in a sign-off run, read from its run folders.

Usage: python3 -m pinzel.bench_times build/signoff/pinzel/spec
"""

import sys
from pathlib import Path


def run_seconds(folder):
    # a deck bench leaves run.sp and run.log, a command bench its command line and log
    for start, end in (("run.sp", "run.log"), ("command.log.cmd", "command.log")):
        if (folder / start).is_file() and (folder / end).is_file():
            # the post script writes last when the bench has one
            finished = max(path.stat().st_mtime for path in (folder / end, folder / "post.log") if path.is_file())
            return finished - (folder / start).stat().st_mtime
    raise ValueError(f"{folder}: no run.sp and run.log, nor command.log.cmd and command.log, so the run did "
                     "not start or was removed")


def bench_times(spec):
    spec = Path(spec)
    benches = sorted(path for path in spec.iterdir() if path.is_dir()) if spec.is_dir() else []
    if not benches:
        raise ValueError(f"{spec}: no bench folders")
    times = {}
    for bench in benches:
        runs = [run_seconds(folder) for folder in sorted(bench.iterdir()) if folder.is_dir()]
        if not runs:
            raise ValueError(f"{bench}: no run folders")
        times[bench.name] = (len(runs), max(runs), sum(runs))
    return times


def main(argv):
    if len(argv) != 1:
        raise SystemExit(__doc__.strip())
    print("bench      runs  longest_s  total_s")
    for name, (runs, longest, total) in bench_times(argv[0]).items():
        print(f"{name:<10} {runs:>4} {longest:>10.0f} {total:>8.0f}")


if __name__ == "__main__":
    main(sys.argv[1:])
