"""Command line"""

import argparse
import logging
import re
import signal
import sys
from pathlib import Path

from bisdat import flow, pool
from bisdat.config import MAX_WORKERS, ConfigError, check_workers
from bisdat.kit import KitError
from bisdat.pool import PoolError


def workers_option(text: str) -> int:
    # argparse would refuse a bad value with its usage line as well, so the text is checked here
    if not re.fullmatch(r"[+-]?[0-9]+", text):
        raise ConfigError(f"--workers must be an integer from 0 to {MAX_WORKERS}, got {text!r}")
    return check_workers(int(text), "--workers")


class Stopped(Exception):
    """SIGTERM or SIGHUP, raised in the main thread like KeyboardInterrupt for SIGINT"""

    def __init__(self, number: int):
        super().__init__(signal.Signals(number).name)
        self.number = number


def stop(number, frame):
    raise Stopped(number)


def interrupted(number: int) -> int:
    """Kill every ngspice and worker of the run, say so in one line, and give the shell's status"""
    signal.signal(signal.SIGINT, signal.SIG_IGN)
    signal.signal(signal.SIGTERM, signal.SIG_IGN)
    alive = pool.stop_runs()
    name = "interrupted" if number == signal.SIGINT else f"stopped by {signal.Signals(number).name}"
    text = f"bisdat: {name}; run it again to resume from the results kept in the build's cache"
    if alive:
        text += f" ({alive} child processes could not be killed)"
    print(("\n" if number == signal.SIGINT else "") + text, file=sys.stderr, flush=True)
    return 128 + number


def main(argv=None) -> int:
    # abbreviated options are refused, so that a mistyped option never runs as another one
    parser = argparse.ArgumentParser(prog="bisdat", description="Low-voltage characterisation of sky130 cells",
                                     allow_abbrev=False)
    commands = parser.add_subparsers(dest="command", required=True)
    run = commands.add_parser("run", help="characterise a configuration and write its views", allow_abbrev=False)
    run.add_argument("config", nargs="?", help="TOML configuration (default: the packaged one)")
    run.add_argument("--build", default="build", help="build folder (default: build)")
    run.add_argument("--workers", default="0", help="parallel ngspice runs, 0 to 256 (default 0: one per core)")
    run.add_argument("--quiet", action="store_true", help="no progress bar")
    run.add_argument("--check-step", action="store_true",
                     help="run the corners and least-resolved points of every written table again "
                          "at a four times finer step")
    arguments = parser.parse_args(argv)

    logging.basicConfig(level=logging.INFO, format="%(name)s: %(message)s")
    signal.signal(signal.SIGTERM, stop)
    signal.signal(signal.SIGHUP, stop)
    try:
        workers = workers_option(arguments.workers)
        return flow.run(arguments.config, Path(arguments.build), workers, not arguments.quiet,
                        arguments.check_step)
    except KeyboardInterrupt:
        return interrupted(signal.SIGINT)
    except Stopped as error:
        return interrupted(error.number)
    except (ConfigError, KitError, PoolError, flow.BuildError) as error:
        print(f"bisdat: {error}", file=sys.stderr)
        return 2
    except OSError as error:
        print(f"bisdat: {error.strerror}: {error.filename}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
