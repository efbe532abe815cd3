# ---------------------------------------------------------------------------
# hedgedrail/views/__init__.py  --  abstract and model views of the cells
# ---------------------------------------------------------------------------
import sys
from pathlib import Path


def write_each(tool, names, out, suffix, make, errors):
    """Write make(name) to out/name+suffix for each cell; 1 if any failed."""
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    failed = []
    for name in names:
        target = out / f"{name}{suffix}"
        try:
            text = make(name)
        except errors as error:
            print(f"{tool}: {name}: {error}", file=sys.stderr)
            failed.append(name)
            # A stale view would pass for this run's.
            target.unlink(missing_ok=True)
            continue
        target.write_text(text)
        print(f"{tool}: {name} -> {target}")

    if failed:
        print(f"{tool}: {len(failed)} of {len(names)} cells failed: {' '.join(failed)}", file=sys.stderr)
        return 1
    return 0
