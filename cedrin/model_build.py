# ============================================================================
# model_build.py  One model runner for every bench and test
# ============================================================================

import fcntl
from contextlib import contextmanager
from pathlib import Path

ROOT   = Path(__file__).resolve().parents[1]
TARGET = "build/model/cedrin_model"
BINARY = ROOT / TARGET
LOCK   = ROOT / "build" / "model.lock"

# make rebuilds the runner only when a source is newer than it, so a patched
# copy of the tree gets its own build
COMMAND = ["make", "-s", "--no-print-directory", "-C", str(ROOT), TARGET]


@contextmanager
def held():
    """Benches run side by side and may all ask for the runner at once, so
    each build is made under an exclusive lock, which closing the file
    releases."""
    LOCK.parent.mkdir(parents=True, exist_ok=True)
    with open(LOCK, "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        yield
