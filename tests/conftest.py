# Test session set-up

import os
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
WORKER = os.environ.get("PYTEST_XDIST_WORKER", "main")

# Give every worker its own caches
# numba writes its cache beside the sources unless told otherwise, and two workers that write one
# cache can read each other's half-written files. This runs before any test module imports numba.
for variable, name in (("NUMBA_CACHE_DIR", "numba"), ("KLAYOUT_HOME", "klayout")):
    folder = ROOT / "build" / "cache" / "tests" / WORKER / name
    folder.mkdir(parents=True, exist_ok=True)
    os.environ[variable] = str(folder)
