"""Print how long each bench run of a signoff run took, from its run folder.

A run folder (build/signoff/NAME/spec/BENCH/CORNER[/...]) holds the deck signoff wrote
(run.sp) before the run and the log (run.log) that the run wrote last; the time between
their modification times is the run's wall time. Prints one line a run and each bench's
longest run; exits non-zero when no run folder is found.
"""
import pathlib
import sys


def runs(spec):
    """(run folder, seconds) for each run; None for a folder whose deck is missing."""
    for log in sorted(spec.glob("*/**/run.log")):
        deck = log.parent / "run.sp"
        sec = log.stat().st_mtime - deck.stat().st_mtime if deck.is_file() else None
        yield log.parent.relative_to(spec), sec


def main(argv):
    spec = pathlib.Path(argv[1] if len(argv) > 1 else "build/signoff/adc/spec")
    found = list(runs(spec)) if spec.is_dir() else []
    if not found:
        print(f"bench_times: no bench runs under {spec}", file=sys.stderr)
        return 1
    longest = {}
    for rel, sec in found:
        if sec is None:
            print(f"  {str(rel):40s} no deck (run.sp) beside its log: time unknown")
            continue
        print(f"  {str(rel):40s} {sec / 60:6.1f} min")
        bench = rel.parts[0]
        longest[bench] = max(longest.get(bench, 0.0), sec)
    print("longest run of each bench:")
    for bench, sec in sorted(longest.items(), key=lambda kv: -kv[1]):
        print(f"  {bench:20s} {sec / 60:6.1f} min")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
