import contextlib
import os
import tempfile
from pathlib import Path


@contextlib.contextmanager
def fake_ngspice(script):
    """A temporary folder whose bin/ngspice is script, first on PATH while the block runs."""
    with tempfile.TemporaryDirectory() as folder:
        folder = Path(folder)
        fake = folder / "bin" / "ngspice"
        fake.parent.mkdir()
        fake.write_text(script)
        fake.chmod(0o755)
        path = os.environ["PATH"]
        os.environ["PATH"] = f"{fake.parent}:{path}"
        try:
            yield folder
        finally:
            os.environ["PATH"] = path
