"""Planted faults on copies of the project: a copy of its files, a patch, a build and a check."""

import os
import shutil
import subprocess
import sys

from bulwarc import ROOT


def project_copy(folder):
    listed = subprocess.run(["git", "ls-files", "-z", "--cached", "--others", "--exclude-standard"], cwd=ROOT,
                            check=True, capture_output=True).stdout.decode().split("\0")
    for name in filter(None, listed):
        source = ROOT / name
        if source.is_file():
            target = folder / name
            target.parent.mkdir(parents=True, exist_ok=True)
            shutil.copy2(source, target)
    return folder


def patched_copy(folder, patch_name):
    copy = project_copy(folder)
    patch = (ROOT / "tests" / "faults" / patch_name).read_text()
    assert patch.startswith("Deliberate test bug")
    subprocess.run(["patch", "-p1"], cwd=copy, input=patch, text=True, check=True, capture_output=True)
    return copy


def build_and_check(folder, targets, module, *arguments):
    """make the targets in the copy, then run python3 -m module there."""
    # a make above pytest would hand its jobserver down through these
    environment = {key: value for key, value in os.environ.items() if key not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
    subprocess.run(["make", *targets], cwd=folder, check=True, capture_output=True, env=environment)
    return subprocess.run([sys.executable, "-m", module, *arguments], cwd=folder, capture_output=True, text=True,
                          env=environment)
