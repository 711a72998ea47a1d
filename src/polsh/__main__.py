"""Command line of the package."""

import argparse
import os
import time
from pathlib import Path

from . import block, build, characterise, compare, kit, measure, pin_access, sequences, spice, stress, verilog, waves

# What a bench run, its measurement or its stress monitor raises when it cannot give a figure
RUN_ERRORS = (measure.MeasureError, sequences.SequenceError, stress.StressError, waves.WaveError,
              spice.SimulationError)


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
    post_command = commands.add_parser("post", help="figures and oxide stress of a transient bench run, after signoff's run")
    post_command.add_argument("cell")
    post_command.add_argument("--folder", type=Path, help="the run folder, by default $SIGNOFF_DIR")
    sequences_command = commands.add_parser("sequences", help="figures and oxide stress of LSUP_X1's supply sequences, "
                                                              "after signoff's run")
    sequences_command.add_argument("--folder", type=Path, help="the run folder, by default $SIGNOFF_DIR")
    stress_command = commands.add_parser("stress", help="oxide stress of every MOSFET of a deck over its raw files")
    stress_command.add_argument("deck", type=Path)
    stress_command.add_argument("raws", type=Path, nargs="*", help="by default every raw file beside the deck")
    compare_command = commands.add_parser("compare", help="LSUP_X1 beside the kit's LevelUp and inv_1 on the same benches")
    compare_command.add_argument("--configuration", type=Path, default=Path("signoff/polsh.toml"))
    compare_command.add_argument("--output", type=Path, default=Path("build/compare/comparison.rst"))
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
    elif arguments.command == "compare":
        started = time.monotonic()
        try:
            print(compare.main(Path("."), arguments.configuration, arguments.output))
        except RUN_ERRORS as error:
            raise SystemExit(f"compare: {error}") from None
        print(f"comparison took {time.monotonic() - started:.0f} s")
    elif arguments.command == "post":
        raise SystemExit(post(arguments.cell, run_folder(arguments.folder)))
    elif arguments.command == "sequences":
        try:
            raise SystemExit(sequences.main(run_folder(arguments.folder)))
        except RUN_ERRORS as error:
            raise SystemExit(f"sequences: {error}") from None
    elif arguments.command == "stress":
        try:
            raise SystemExit(stress.main(arguments.deck, arguments.raws or sorted(arguments.deck.parent.glob("*.raw"))))
        except stress.StressError as error:
            raise SystemExit(f"stress: {error}") from None
    else:
        build.commit_views()


def run_folder(folder: Path) -> Path:
    if folder is not None:
        return folder
    if "SIGNOFF_DIR" not in os.environ:
        raise SystemExit("no --folder and no $SIGNOFF_DIR")
    return Path(os.environ["SIGNOFF_DIR"])


def post(cell: str, folder: Path) -> int:
    """Prints the measured figures of the run's cycle.raw, then the stress figures over every raw
    file of the run. Either failing ends the run with an error, never with a figure of zero."""
    try:
        status = measure.main(cell, folder / "cycle.raw")
        status = status or stress.main(folder / "run.sp", sorted(folder.glob("*.raw")))
    except RUN_ERRORS as error:
        raise SystemExit(f"post: {error}") from None
    return status


if __name__ == "__main__":
    main()
