import argparse
import math
import subprocess
import sys
import tempfile
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

TARGETS = 50
LOWEST = 600.0
HIGHEST = 200e3
MODES = ("free", "restricted")
WIDTHS = ("0.5", None)


def targets(count=TARGETS):
    """Targets spaced evenly on a log scale from LOWEST to HIGHEST, both included."""
    step = math.log(HIGHEST / LOWEST) / (count - 1)
    return [round(LOWEST * math.exp(step * index), 1) for index in range(count)]


def carts(*arguments):
    return subprocess.run([sys.executable, "-m", "carts.cli", *arguments], capture_output=True, text=True)


def size_and_build(target, mode, width, fit, folder):
    """The outcome of sizing one target and building every view of the design file that the sizer wrote."""
    name = f"r{int(round(target))}_{mode}_{'w' + width.replace('.', 'p') if width else 'trim'}"
    design = Path(folder) / "designs" / f"{name}.toml"
    options = ["--w", width] if width else []
    sized = carts("size", "--type", "rppd", "--r", f"{target:g}", "--mode", mode, "--name", name, "--fit", fit,
                  "--out", str(design), *options)
    if sized.returncode != 0:
        return "not sized", (sized.stderr.strip().splitlines() or ["no message"])[-1]
    built = carts("build", str(design), "--build", str(Path(folder) / "build"))
    if built.returncode != 0:
        return "not built", (built.stderr.strip().splitlines() or ["no message"])[-1]
    return "built", ""


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m scripts.size_and_build",
                                     description="Sizes log-spaced rppd targets and builds every view of each.")
    parser.add_argument("--fit", default="build/characterise/rppd_typ.json", help="the rppd fit at typical")
    parser.add_argument("--workers", type=int, default=2, help="designs sized and built side by side (default 2)")
    arguments = parser.parse_args(sys.argv[1:] if argv is None else argv)
    if not Path(arguments.fit).is_file():
        print(f"size_and_build: {arguments.fit} not found, run make characterise first", file=sys.stderr)
        return 2

    # every target in both modes, at a fixed width and with the width trim
    cases = [(target, mode, width) for width in WIDTHS for mode in MODES for target in targets()]
    start = time.monotonic()
    with tempfile.TemporaryDirectory(prefix="carts-sizes-") as folder:
        with ThreadPoolExecutor(max_workers=arguments.workers) as pool:
            outcomes = list(pool.map(lambda case: size_and_build(*case, arguments.fit, folder), cases))

    # count by width and mode
    for width in WIDTHS:
        for mode in MODES:
            rows = [(case, outcome) for case, outcome in zip(cases, outcomes) if case[1:] == (mode, width)]
            built = sum(outcome[0] == "built" for _, outcome in rows)
            print(f"{'W ' + width + ' um' if width else 'width trim'}, {mode}: {built} of {len(rows)} built")
            for (target, _, _), (verdict, message) in rows:
                if verdict != "built":
                    print(f"  {target:g} ohm: {verdict}, {message}")
    print(f"{time.monotonic() - start:.0f} s on {arguments.workers} workers")
    return 0 if all(outcome[0] == "built" for outcome in outcomes) else 1


if __name__ == "__main__":
    sys.exit(main())
