#!/usr/bin/env python3
# =============================================================================
# logic.py  logic bench around the model and Icarus reset test
# =============================================================================

import os
import sys
import tempfile
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from assay import logic  # noqa: E402


def main(cases=None):
    base = os.environ.get("SIGNOFF_DIR")
    try:
        with tempfile.TemporaryDirectory(dir=base) as folder:
            unknown = logic.reset_test(Path(folder) / "reset")
            count, failures, _ = logic.loop_bench(Path(folder) / "loop", cases)
            records = (Path(folder) / "loop" / "records.jsonl").read_text()
    except (logic.LogicError, OSError) as error:
        print("logic: %s" % error, file=sys.stderr)
        return 1

    # each case's checks, for the run's log
    for line in logic.loop_lines(records):
        print("# " + line)
    print("failures = %d" % failures)
    print("cases = %d" % count)
    print("unknown_outputs = %d" % unknown)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:] or None))
