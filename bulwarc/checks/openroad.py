"""A script of ours inside `openroad -python`, given its job as JSON through an environment variable."""

import json
import os
import subprocess
from pathlib import Path

from .. import BuildError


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
