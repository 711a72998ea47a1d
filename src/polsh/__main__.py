"""Command line of the package."""

import argparse
import time
from pathlib import Path

from . import block, build, characterise, kit, pin_access, verilog


def main(argv=None) -> None:
    parser = argparse.ArgumentParser(prog="polsh")
    commands = parser.add_subparsers(dest="command", required=True)
    build_command = commands.add_parser("build", help="layouts and LEF into build/, of every cell or the named ones")
    build_command.add_argument("cells", nargs="*")
    commands.add_parser("views", help="copy the built LEF, Liberty and Verilog files and reports over the committed ones")
    access_command = commands.add_parser("pin-access", help="pin access of every row cell at each Metal2 track offset")
    access_command.add_argument("--configuration", type=Path, default=Path("signoff/polsh.toml"))
    access_command.add_argument("--report", type=Path, default=Path("build/pin_access/pin_access.rst"))
    commands.add_parser("kit", help="figures of the kit's own cells, measured from the kit's GDS files")
    characterise_command = commands.add_parser("characterise", help="Liberty of every cell at each corner into build/lib")
    characterise_command.add_argument("--configuration", type=Path, default=Path("signoff/polsh.toml"))
    characterise_command.add_argument("--output", type=Path, default=Path("build/lib"))
    verilog_command = commands.add_parser("verilog", help="Verilog model of every cell from the typical Liberty")
    verilog_command.add_argument("--configuration", type=Path, default=Path("signoff/polsh.toml"))
    verilog_command.add_argument("--liberty", type=Path, default=Path("build/lib/polsh_typ.lib"))
    verilog_command.add_argument("--output", type=Path, default=Path("build/verilog"))
    block_command = commands.add_parser("block", help="structural netlist of the routed block from the cell list")
    block_command.add_argument("--configuration", type=Path, default=Path("signoff/polsh.toml"))
    block_command.add_argument("--output", type=Path, default=Path("build/block/polsh_block.v"))
    report_command = commands.add_parser("block-report", help="rows, straps and TAPs of the routed block")
    report_command.add_argument("--configuration", type=Path, default=Path("signoff/polsh.toml"))
    report_command.add_argument("--database", type=Path, default=Path("build/block/6_final.odb"))
    report_command.add_argument("--output", type=Path, default=Path("build/block/block_floorplan.rst"))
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
    elif arguments.command == "characterise":
        started = time.monotonic()
        try:
            written = characterise.main(arguments.configuration, arguments.output)
        except (characterise.CharacteriseError, ValueError, RuntimeError) as error:
            raise SystemExit(f"characterise: {error}") from None
        for path in written:
            print(path)
        print(f"characterisation took {time.monotonic() - started:.0f} s")
    elif arguments.command == "verilog":
        try:
            written = verilog.main(arguments.liberty, arguments.output,
                                   characterise.library_cells(arguments.configuration))
        except (verilog.VerilogError, ValueError) as error:
            raise SystemExit(f"verilog: {error}") from None
        for path in written:
            print(path)
    elif arguments.command == "block":
        try:
            print(block.write_netlist(arguments.configuration, arguments.output))
        except (block.BlockError, ValueError) as error:
            raise SystemExit(f"block: {error}") from None
    elif arguments.command == "block-report":
        try:
            raise SystemExit(block.main(arguments.configuration, arguments.database, arguments.output))
        except block.BlockError as error:
            raise SystemExit(f"block: {error}") from None
    else:
        build.commit_views()


if __name__ == "__main__":
    main()
