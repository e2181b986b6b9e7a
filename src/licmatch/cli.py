# ----------------------------------------------------------------------------
# cli.py                     licmatch command line
# ----------------------------------------------------------------------------

import argparse
import sys

from .record import RecordError, load
from .tech import Tech, TechError


def main(argv=None):
    parser = argparse.ArgumentParser(prog="licmatch")
    commands = parser.add_subparsers(dest="command", required=True)
    build = commands.add_parser("build", help="draw records into GDS, SPICE and symbol views")
    build.add_argument("records", nargs="+")
    build.add_argument("-o", "--out", default="build")
    show = commands.add_parser("validate", help="read records and report refusals")
    show.add_argument("records", nargs="+")
    check = commands.add_parser("check", help="geometry checks of a built cell")
    check.add_argument("record")
    check.add_argument("gds")
    args = parser.parse_args(argv)

    try:
        tech = Tech()
    except TechError as error:
        print(f"licmatch: {error}", file=sys.stderr)
        return 2

    if args.command == "check":
        return run_checks(args.record, args.gds, tech)

    # every record is read before any view is written
    records = []
    failed = False
    for path in args.records:
        try:
            records.append(load(path, tech))
        except RecordError as error:
            print(f"licmatch: {error}", file=sys.stderr)
            failed = True
    if failed:
        return 1
    names = [r.name for r in records]
    for name in sorted(set(names)):
        if names.count(name) > 1:
            print(f"licmatch: cell name {name} is used by more than one record", file=sys.stderr)
            return 1

    if args.command == "validate":
        for record in records:
            print(f"{record.path}: {record.name} ok")
        return 0

    # every cell is drawn before any view is written, so a failure leaves no view
    from .build import views_of, write
    from .draw import DrawError
    cells = []
    for record in records:
        try:
            cells.append((record, *views_of(record, tech)))
        except (DrawError, TechError) as error:
            print(f"licmatch: {record.path}: {record.name} cannot be drawn: {error}",
                  file=sys.stderr)
            return 1
        except Exception as error:
            # an error the drawer did not foresee still reaches the user as one line
            print(f"licmatch: {record.path}: {record.name} cannot be drawn: internal error "
                  f"{type(error).__name__}: {error}", file=sys.stderr)
            return 1
    for record, canvas, texts in cells:
        paths = write(record, canvas, texts, args.out)
        print(f"{record.name}: {paths['gds']}")
    return 0


def run_checks(record_path, gds, tech):
    from .checks import CheckError, run
    try:
        record = load(record_path, tech)
        verdicts = run(record, gds, tech)
    except (RecordError, CheckError, TechError) as error:
        print(f"licmatch: {error}", file=sys.stderr)
        return 1
    except RuntimeError as error:
        print(f"licmatch: {gds}: {error}", file=sys.stderr)
        return 1
    except Exception as error:
        print(f"licmatch: {gds}: internal error {type(error).__name__}: {error}",
              file=sys.stderr)
        return 1
    for verdict in verdicts:
        print(verdict.line(record.name))
    return 0 if all(v.passed for v in verdicts) else 1


if __name__ == "__main__":
    sys.exit(main())
