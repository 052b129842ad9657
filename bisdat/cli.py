"""Command line"""

import argparse
import logging
import re
import signal
import sys
from pathlib import Path

from bisdat.config import MAX_WORKERS, ConfigError, check_workers

# Signals that stop a run, and the first one received
STOP_SIGNALS = (signal.SIGINT, signal.SIGTERM, signal.SIGHUP)
received = []


class Parser(argparse.ArgumentParser):
    """Errors on one line, without the usage text"""

    def error(self, message):
        self.exit(2, f"bisdat: {message}\n")


class Stopped(BaseException):
    """A stop signal, raised in the main thread as KeyboardInterrupt is, and like it not caught by
    handlers of Exception"""

    def __init__(self, number: int):
        super().__init__(signal.Signals(number).name)
        self.number = number


def stop(number, frame):
    # ignore every later stop signal, so that nothing breaks into the cleanup
    for other in STOP_SIGNALS:
        signal.signal(other, signal.SIG_IGN)
    received.append(number)
    raise Stopped(number)


def interrupted(number: int) -> int:
    """Kill every ngspice and worker of the run, say so in one line, and give the shell's status"""
    from bisdat import pool

    for other in STOP_SIGNALS:
        signal.signal(other, signal.SIG_IGN)
    alive = pool.stop_runs()
    name = "interrupted" if number == signal.SIGINT else f"stopped by {signal.Signals(number).name}"
    text = f"bisdat: {name}; run it again to resume from the results kept in the build's cache"
    if alive:
        text += f" ({alive} child processes could not be killed)"
    print(("\n" if number == signal.SIGINT else "") + text, file=sys.stderr, flush=True)
    return 128 + number


def workers_option(text: str) -> int:
    # argparse would refuse a bad value with its usage line as well, so the text is checked here
    if not re.fullmatch(r"[+-]?[0-9]+", text):
        raise ConfigError(f"--workers must be an integer from 0 to {MAX_WORKERS}, got {text!r}")
    return check_workers(int(text), "--workers")


def build_option(text: str) -> Path:
    # an empty path would be the current folder, whose lib or report folders would be emptied
    if not text.strip():
        raise ConfigError("--build must name a folder, got an empty path")
    return Path(text)


def main(argv=None) -> int:
    # take the stop signals before the slow imports, so that a stop at any time ends in one line
    del received[:]
    earlier = {number: signal.signal(number, stop) for number in STOP_SIGNALS}
    try:
        return command(argv)
    except BaseException as error:
        if received:
            return interrupted(received[0])
        if isinstance(error, KeyboardInterrupt):
            return interrupted(signal.SIGINT)
        raise
    finally:
        # a stopped run keeps ignoring stop signals until it exits
        if not received:
            for number, handler in earlier.items():
                signal.signal(number, handler)


def command(argv) -> int:
    from bisdat import flow
    from bisdat.kit import KitError
    from bisdat.pool import PoolError

    # abbreviated options are refused, so that a mistyped option never runs as another one
    parser = Parser(prog="bisdat", description="Low-voltage characterisation of sky130 cells", allow_abbrev=False)
    commands = parser.add_subparsers(dest="command", required=True)
    run = commands.add_parser("run", help="characterise a configuration and write its views", allow_abbrev=False)
    run.add_argument("config", nargs="?", help="TOML configuration (default: the packaged one)")
    run.add_argument("--build", default="build", help="build folder (default: build)")
    run.add_argument("--workers", default="0", help="parallel ngspice runs, 0 to 256 (default 0: one per core)")
    run.add_argument("--quiet", action="store_true", help="no progress bar")
    run.add_argument("--check-step", action="store_true",
                     help="run the corners and least-resolved points of every written table again "
                          "at a four times finer step")
    run.add_argument("--check-sigma", action="store_true",
                     help="run a second Monte Carlo at the held-out points and compare its sigma with the "
                          "written one")
    arguments = parser.parse_args(argv)

    logging.basicConfig(level=logging.INFO, format="%(name)s: %(message)s")
    try:
        workers = workers_option(arguments.workers)
        build = build_option(arguments.build)
        return flow.run(arguments.config, build, workers, not arguments.quiet, arguments.check_step,
                        arguments.check_sigma)
    except (ConfigError, KitError, PoolError, flow.BuildError) as error:
        if received:
            raise
        print(f"bisdat: {error}", file=sys.stderr)
        return 2
    except OSError as error:
        if received:
            raise
        print(f"bisdat: {error.strerror}: {error.filename}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
