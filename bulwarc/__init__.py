"""Guard-ringed protection and rail cells for IHP SG13G2."""

from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


class BuildError(Exception):
    """A stop in the build, with a message that names the file, rule or key at fault."""
