import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(Path(__file__).parent))


def figures(text):
    """The 'name = number' lines that a script prints, as signoff reads them."""
    found = {}
    for line in text.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            found[name.strip()] = float(value)
    return found


@pytest.fixture
def script():
    def run(name, *arguments, env=None):
        environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")} | (env or {})
        done = subprocess.run([sys.executable, str(ROOT / "scripts" / name), *map(str, arguments)],
                              capture_output=True, text=True, env=environment)
        return done.returncode, figures(done.stdout), done.stderr
    return run
