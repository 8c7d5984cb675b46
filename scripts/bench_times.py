"""Print how long each bench run of a signoff run took, from its run folders.

A run folder (build/signoff/NAME/spec/BENCH/CORNER[/...]) holds the deck signoff wrote
(run.sp) before the run and the log (run.log) that the run wrote last, or for a command
bench its command line (command.log.cmd) and its log (command.log); the time between
their modification times is the run's time. Prints one line a run, each bench's longest
run, the sum of all runs' times (what the runs cost on one core each) and the wall time
(first deck written to last log written). Takes one or more spec folders; exits non-zero
when no run folder is found in one of them.
"""
import pathlib
import sys


def runs(spec):
    """(run folder, deck mtime, log mtime) for each run; deck mtime None when missing. A
    command bench's folder holds its command line (command.log.cmd, written before the run)
    and its log (command.log) in place of run.sp and run.log."""
    found = []
    for name, start in (("run.log", "run.sp"), ("command.log", "command.log.cmd")):
        for log in spec.glob(f"*/**/{name}"):
            deck = log.parent / start
            t0 = deck.stat().st_mtime if deck.is_file() else None
            found.append((log.parent.relative_to(spec), t0, log.stat().st_mtime))
    return sorted(found)


def main(argv):
    specs = [pathlib.Path(a) for a in argv[1:]] or [pathlib.Path("build/signoff/adc/spec")]
    total, first, last, status = 0.0, None, None, 0
    longest = {}
    for spec in specs:
        found = list(runs(spec)) if spec.is_dir() else []
        if not found:
            print(f"bench_times: no bench runs under {spec}", file=sys.stderr)
            status = 1
            continue
        print(f"{spec}:")
        for rel, t0, t1 in found:
            if t0 is None:
                print(f"  {str(rel):40s} no deck (run.sp) beside its log: time unknown")
                status = 1
                continue
            sec = t1 - t0
            total += sec
            first = t0 if first is None else min(first, t0)
            last = t1 if last is None else max(last, t1)
            print(f"  {str(rel):40s} {sec / 60:6.1f} min")
            key = f"{spec.parent.name}/{rel.parts[0]}"
            longest[key] = max(longest.get(key, 0.0), sec)
    if longest:
        print("longest run of each bench:")
        for bench, sec in sorted(longest.items(), key=lambda kv: -kv[1]):
            print(f"  {bench:28s} {sec / 60:6.1f} min")
        print(f"sum of all runs' times: {total / 60:.1f} min")
        print(f"wall time, first deck to last log: {(last - first) / 60:.1f} min")
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv))
