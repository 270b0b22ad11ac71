import contextlib
import os
import tempfile
from pathlib import Path


@contextlib.contextmanager
def fake_tools(scripts):
    """A temporary folder whose bin/ holds each named script, first on PATH while the block runs."""
    with tempfile.TemporaryDirectory() as folder:
        folder = Path(folder)
        bin_folder = folder / "bin"
        bin_folder.mkdir()
        for name, script in scripts.items():
            (bin_folder / name).write_text(script)
            (bin_folder / name).chmod(0o755)
        path = os.environ["PATH"]
        os.environ["PATH"] = f"{bin_folder}:{path}"
        try:
            yield folder
        finally:
            os.environ["PATH"] = path


def fake_ngspice(script):
    return fake_tools({"ngspice": script})
