#!/usr/bin/env python3
# =============================================================================
# logic.py  logic bench and Icarus reset test
# =============================================================================

import os
import sys
import tempfile
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from assay import logic  # noqa: E402


def main():
    base = os.environ.get("SIGNOFF_DIR")
    try:
        with tempfile.TemporaryDirectory(dir=base) as folder:
            unknown = logic.reset_test(Path(folder) / "reset")
    except (logic.LogicError, OSError) as error:
        print("logic: %s" % error, file=sys.stderr)
        return 1
    print("unknown_outputs = %d" % unknown)
    return 0


if __name__ == "__main__":
    sys.exit(main())
