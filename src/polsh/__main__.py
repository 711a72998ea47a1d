"""Command line of the package."""

import argparse

from pathlib import Path

from . import build, kit, pin_access


def main(argv=None) -> None:
    parser = argparse.ArgumentParser(prog="polsh")
    commands = parser.add_subparsers(dest="command", required=True)
    build_command = commands.add_parser("build", help="layouts and LEF into build/, of every cell or the named ones")
    build_command.add_argument("cells", nargs="*")
    commands.add_parser("views", help="copy the built LEF files and reports over the committed ones")
    access_command = commands.add_parser("pin-access", help="pin access of every row cell at each Metal2 track offset")
    access_command.add_argument("--configuration", type=Path, default=Path("signoff/polsh.toml"))
    access_command.add_argument("--report", type=Path, default=Path("build/pin_access/pin_access.rst"))
    commands.add_parser("kit", help="figures of the kit's own cells, measured from the kit's GDS files")
    arguments = parser.parse_args(argv)
    if arguments.command == "build":
        build.build_all(arguments.cells or list(build.FAMILIES))
    elif arguments.command == "pin-access":
        try:
            raise SystemExit(pin_access.main(arguments.configuration, arguments.report))
        except pin_access.AccessError as error:
            raise SystemExit(f"pin access: {error}") from None
    elif arguments.command == "kit":
        try:
            kit.main()
        except kit.KitError as error:
            raise SystemExit(f"kit: {error}") from None
    else:
        build.commit_views()


if __name__ == "__main__":
    main()
