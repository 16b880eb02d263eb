#!/usr/bin/env python3
import os
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import deckrun  # noqa: E402
from tb.run import BenchError, run_cases, run_reset  # noqa: E402


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic" / "bench")) / "logic"
    work.mkdir(parents=True, exist_ok=True)
    began = time.time()

    # RESET TEST
    unknown = run_reset(work)

    # COCOTB CASES
    outcome = run_cases(work)
    if not outcome:
        raise BenchError("cocotb ran no case")
    failed = sorted(name for name, passed in outcome.items() if not passed)
    for name in sorted(outcome):
        print(f"# {'pass' if outcome[name] else 'FAIL'} {name}")
    print(f"# case log: {work / 'cases.log'}")

    print(f"reset_unknown_outputs = {unknown}")
    print(f"cases = {len(outcome)}")
    print(f"failures = {len(failed)}")
    print(deckrun.cost_lines(began))


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError) as error:
        print(f"logic bench: {error}", file=sys.stderr)
        sys.exit(1)
