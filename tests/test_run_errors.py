"""A run error planted in one cell of a small run"""

import os
import shutil
import subprocess
import sys
from pathlib import Path

from liberty.parser import parse_liberty

CASES = Path(__file__).resolve().parent / "cases" / "flow"


def test_a_killed_cell_is_listed_and_the_others_written(tmp_path):
    real = shutil.which("ngspice")
    assert real, "ngspice must be on PATH"
    environment = dict(os.environ, PATH=f"{CASES}{os.pathsep}{os.environ['PATH']}", REAL_NGSPICE=real)
    build = tmp_path / "build"
    print("running INV and NAND2 at 1.80 V with every NAND2 arc run killed")
    completed = subprocess.run(
        [sys.executable, "-m", "bisdat.cli", "run", str(CASES / "two_cells.toml"), "--build", str(build),
         "--workers", "2", "--quiet"], env=environment, capture_output=True, text=True, timeout=900)
    print(completed.stdout)
    assert completed.returncode == 0, completed.stderr[-2000:]

    # the inverter is written, the NAND2 is left out with the kill named
    library = parse_liberty((build / "lib" / "bisdat_tt_025C_1v80.lib").read_text())
    assert [cell.args[0].value for cell in library.get_groups("cell")] == ["sky130_fd_sc_hd__inv_1"]
    misses = (build / "report" / "misses.txt").read_text().splitlines()
    assert misses and all(line.startswith("sky130_fd_sc_hd__nand2_1/tt_025C_1v80: ") for line in misses)
    assert all("ngspice run failed" in line and "exit status -9" in line for line in misses)
    assert "bisdat: wrote build/lib/bisdat_tt_025C_1v80.lib with 1 cells" in completed.stdout
    assert "bisdat: left out bisdat:liberty:sky130_fd_sc_hd__nand2_1/tt_025C_1v80/present: " in completed.stdout
    assert "bisdat: lowest supply of sky130_fd_sc_hd__nand2_1: none" in completed.stdout
    assert "Traceback" not in completed.stderr


def test_a_supply_where_no_edge_settles_ends_by_its_count_of_tries(tmp_path):
    # at 5 mV the inverter chain never switches, so each try doubles its transient until the count runs out
    config = tmp_path / "low.toml"
    config.write_text('cells = ["INV"]\nvariants = ["baseline"]\nsupplies = [0.005]\n')
    build = tmp_path / "build"
    print("running INV at 0.005 V")
    completed = subprocess.run(
        [sys.executable, "-m", "bisdat.cli", "run", str(config), "--build", str(build), "--workers", "2",
         "--quiet"], capture_output=True, text=True, timeout=900)
    print(completed.stdout)
    assert completed.returncode == 0, completed.stderr[-2000:]
    tries = completed.stderr.count("bisdat.pool: fanout-of-four try ")
    print(f"{tries} tries of the fanout-of-four chain")
    assert tries == 13
    assert ("bisdat: left out bisdat:liberty:sky130_fd_sc_hd__inv_1/tt_025C_0v005/present: fanout-of-four output "
            "never settled") in completed.stdout and "after 12 doublings of the transient" in completed.stdout
    assert "bisdat: no Liberty written" in completed.stdout and not (build / "lib").exists()
    assert "Traceback" not in completed.stderr
