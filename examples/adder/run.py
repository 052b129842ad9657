#!/usr/bin/env python3
"""adder4 mapping example"""

import argparse
import collections
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

HERE = Path(__file__).resolve().parent
BASELINE_PREFIX = "sky130_fd_sc_hd__"
LIBERTY_CELL = re.compile(r'^\s*cell\s*\(\s*"?([^"\s)]+)"?\s*\)', re.M)
INSTANCE = re.compile(r"^\s*(\\?[^\s(]+)\s+(\\?[^\s(]+)\s*\($", re.M)
ARRIVAL = re.compile(r"^worst arrival (\S+) ns, (.+)$", re.M)


class Failure(Exception):
    pass


def baseline_cells(liberty: Path) -> set[str]:
    if not liberty.is_file():
        raise Failure(f"Liberty not found: {liberty}")
    names = set(LIBERTY_CELL.findall(liberty.read_text(errors="replace")))
    baseline = {name for name in names if name.startswith(BASELINE_PREFIX)}
    if not baseline:
        raise Failure(f"no {BASELINE_PREFIX}* cell in {liberty}")
    return baseline


def check_log(text: str, marker: str, tool: str):
    found = [line.strip() for line in text.splitlines() if marker in line]
    if found:
        raise Failure(f"{tool} log holds {len(found)} warning line(s), the first: {found[0]}")


def first_error(text: str) -> str:
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    # ABC's reason for refusing a library comes before Yosys's own error line
    for line in lines:
        if "cannot be used" in line:
            return f"ABC refused the library: {line}"
    for line in lines:
        if line.startswith(("ERROR:", "Error:")):
            return line
    return lines[-1] if lines else "no output"


def run(command: list[str], log: Path, environment: dict) -> str:
    if shutil.which(command[0]) is None:
        raise Failure(f"{command[0]} not found on PATH")
    result = subprocess.run(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                            env=environment, cwd=log.parent)
    log.write_text(result.stdout)
    if result.returncode != 0:
        raise Failure(f"{command[0]} exited {result.returncode}: {first_error(result.stdout)} (log {log})")
    return result.stdout


def tool_environment(liberty: Path, netlist: Path, temporary: str) -> dict:
    # Give ABC a private TMPDIR under /tmp, because Yosys caches its reading of a Liberty there
    # by path and mtime, and a Liberty rewritten within the same second would be read stale.
    return dict(os.environ, LIBERTY=str(liberty.resolve()), NETLIST=str(netlist.resolve()), TMPDIR=temporary)


def map_design(environment: dict, folder: Path):
    text = run(["yosys", "-Q", "-c", str(HERE / "map.tcl")], folder / "map.log", environment)
    check_log(text, "Warning:", "Yosys")


def count_cells(netlist_text: str, baseline: set[str]) -> collections.Counter:
    cells = collections.Counter(cell for cell, _ in INSTANCE.findall(netlist_text) if cell != "module")
    if not cells:
        raise Failure("the mapped netlist holds no cell")
    foreign = sorted(set(cells) - baseline)
    if foreign:
        raise Failure(f"the mapped netlist uses cells outside the Liberty's baseline set: {', '.join(foreign)}")
    return cells


def prove(environment: dict, folder: Path):
    text = run(["yosys", "-Q", "-c", str(HERE / "equiv.tcl")], folder / "equiv.log", environment)
    check_log(text, "Warning:", "Yosys")
    if "SAT proof finished - no model found: SUCCESS!" not in text:
        raise Failure(f"the equivalence proof did not finish (log {folder / 'equiv.log'})")


def time_design(environment: dict, folder: Path) -> tuple[str, str]:
    text = run(["sta", "-no_init", "-no_splash", "-exit", str(HERE / "sta.tcl")], folder / "sta.log", environment)
    check_log(text, "Warning", "OpenSTA")
    found = ARRIVAL.search(text)
    if not found:
        raise Failure(f"OpenSTA printed no worst arrival (log {folder / 'sta.log'})")
    return found.groups()


def example(liberty: Path, out: Path) -> str:
    # read the baseline cell names
    baseline = baseline_cells(liberty)

    # clear the netlist of an earlier run
    folder = out / liberty.stem
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / "adder4.v"
    netlist.unlink(missing_ok=True)
    with tempfile.TemporaryDirectory(prefix="adder4-", dir="/tmp") as temporary:
        environment = tool_environment(liberty, netlist, temporary)

        # map the design, check its cells, prove it equal to the RTL and time it
        map_design(environment, folder)
        cells = count_cells(netlist.read_text(), baseline)
        print(f"{liberty.stem}: mapped onto {sum(cells.values())} cells", flush=True)
        prove(environment, folder)
        print(f"{liberty.stem}: netlist equal to adder4.v", flush=True)
        arrival, path = time_design(environment, folder)

    # summarise the cells and the worst path on one line
    names = ", ".join(f"{count} {cell.removeprefix(BASELINE_PREFIX)}" for cell, count in sorted(cells.items()))
    return f"{liberty.stem}: {names}, worst arrival {arrival} ns ({path})"


def main(argv=None) -> int:
    # read the arguments
    parser = argparse.ArgumentParser(description="Map adder4 onto each Liberty's baseline cells and time it.")
    parser.add_argument("liberty", nargs="+", type=Path, help="Liberty files written by bisdat")
    parser.add_argument("-o", "--out", type=Path, required=True, help="folder for netlists and logs")
    arguments = parser.parse_args(argv)

    # run every Liberty, and fail if any of them fails
    failed = 0
    for liberty in arguments.liberty:
        try:
            print(example(liberty, arguments.out), flush=True)
        except Failure as failure:
            print(f"FAIL {liberty}: {failure}", flush=True)
            failed += 1
    print(f"adder4: {len(arguments.liberty) - failed} passed, {failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
