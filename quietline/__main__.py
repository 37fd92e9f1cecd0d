import argparse
import datetime
import json
import subprocess
import sys
import time
from pathlib import Path

from . import drivers, idealised, kit, ladder, liberty, nldm, production
from .pool import Pool, SimulationError

FIRST_CELLS = ("inv_2", "buf_8")
CORNER = "tt_025C_1v80"


def log(text):
    print(text, flush=True)


def build_libraries(kits, cells, corner, build, workers=None, keep_netlists=False):
    pool = Pool(build=build, workers=workers, log=log)
    written = []
    for kit_name in kits:
        names = [kit.full_name(kit_name, cell) for cell in cells]
        if not keep_netlists:
            start = time.monotonic()
            kit.extract(kit_name, names, build=build)
            log(f"{kit_name}: extracted {len(names)} netlists in {time.monotonic() - start:.1f} s")
        results, summary = [], {}
        for index, name in enumerate(names):
            start = time.monotonic()
            loads_before = pool.loads
            result = drivers.characterise(kit_name, name, corner, pool, build=build,
                                          rerun_first=(index == 0), log=log)
            results.append(result)
            summary[name] = {
                "rounds": result.rounds,
                "decks": result.decks,
                "ngspice_runs": pool.loads - loads_before,
                "grid": [len(result.arcs[0].slews), len(result.arcs[0].loads)],
                "worst_between_share": max(result.worst_between.values()),
                "seconds": round(time.monotonic() - start, 1),
            }
            log(f"{name}: {result.rounds} rounds, {result.decks} decks, {summary[name]['seconds']} s")
        library = kit.KitLibrary(kit_name, corner)
        writer = liberty.LibertyWriter(library.header, f"quietline_{kit.kit(kit_name).prefix}{corner}")
        path = writer.write(Path(build) / "lib" / kit_name / f"{corner}.lib", results)
        (path.with_suffix(".json")).write_text(json.dumps(summary, indent=1) + "\n")
        log(f"wrote {path}")
        written.append(path)
    return written


def run_name(command):
    """A label for reports: the command, the commit of the tree and the date."""
    result = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True)
    commit = result.stdout.strip() if result.returncode == 0 else "no commit"
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], capture_output=True, text=True)
    if dirty.stdout.strip():
        commit += " with local changes"
    return f"`{command}` at {commit} on {datetime.date.today().isoformat()}"


def ladder_study(build, workers, command):
    pool = Pool(build=build, workers=workers, log=log)
    start = time.monotonic()
    chosen, errors = ladder.study(pool, build=build, run_name=run_name(command))
    log(f"ladder study: production N = {chosen}, {time.monotonic() - start:.0f} s; "
        f"report in {Path(build) / 'ladder' / 'report.md'}")


def idealised_checks(build, workers, command, which="all"):
    pool = Pool(build=build, workers=workers, log=log)
    start = time.monotonic()
    idealised.check(pool, which=which, build=build, run_name=run_name(command))
    log(f"idealised checks ({which}) passed, {time.monotonic() - start:.0f} s")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="quietline")
    sub = parser.add_subparsers(dest="command", required=True)
    for name, text in (("models", "every step of the method on its defaults"),
                       ("sample", "the fixed CI sample"),
                       ("drivers", "driver Liberty of chosen cells"),
                       ("ladder", "the lumped-ladder study on the libraries in build/lib"),
                       ("idealised", "moment and exact-peak checks of the analytic core")):
        command = sub.add_parser(name, help=text)
        command.add_argument("--build", default="build")
        command.add_argument("--workers", type=int, default=None)
        if name == "idealised":
            command.add_argument("--check", choices=("all", "moments", "peaks"), default="all")
        if name not in ("ladder", "idealised"):
            command.add_argument("--kit", action="append", choices=sorted(kit.KITS), required=name == "drivers")
            command.add_argument("--keep-netlists", action="store_true",
                                 help="characterise the netlists already in build/extracted")
        if name == "drivers":
            command.add_argument("--cell", action="append", required=True)
    args = parser.parse_args(argv)
    try:
        if args.command == "idealised":
            idealised_checks(args.build, args.workers, f"python -m quietline idealised --check {args.check}", args.check)
            return 0
        if args.command != "ladder":
            kits = args.kit or ("hdll", "hd")
            cells = args.cell if args.command == "drivers" else FIRST_CELLS
            build_libraries(kits, cells, CORNER, args.build, args.workers, args.keep_netlists)
        if args.command in ("models", "sample", "ladder") and not getattr(args, "kit", None):
            ladder_study(args.build, args.workers, f"python -m quietline {args.command}")
        if args.command in ("models", "sample") and not args.kit:
            idealised_checks(args.build, args.workers, f"python -m quietline {args.command}")
    except (SimulationError, kit.KitError, drivers.DriverError, ladder.LadderError, nldm.TableError,
            production.ProductionError, idealised.IdealisedError) as error:
        print(f"quietline: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
