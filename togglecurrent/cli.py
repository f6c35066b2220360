import argparse
import sys

from . import config as configuration
from .characterise import characterise
from .flow import FlowError, build_library, verify
from .kit import Kit

DEFAULT_CONFIG = "config/sg13g2_lowvdd.toml"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="togglecurrent")
    parser.add_argument("--config", default=DEFAULT_CONFIG)
    parser.add_argument("--workers", type=int, default=None)
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("characterise", help="tables and arc models")
    commands.add_parser("library", help="tables, models and Liberty")
    commands.add_parser("verify", help="arc models against direct transistor runs")
    arguments = parser.parse_args(argv)

    config = configuration.load(arguments.config)
    try:
        if arguments.command == "characterise":
            kit = Kit(config.kit, config.library)
            characterise(config, kit, config.corners, config.cells, arguments.workers)
        elif arguments.command == "library":
            build_library(config, arguments.workers)
        elif arguments.command == "verify":
            summary = verify(config, arguments.workers)
            if summary["failed"]:
                print(f"verify: {summary['failed']} arcs miss the bound", file=sys.stderr)
                return 1
    except FlowError as error:
        print(f"togglecurrent: {error}", file=sys.stderr)
        return 1
    return 0
