"""Wheel contents"""

import importlib.metadata
import os
import shutil
import site
import subprocess
import sys
import textwrap
import zipfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DATA = {"configs": "*.toml", "decks": "*.j2", "templates": "*.j2"}

# The build folder is bisdat's own output folder, so the wheel is built from a copy of the tree
SKIP = shutil.ignore_patterns(".git", ".venv", "build", "dist", "*.egg-info", "__pycache__", ".pytest_cache")

# Runs from the installed wheel alone
CHILD = textwrap.dedent("""
    import sys
    from pathlib import Path

    import bisdat.config, bisdat.decks, bisdat.liberty

    target = Path(sys.argv[1]).resolve()
    assert Path(bisdat.config.__file__).resolve().is_relative_to(target), bisdat.config.__file__
    config = bisdat.config.load()
    print(f"packaged configuration {bisdat.config.read(None)[1]}: {config.cells}, {config.supplies}")
    for environment in (bisdat.decks._environment, bisdat.liberty._environment):
        for name in environment.loader.list_templates():
            template = environment.get_template(name)
            assert Path(template.filename).resolve().is_relative_to(target), template.filename
            print(f"template {name}")
""")


def run(command, **options):
    print("$", " ".join(str(part) for part in command))
    result = subprocess.run([str(part) for part in command], capture_output=True, text=True, timeout=240, **options)
    assert result.returncode == 0, result.stdout + result.stderr
    return result


def test_wheel_carries_the_package_data_and_runs(tmp_path):
    source, wheels, target = tmp_path / "source", tmp_path / "wheels", tmp_path / "target"
    shutil.copytree(ROOT, source, ignore=SKIP)

    # build without the package index where this environment's setuptools can
    version = tuple(int(part) for part in importlib.metadata.version("setuptools").split(".")[:2])
    isolation = ["--no-build-isolation"] if version >= (70, 1) else []
    result = run([sys.executable, "-m", "pip", "wheel", "--no-deps", "-v", *isolation, "-w", wheels, source],
                 cwd=tmp_path)
    assert "absent from the `packages` configuration" not in result.stdout + result.stderr
    [wheel] = wheels.glob("bisdat-*.whl")

    # every data file of the tree is in the wheel
    with zipfile.ZipFile(wheel) as archive:
        names = set(archive.namelist())
    expected = {f"bisdat/{path.relative_to(ROOT / 'bisdat').as_posix()}"
                for folder, pattern in DATA.items() for path in (ROOT / "bisdat").glob(f"{folder}/{pattern}")}
    assert "bisdat/configs/default.toml" in expected and "bisdat/templates/liberty.lib.j2" in expected
    assert not expected - names, f"{wheel.name} lacks {sorted(expected - names)}"
    print(f"{wheel.name}: {len(names)} files")

    # install it alone and run it without the source tree on the path
    run([sys.executable, "-m", "pip", "install", "--no-deps", "--no-index", "--target", target, wheel], cwd=tmp_path)
    environment = dict(os.environ, PYTHONPATH=os.pathsep.join([str(target), *site.getsitepackages()]))
    print(run([sys.executable, "-S", "-P", "-c", CHILD, target], cwd=tmp_path, env=environment).stdout)
    result = run([sys.executable, "-S", "-P", "-m", "bisdat.cli", "run", "--help"], cwd=tmp_path, env=environment)
    assert result.stdout.startswith("usage: bisdat run")
