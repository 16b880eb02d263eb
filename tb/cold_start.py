import argparse
import json
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model.loop import LoopParameters  # noqa: E402
from tb.run import BenchError, run_cases  # noqa: E402


def cold_start(parameters, work, corner="typ", table=None):
    """Reset release to lock flag of ctrl_top against the loop model; a dict with cold_start_us."""
    work = Path(work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    saved = work / "loop_parameters.json"
    parameters.save(saved)
    result = work / "cold_start.json"
    if result.exists():
        result.unlink()
    env = {"LOGIC_PARAMETERS": str(saved), "LOGIC_COLD_START": str(result), "LOGIC_CORNER": corner}
    if table is not None:
        env["LOGIC_TABLE"] = str(Path(table).resolve())
    outcome = run_cases(work, pattern="^tb.test_ctrl.cold_start$", env=env, log_name="cold_start.log")
    if outcome != {"cold_start": True} or not result.is_file():
        raise BenchError(f"the cold start did not reach lock, see {work / 'cold_start.log'}")
    return json.loads(result.read_text())


def main():
    parser = argparse.ArgumentParser(description="cold start of the logic against the loop model")
    parser.add_argument("--parameters", help="LoopParameters as JSON (default: the planned loop)")
    parser.add_argument("--corner", default="typ")
    parser.add_argument("--table", help="phase-noise table (default: model/pn_table.csv)")
    parser.add_argument("--work", default=str(ROOT / "build" / "logic" / "cold_start"))
    args = parser.parse_args()
    parameters = LoopParameters.load(args.parameters) if args.parameters else LoopParameters.planned()
    try:
        result = cold_start(parameters, args.work, args.corner, args.table)
    except BenchError as error:
        print(f"cold start: {error}", file=sys.stderr)
        sys.exit(1)
    print(f"# band {result['band']}, vb {result['vb']}, cal_fail {result['cal_fail']}, "
          f"vc {result['vc']:.3f} V at lock")
    print("# " + ", ".join(f"{name} from {start:.2f} us" for name, start in result["phases_us"]))
    print(f"cold_start_us = {result['cold_start_us']:.3f}")


if __name__ == "__main__":
    main()
