"""CPU cost of each bench of a signoff run, from the rusage lines of its ngspice logs."""

import argparse
import re
import sys
from pathlib import Path

STEPS = re.compile(r"^Transient timepoints = (\d+)", re.M)
SECONDS = re.compile(r"^Transient analysis time = ([0-9.eE+-]+)", re.M)


def costs(spec_folder):
    """{bench: (runs, timepoints, seconds)} over every log below spec_folder/BENCH/."""
    found = {}
    for bench in sorted(path for path in Path(spec_folder).iterdir() if path.is_dir()):
        runs = steps = seconds = 0
        for log in sorted(bench.rglob("*.log")):
            text = log.read_text(errors="replace")
            counted, timed = STEPS.findall(text), SECONDS.findall(text)
            if counted and timed:
                runs += 1
                steps += sum(map(int, counted))
                seconds += sum(map(float, timed))
        found[bench.name] = (runs, steps, seconds)
    return found


def has_deck(folder):
    """Whether any ngspice deck (*.sp) lies below a bench's folder."""
    return any(folder.rglob("*.sp"))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("spec_folder", nargs="?", default="build/signoff/harvester/spec")
    args = parser.parse_args(argv)
    if not Path(args.spec_folder).is_dir():
        print(f"cpu_table: no folder {args.spec_folder}", file=sys.stderr)
        return 1
    found = costs(args.spec_folder)
    print("| Bench | ngspice runs | Time steps | CPU s | ms per step |")
    print("|---|---|---|---|---|")
    # A bench with no ngspice deck below it (the flow bench runs OpenROAD) has no rusage to read.
    decks = {bench: has_deck(Path(args.spec_folder, bench)) for bench in found}
    for bench, (runs, steps, seconds) in found.items():
        per_step = f"{1e3 * seconds / steps:.2f}" if steps else "no rusage" if decks[bench] else "no ngspice deck"
        print(f"| {bench} | {runs} | {steps} | {seconds:.0f} | {per_step} |")
    missing = [bench for bench, (_, steps, _) in found.items() if not steps and decks[bench]]
    if not found or missing:
        print(f"cpu_table: no rusage lines for {', '.join(missing) or 'any bench'}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
