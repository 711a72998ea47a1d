"""Command line of the package."""

import argparse

from . import build


def main(argv=None) -> None:
    parser = argparse.ArgumentParser(prog="polsh")
    commands = parser.add_subparsers(dest="command", required=True)
    build_command = commands.add_parser("build", help="layouts and LEF into build/, of every cell or the named ones")
    build_command.add_argument("cells", nargs="*")
    commands.add_parser("views", help="copy the built LEF files over the committed ones")
    arguments = parser.parse_args(argv)
    if arguments.command == "build":
        build.build_all(arguments.cells or list(build.FAMILIES))
    else:
        build.commit_views()


if __name__ == "__main__":
    main()
