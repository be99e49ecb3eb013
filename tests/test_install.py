import shutil
import subprocess
import sys
import sysconfig
from pathlib import Path

import numpy
import scipy

from conftest import CASES

ROOT = Path(__file__).resolve().parent.parent
SOURCES = ["pyproject.toml", "README.md", "pare", "benches"]


def run(command, cwd):
    result = subprocess.run([str(part) for part in command], cwd=cwd, capture_output=True, text=True,
                            timeout=600)
    assert result.returncode == 0, result.stdout + result.stderr
    return result.stdout


def test_installed_package_runs_outside_the_repository_without_benches(tmp_path):
    # copy of the source tree, benches included, so the build sees exactly what a clone holds
    source = tmp_path / "source"
    source.mkdir()
    for name in SOURCES:
        if (ROOT / name).is_dir():
            shutil.copytree(ROOT / name, source / name, ignore=shutil.ignore_patterns("__pycache__"))
        else:
            shutil.copy(ROOT / name, source / name)

    # fresh environment; numpy and scipy come from this one, and pip fetches only the build backend
    environment = tmp_path / "venv"
    run([sys.executable, "-m", "venv", environment], tmp_path)
    python = environment / "bin" / "python"
    site = Path(run([python, "-c", "import sysconfig; print(sysconfig.get_paths()['purelib'])"], tmp_path).strip())
    dependencies = {str(Path(module.__file__).parent.parent) for module in (numpy, scipy)}
    (site / "pare_test_dependencies.pth").write_text("\n".join(sorted(dependencies)) + "\n")
    run([python, "-m", "pip", "install", "-q", "--no-deps", source],
        tmp_path)

    assert (site / "pare").is_dir()
    assert not (site / "benches").exists()
    records = list(site.glob("pare-*.dist-info/RECORD"))
    assert len(records) == 1
    assert not [line for line in records[0].read_text().splitlines() if line.startswith("benches/")]

    # the main job from a folder outside the repository
    outside = tmp_path / "elsewhere"
    outside.mkdir()
    located = run([python, "-c", "import importlib.util as u, pare; print(pare.__file__); "
                                 "print(u.find_spec('benches'))"], outside).split()
    assert Path(located[0]).parent == site / "pare"
    assert located[1] == "None"
    out = run([environment / "bin" / "pare", "check", CASES / "ladder3.toml", "--workers", "1",
               "--run-root", outside / "runs"], outside)
    assert "ladder3" in out and "1 nets, 0 refused" in out and "worst net ladder3" in out
    assert sysconfig.get_paths()["purelib"] not in located[0]
