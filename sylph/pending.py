# ============================================================================
# pending.py   rows of signoff/pending, key and reason
# ============================================================================

from pathlib import Path

from sylph.tables import ROOT

PENDING = ROOT / "signoff" / "pending"


def pending_rows(path=PENDING):
    """Reason of every row by key; a row without a reason or a key given twice raises ValueError."""
    path = Path(path)
    rows = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        key, _, reason = line.partition(" ")
        if not reason.strip():
            raise ValueError(f"{path}:{number}: row {key} has no reason")
        if key in rows:
            raise ValueError(f"{path}:{number}: row {key} is given twice")
        rows[key] = reason.strip()
    return rows
