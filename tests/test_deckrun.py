import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import deckrun  # noqa: E402


# RUN COSTS

def test_reap_reads_a_childs_core_time_and_exit_status():
    import subprocess
    import time
    process = subprocess.Popen([sys.executable, "-c", "import time\nend = time.process_time() + 0.3\n"
                                "while time.process_time() < end: pass\nraise SystemExit(3)"])
    while (used := deckrun.reap(process)) is None:
        time.sleep(0.05)
    assert process.returncode == 3
    assert 0.25 < used < 1.0


def test_run_costs_read_every_record_and_refuse_a_garbled_one(tmp_path):
    for name, text in (("a", "12.50 20.00\n"), ("b/c", "3.00 4.00\n")):
        (tmp_path / name).mkdir(parents=True)
        (tmp_path / name / deckrun.COST).write_text(text)
    assert deckrun.run_costs(tmp_path) == {"a": (12.5, 20.0), "b/c": (3.0, 4.0)}
    (tmp_path / "b" / deckrun.COST).write_text("3.00\n")
    with pytest.raises(deckrun.SimulationError):
        deckrun.run_costs(tmp_path)


def test_cost_lines_give_wall_and_core_minutes_as_figures():
    import time
    lines = deckrun.cost_lines(time.time() - 120).splitlines()
    assert [line.split(" = ")[0] for line in lines] == ["bench_minutes", "bench_cpu_minutes"]
    assert float(lines[0].split(" = ")[1]) == pytest.approx(2.0, abs=0.02)
    assert 0 < float(lines[1].split(" = ")[1]) < 60
