"""A script of ours inside `openroad -python`, given its job as JSON through an environment variable."""

import json
import os
import subprocess
import tempfile
from pathlib import Path

from .. import BuildError
from ..libfile import shown


def run_script(script, job, folder, variable, purpose):
    """Write job.json into folder, run the script there with one thread, and return the finished process.

    purpose completes the message for a missing openroad, for example "the routed block cannot be read".
    """
    folder = Path(folder)
    (folder / "job.json").write_text(json.dumps(job, indent=1))
    command = ["openroad", "-python", "-no_init", "-no_splash", "-threads", "1", "-exit", str(script)]
    try:
        return subprocess.run(command, cwd=folder, capture_output=True, text=True,
                              env={**os.environ, variable: str(folder / "job.json")})
    except FileNotFoundError:
        raise BuildError(f"openroad is not installed, so {purpose}") from None


def read_database(script, odb, variable, purpose):
    """The JSON that script writes about one database, from a run in a folder of its own. A missing
    database, a failed run or no result stops, with what OpenROAD printed."""
    odb = Path(odb)
    if not odb.exists():
        raise BuildError(f"{shown(odb)}: no such file")
    if not odb.is_file():
        raise BuildError(f"{shown(odb)}: not a file")
    with tempfile.TemporaryDirectory(prefix="bulwarc-openroad-") as folder:
        folder = Path(folder)
        result = folder / "result.json"
        done = run_script(script, {"odb": str(odb.resolve()), "result": str(result)}, folder, variable, purpose)
        if done.returncode != 0 or not result.is_file():
            printed = (done.stdout + done.stderr).split("Stack trace:")[0].strip()
            raise BuildError(f"{shown(odb)}: OpenROAD could not read it (exit {done.returncode}); it printed:\n"
                             f"{printed}")
        return json.loads(result.read_text())
