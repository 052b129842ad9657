"""Errors at the command line"""

import os
import subprocess
import sys
import tempfile
from pathlib import Path

import pytest

from bisdat import cli, config, flow, pool
from test_config import BAD_VALUES


def one_line_error(capsys, argv) -> str:
    assert cli.main(argv) == 2
    captured = capsys.readouterr()
    lines = captured.err.strip().splitlines()
    print(f"bisdat {' '.join(argv)}: {lines}")
    assert len(lines) == 1 and lines[0].startswith("bisdat: ") and "Traceback" not in captured.err
    return lines[0]


@pytest.fixture
def inverter(tmp_path):
    path = tmp_path / "inv.toml"
    path.write_text('cells = ["INV"]\nvariants = ["baseline"]\nsupplies = [1.8]\n')
    return path


@pytest.fixture
def stale(tmp_path):
    """A build folder of an earlier run, with its cache and a Liberty"""
    lib = tmp_path / "build" / "lib" / "bisdat_tt_025C_0v60.lib"
    lib.parent.mkdir(parents=True)
    (tmp_path / "build" / "cache").mkdir()
    lib.write_text("library (old) { }\n")
    return lib


def test_configuration_that_is_not_utf8(tmp_path, capsys):
    path = tmp_path / "latin.toml"
    path.write_bytes(b'cells = ["INV"]\n# temp\xe9rature\n')
    assert "not UTF-8" in one_line_error(capsys, ["run", str(path)])


@pytest.mark.parametrize("workers, words", [
    ("100000", "--workers = 100000 is outside 0 to 256"),
    ("-1", "--workers = -1 is outside 0 to 256"),
    ("257", "--workers = 257 is outside 0 to 256"),
    ("2.5", "--workers must be an integer from 0 to 256, got '2.5'"),
    ("true", "--workers must be an integer from 0 to 256, got 'true'"),
    ("", "--workers must be an integer from 0 to 256, got ''"),
])
def test_workers_outside_0_to_256(inverter, tmp_path, capsys, workers, words, stale):
    line = one_line_error(capsys, ["run", str(inverter), "--build", str(tmp_path / "build"), "--workers", workers])
    assert line == f"bisdat: {words}"
    assert stale.exists()


@pytest.mark.parametrize("text, words", BAD_VALUES)
def test_configuration_with_a_bad_value(tmp_path, capsys, monkeypatch, text, words, stale):
    path = tmp_path / "bad.toml"
    path.write_text(text + "\n")

    # hide ngspice, so that a value let through stops the run at once instead of characterising
    monkeypatch.setattr(pool, "_version", None)
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    line = one_line_error(capsys, ["run", str(path), "--build", str(tmp_path / "build")])
    assert line == f"bisdat: {words}"
    assert stale.exists()


def test_workers_limits_themselves_pass():
    print("--workers 0 and 256")
    assert cli.workers_option("0") == 0 and cli.workers_option("256") == 256
    assert config.check_workers(0) == 0 and config.check_workers(256) == 256


def test_ngspice_missing_is_found_before_anything_is_emptied(inverter, tmp_path, capsys, monkeypatch, stale):
    monkeypatch.setattr(pool, "_version", None)
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    line = one_line_error(capsys, ["run", str(inverter), "--build", str(tmp_path / "build")])
    assert line == "bisdat: ngspice not found on PATH"
    assert stale.exists()


def test_build_folder_under_a_file(inverter, tmp_path, capsys):
    (tmp_path / "plain").write_text("")
    line = one_line_error(capsys, ["run", str(inverter), "--build", str(tmp_path / "plain" / "build")])
    assert "lies under a file" in line


def test_build_folder_that_is_a_file(inverter, tmp_path, capsys):
    (tmp_path / "build").write_text("")
    assert "is a file" in one_line_error(capsys, ["run", str(inverter), "--build", str(tmp_path / "build")])


def test_read_only_build_folder(inverter, tmp_path, capsys, monkeypatch, stale):
    # root writes into a folder of mode 0555, so the refusal of the file system is planted instead
    def refuse(*args, **kwargs):
        raise PermissionError(13, "Permission denied")

    monkeypatch.setattr(tempfile, "TemporaryFile", refuse)
    line = one_line_error(capsys, ["run", str(inverter), "--build", str(tmp_path / "build")])
    assert "is not writable (Permission denied)" in line
    assert stale.exists()


def earlier_outputs(build):
    """Outputs of an earlier run in every output folder, and the paths of their files"""
    files = []
    for name in flow.OUTPUTS:
        path = build / name / "earlier.txt"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(name)
        files.append(path)
    return files


def test_a_folder_that_cannot_be_moved_empties_nothing(inverter, tmp_path, capsys, monkeypatch, stale):
    files = earlier_outputs(tmp_path / "build")
    rename = flow.os.rename

    # refuse the move of the fourth output folder, after three have moved
    def refuse(source, target):
        if Path(source).name == flow.OUTPUTS[3]:
            raise PermissionError(13, "Permission denied", str(source))
        rename(source, target)

    monkeypatch.setattr(flow.os, "rename", refuse)
    line = one_line_error(capsys, ["run", str(inverter), "--build", str(tmp_path / "build")])
    assert line == (f"bisdat: cannot empty {tmp_path / 'build' / flow.OUTPUTS[3]}: Permission denied; "
                    f"nothing was removed")
    assert stale.exists() and all(path.read_text() == path.parent.name for path in files)
    assert not list((tmp_path / "build").glob(".emptied-*"))


@pytest.mark.parametrize("name", ["report", "runs/arc-deck/ngspice.log"])
def test_an_immutable_output_stops_the_run_before_anything_is_emptied(inverter, tmp_path, capsys, stale, name):
    build = tmp_path / "build"
    files = earlier_outputs(build)
    target = build / name
    target.parent.mkdir(parents=True, exist_ok=True)
    if not target.exists():
        target.write_text("log")
    subprocess.run(["chattr", "+i", str(target)], check=True)
    try:
        line = one_line_error(capsys, ["run", str(inverter), "--build", str(build)])
    finally:
        subprocess.run(["chattr", "-i", str(target)], check=True)
    assert line == f"bisdat: cannot empty {build / name.split('/')[0]}: {target} is immutable or append-only (chattr)"
    assert stale.exists() and all(path.exists() for path in files)


def test_a_cache_entry_that_is_a_folder_is_found_before_anything_is_emptied(inverter, tmp_path, capsys, stale):
    entry = tmp_path / "build" / "cache" / "ab" / f"ab{'0' * 62}.json"
    entry.mkdir(parents=True)
    line = one_line_error(capsys, ["run", str(inverter), "--build", str(tmp_path / "build")])
    assert line == f"bisdat: cache entry {entry} is a folder, not a file; remove it"
    assert stale.exists()


def test_a_cache_shard_that_is_a_file_is_found_before_anything_is_emptied(inverter, tmp_path, capsys, stale):
    shard = tmp_path / "build" / "cache" / "ab"
    shard.write_text("")
    line = one_line_error(capsys, ["run", str(inverter), "--build", str(tmp_path / "build")])
    assert line == f"bisdat: cache folder {shard} is a file, not a folder; remove it"
    assert stale.exists()


def test_a_build_folder_held_by_another_run_is_refused(inverter, tmp_path, capsys, stale):
    build = tmp_path / "build"
    holder = subprocess.Popen([sys.executable, "-c", "import sys, time; from pathlib import Path; "
                               "from bisdat import flow; lock = flow.lock_build(Path(sys.argv[1])); "
                               "print('held', flush=True); time.sleep(60)", str(build)],
                              stdout=subprocess.PIPE, text=True)
    try:
        assert holder.stdout.readline() == "held\n"
        line = one_line_error(capsys, ["run", str(inverter), "--build", str(build)])
    finally:
        holder.kill()
        holder.wait()
    assert line == (f"bisdat: build folder {build} is in use by another bisdat run (process {holder.pid}); "
                    f"wait for it to end or give another --build")
    assert stale.exists()


@pytest.mark.parametrize("option", ["--worker", "--work", "--quie", "--check", "--buil"])
def test_abbreviated_options_are_refused(inverter, tmp_path, capsys, stale, option):
    argv = ["run", str(inverter), option] + ([] if option in ("--quie", "--check") else ["2"])
    with pytest.raises(SystemExit) as caught:
        cli.main(argv)
    err = capsys.readouterr().err
    print(f"{option}: {err.strip().splitlines()[-1]}")
    assert caught.value.code == 2 and f"unrecognized arguments: {option}" in err
    assert stale.exists()


def test_configuration_that_is_a_folder(tmp_path, capsys, stale):
    line = one_line_error(capsys, ["run", str(tmp_path), "--build", str(tmp_path / "build")])
    assert line == f"bisdat: configuration {tmp_path} is a folder, not a TOML file"
    assert stale.exists()


def test_a_cache_entry_that_is_a_folder(inverter, tmp_path, capsys, monkeypatch):
    cache = tmp_path / "build" / "cache"

    # plant a folder where the first deck's cache entry will be
    original = pool.deck_key

    def planted(text, folder=None, spiceinit=None):
        key = original(text, folder, spiceinit)
        (cache / key[:2] / f"{key}.json").mkdir(parents=True, exist_ok=True)
        return key

    monkeypatch.setattr(pool, "deck_key", planted)
    line = one_line_error(capsys, ["run", str(inverter), "--build", str(tmp_path / "build"), "--quiet"])
    assert "is a folder, not a file" in line


def test_an_immutable_cache_folder_is_found_before_anything_is_emptied(inverter, tmp_path, capsys, stale):
    shard = tmp_path / "build" / "cache" / "03"
    shard.mkdir()
    subprocess.run(["chattr", "+i", str(shard)], check=True)
    try:
        line = one_line_error(capsys, ["run", str(inverter), "--build", str(tmp_path / "build")])
    finally:
        subprocess.run(["chattr", "-i", str(shard)], check=True)
    assert line == (f"bisdat: cache folder {shard} cannot be written (immutable, append-only or read-only); "
                    f"remove or fix it")
    assert stale.exists()


@pytest.mark.parametrize("build", ["", " "])
def test_an_empty_build_path_is_refused(inverter, tmp_path, capsys, monkeypatch, build):
    # an empty path would be the current folder, which holds a lib folder of the user's own
    monkeypatch.chdir(tmp_path)
    (tmp_path / "lib").mkdir()
    (tmp_path / "lib" / "keep.txt").write_text("mine")
    line = one_line_error(capsys, ["run", str(inverter), "--build", build])
    assert line == "bisdat: --build must name a folder, got an empty path"
    assert (tmp_path / "lib" / "keep.txt").read_text() == "mine"


def test_a_folder_not_made_by_bisdat_is_refused(inverter, tmp_path, capsys):
    home = tmp_path / "home"
    (home / "report").mkdir(parents=True)
    (home / "report" / "thesis.md").write_text("mine")
    line = one_line_error(capsys, ["run", str(inverter), "--build", str(home)])
    assert line == f"bisdat: build folder {home} holds files but was not made by bisdat run; give a new or empty folder"
    assert (home / "report" / "thesis.md").read_text() == "mine" and not (home / flow.LOCK).exists()


def test_an_empty_existing_folder_is_taken(inverter, tmp_path, capsys, monkeypatch):
    # hide ngspice, so that the run stops right after the build folder is taken
    (tmp_path / "empty").mkdir()
    monkeypatch.setattr(pool, "_version", None)
    monkeypatch.setenv("PATH", str(tmp_path / "none"))
    line = one_line_error(capsys, ["run", str(inverter), "--build", str(tmp_path / "empty")])
    assert line == "bisdat: ngspice not found on PATH"


def test_a_leftover_aside_folder_of_the_same_process_number_is_emptied(tmp_path):
    build = tmp_path / "build"
    earlier = build / f"{flow.ASIDE}{os.getpid()}" / "runs" / "deck.sp"
    earlier.parent.mkdir(parents=True)
    earlier.write_text("* deck")
    flow.empty_outputs(build)
    assert not list(build.iterdir())


@pytest.mark.parametrize("argv", [["run", "--worker", "2"], ["run", "--qu"], ["rn"], ["run", "a", "b"]])
def test_a_refused_command_line_is_one_line(capsys, argv):
    with pytest.raises(SystemExit) as caught:
        cli.main(argv)
    err = capsys.readouterr().err
    print(f"{argv}: {err!r}")
    assert caught.value.code == 2 and len(err.splitlines()) == 1 and err.startswith("bisdat: ")


def test_a_held_build_is_refused_in_one_line(inverter, tmp_path, capsys, stale):
    build = tmp_path / "build"
    holder = flow.lock_build(build)
    try:
        line = one_line_error(capsys, ["run", str(inverter), "--build", str(build)])
    finally:
        holder.close()
    assert line.startswith(f"bisdat: build folder {build} is in use by another bisdat run (process {os.getpid()})")


def test_an_output_folder_that_is_a_link_is_removed_as_a_link(tmp_path):
    build = tmp_path / "build"
    (build / "cache").mkdir(parents=True)
    elsewhere = tmp_path / "elsewhere"
    elsewhere.mkdir()
    (elsewhere / "keep.lib").write_text("library (mine) { }")
    (build / "lib").symlink_to(elsewhere)
    flow.empty_outputs(build)
    assert not (build / "lib").exists() and not (build / "lib").is_symlink()
    assert (elsewhere / "keep.lib").read_text() == "library (mine) { }"


def test_an_output_folder_that_cannot_be_read_empties_nothing(inverter, tmp_path, capsys, monkeypatch, stale):
    # root reads a folder of mode 0, so the refusal of the file system is planted instead
    walk = flow.os.walk

    def refuse(top, onerror=None, **kwargs):
        if Path(top).name == "lib":
            onerror(PermissionError(13, "Permission denied", str(top)))
        yield from walk(top, onerror=onerror, **kwargs)

    monkeypatch.setattr(flow.os, "walk", refuse)
    line = one_line_error(capsys, ["run", str(inverter), "--build", str(tmp_path / "build")])
    lib = tmp_path / "build" / "lib"
    assert line == f"bisdat: cannot empty {lib}: cannot read {lib} (Permission denied)"
    assert stale.exists()
