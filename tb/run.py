import re
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RTL = ["seq.sv", "band_search.sv", "bias_cal.sv", "lock_det.sv", "regs.sv", "ctrl_top.sv"]
PACKAGE = ROOT / "rtl" / "pn_coef_pkg.sv"
TABLE = ROOT / "model" / "pn_table.csv"


class BenchError(RuntimeError):
    pass


def sources():
    if not PACKAGE.is_file():
        raise BenchError(f"{PACKAGE} is missing; `make fit` writes it")
    return [PACKAGE] + [ROOT / "rtl" / name for name in RTL]


def table():
    if not TABLE.is_file():
        raise BenchError(f"{TABLE} is missing; `make fit` writes it")
    return TABLE


def check_tools():
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        raise BenchError("Icarus Verilog (iverilog, vvp) is not on PATH")
    try:
        import cocotb  # noqa: F401
        from cocotb_tools.runner import get_runner  # noqa: F401
    except ImportError as error:
        raise BenchError(f"cocotb is not installed: {error}") from error


def build(work):
    """Compile ctrl_top for cocotb under Icarus into work/sim."""
    check_tools()
    work = Path(work).resolve()
    from cocotb_tools.runner import get_runner
    runner = get_runner("icarus")
    runner.build(sources=sources(), hdl_toplevel="ctrl_top", build_dir=Path(work) / "sim",
                 build_args=["-g2012"], timescale=("1ps", "1ps"), always=True,
                 log_file=Path(work) / "build.log")
    return runner


def run_cases(work, pattern=None, env=None, log_name="cases.log"):
    """Run the cocotb cases; return {name: passed} from the results file."""
    work = Path(work).resolve()
    runner = build(work)
    results = work / (Path(log_name).stem + ".xml")
    if results.exists():
        results.unlink()
    extra = {"LOGIC_TABLE": str(table()), "LOGIC_CORNER": "typ"}
    extra.update(env or {})
    # The runner hands its own sys.path to the simulator's Python as PYTHONPATH.
    if str(ROOT) not in sys.path:
        sys.path.insert(0, str(ROOT))
    runner.test(test_module="tb.test_ctrl", hdl_toplevel="ctrl_top", test_filter=pattern,
                test_dir=work, build_dir=work / "sim", extra_env=extra, results_xml=str(results),
                seed=1, log_file=work / log_name)
    return read_results(results)


def read_results(path):
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"cocotb wrote no results file {path}")
    outcome = {}
    for case in ElementTree.parse(path).getroot().iter("testcase"):
        name = case.get("name")
        if case.find("skipped") is not None:
            continue
        failed = case.find("failure") is not None or case.find("error") is not None
        outcome[name] = not failed
    return outcome


def run_reset(work, rtl_sources=None):
    """Compile and run the Icarus reset test; return the number of outputs ever unknown."""
    check_tools()
    work = Path(work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    image = work / "reset_tb.vvp"
    files = [str(path) for path in (rtl_sources or sources())] + [str(ROOT / "tb" / "reset_tb.sv")]
    compiled = subprocess.run(["iverilog", "-g2012", "-s", "reset_tb", "-o", str(image)] + files,
                              capture_output=True, text=True)
    (work / "reset_build.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0:
        raise BenchError(f"the reset test does not compile:\n{compiled.stderr}")
    ran = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=120)
    (work / "reset.log").write_text(ran.stdout + ran.stderr)
    if ran.returncode != 0:
        raise BenchError(f"the reset test ended with code {ran.returncode}")
    found = re.findall(r"^reset_unknown_outputs = (\d+)$", ran.stdout, re.MULTILINE)
    if len(found) != 1:
        raise BenchError("the reset test printed no reset_unknown_outputs line")
    return int(found[0])
