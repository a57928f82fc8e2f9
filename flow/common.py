# ==========================================================================================
# common.py  helpers of the flow and the sequencer's bench
# ==========================================================================================
import os
import sys
from pathlib import Path

# ---- messages name the script that failed (flow, seq)
TAG = Path(sys.argv[0]).stem


def die(msg: str) -> None:
    print(f"{TAG}: {msg}", file=sys.stderr)
    sys.exit(1)


def env(name: str) -> Path:
    value = os.environ.get(name)
    if not value:
        die(f"{name} is not set")
    return Path(value)
