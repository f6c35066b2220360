import argparse
import contextlib
import shlex
import signal
import sys

from . import config as configuration
from . import groups
from .characterise import characterise
from .config import ConfigError
from .evaluate import EvaluationError
from .benchmark import benchmark
from .flow import FlowError, build_library, verify
from .interpolate import TableRangeError
from .kit import Kit, KitError
from .liberty import LibertyError, write
from .lock import LockError, hold
from .groups import GroupError
from .logic import LogicError
from .model import ModelError
from .pending import PendingError, read, refusal_message, refused_rows
from .report import ReportError, liberty_sample, run_report
from .runner import RunError
from .stages import StageError
from .tables import TableError, capacitance_steps
from .timing import RefinementError

DEFAULT_CONFIG = "config/sg13g2_lowvdd.toml"
PROJECT_ERRORS = (FlowError, ReportError, RunError, KitError, TableError, TableRangeError, EvaluationError,
                  LibertyError, ConfigError, PendingError, LogicError, StageError, RefinementError, GroupError,
                  ModelError, LockError)
# the commands that write under the build folder, of which one at a time may run
BUILDERS = ("characterise", "library", "verify", "benchmark", "groups")


class Terminated(BaseException):
    pass


def _terminate(number, frame):
    # a second SIGTERM must not cut short the clean-up that the first one starts
    signal.signal(signal.SIGTERM, signal.SIG_IGN)
    raise Terminated


def main(argv=None):
    parser = argparse.ArgumentParser(prog="togglecurrent")
    parser.add_argument("--config", default=DEFAULT_CONFIG)
    parser.add_argument("--workers", type=int, default=None)
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("characterise", help="tables and arc models")
    commands.add_parser("library", help="tables, models and Liberty")
    commands.add_parser("verify", help="arc models against direct transistor runs")
    commands.add_parser("pending", help="print the pending list and refuse the rows that it may not hold")
    bench = commands.add_parser("benchmark", help="evaluator against ngspice at one corner, the whole table of each "
                                "arc as one system, nine waveforms alone and three ngspice runs, the median of five "
                                "repeats, one arc a worker, judged against the budget's targets and the speed rows "
                                "of the pending list")
    bench.add_argument("--corner", default=None, help="the budget's corner unless given")
    commands.add_parser("report", help="write the run report and the Liberty sample into samples/")
    group_command = commands.add_parser("groups", help="print the device groups of every arc of the specification's cells")
    group_command.add_argument("--corner", default=None, help="the budget's corner unless given")
    arguments = parser.parse_args(argv)
    if arguments.workers is not None and arguments.workers < 1:
        parser.error(f"--workers {arguments.workers}: at least one worker is needed")

    # SIGTERM (kill, timeout) takes the clean-up path of an interrupt, which ends the running ngspice
    # processes and evaluation workers; by default it would end this process alone
    previous = signal.signal(signal.SIGTERM, _terminate)
    held = contextlib.ExitStack()
    try:
        config = configuration.load(arguments.config)
        if arguments.command in BUILDERS:
            words = sys.argv[1:] if argv is None else argv
            held.enter_context(hold(config.build, shlex.join(["togglecurrent", *words])))
        if arguments.command == "pending":
            return show_pending(config)
        if arguments.command == "characterise":
            kit = Kit(config.kit, config.library)
            characterise(config, kit, config.corners, config.cells, arguments.workers)
        elif arguments.command == "library":
            build_library(config, arguments.workers)
        elif arguments.command == "benchmark":
            summary = benchmark(config, arguments.corner or config.budget["corner"], arguments.workers)
            for failure in summary["failures"]:
                print(f"benchmark: {failure}", file=sys.stderr)
            if summary["failures"]:
                return 1
        elif arguments.command == "report":
            write_samples(config)
        elif arguments.command == "groups":
            kit = Kit(config.kit, config.library)
            corner = config.corner(arguments.corner or config.budget["corner"])
            arcs = groups.device_groups(config, kit, corner, config.specification_cells, config.build,
                                        lambda terminals: capacitance_steps(config, terminals), arguments.workers)
            print(groups.render(arcs), end="")
        elif arguments.command == "verify":
            status, message = verify_verdict(verify(config, arguments.workers))
            if status:
                print(message, file=sys.stderr)
                return status
    except PROJECT_ERRORS as error:
        print(f"togglecurrent: {type(error).__name__}: {error}", file=sys.stderr)
        return 1
    except KeyboardInterrupt:
        print(f"togglecurrent: {arguments.command} interrupted; queued runs were cancelled", file=sys.stderr)
        return 130
    except Terminated:
        print(f"togglecurrent: {arguments.command} terminated; queued runs were cancelled", file=sys.stderr)
        return 143
    finally:
        held.close()
        signal.signal(signal.SIGTERM, signal.SIG_DFL if previous is None else previous)
    return 0


def verify_verdict(summary):
    # a count or list that the summary lacks fails, so a verification that skipped a check cannot pass
    arcs, limits = summary.get("failed"), summary.get("failed_load_limits")
    misses, states = summary.get("unconditional_misses"), summary.get("state_misses")
    if not (type(arcs) is int and type(limits) is int and isinstance(misses, list) and isinstance(states, list)):
        return 1, ("verify: the summary lacks the count of failed arcs, of failed load limits, the list of "
                   "unconditional misses or the list of state misses, so it cannot pass")
    if arcs or limits or misses or states:
        return 1, (f"verify: {arcs} arcs miss the bound, {limits} cells miss their load limit, {len(misses)} "
                   f"unconditional tables are not the largest over their states and {len(states)} written cells "
                   f"or pins do not hold their planned states")
    return 0, None


def show_pending(config):
    rows = read(config.pending_path)
    print(f"{config.pending_path.relative_to(config.root)}: {len(rows)} rows")
    for row in rows:
        print(f"  {row.key}  {row.reason}")
    refused = refused_rows(rows, config)
    for row, reason in refused:
        print(f"pending: {refusal_message(config, row, reason)}", file=sys.stderr)
    return 1 if refused else 0


SAMPLE_CORNER = "typ_0p80V_25C"
SAMPLE_CELL = "sg13g2_nand2_2"


def write_samples(config):
    samples = config.root / "samples"
    samples.mkdir(exist_ok=True)
    report, commit = run_report(config)
    (samples / "run_report.md").write_text(report)
    library = liberty_sample(config, SAMPLE_CORNER, SAMPLE_CELL)
    path = samples / f"{SAMPLE_CELL}_{SAMPLE_CORNER}.lib"
    write(path, library)
    text = path.read_text()
    path.write_text(f"/* Written by togglecurrent report from build/lib/sg13g2_csm_{SAMPLE_CORNER}.lib, made by "
                    f"make check at commit {commit}. */\n" + text)
    print(f"report: wrote {samples / 'run_report.md'} and {path}")
