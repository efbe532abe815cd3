# ---------------------------------------------------------------------------
# hedgedrail/files.py  --  report and view files written whole
# ---------------------------------------------------------------------------
from pathlib import Path


def write_whole(path, text):
    """Write text to path through a partial file, so that a crash leaves no half file."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_name(path.name + ".partial")
    partial.write_text(text)
    partial.replace(path)
