import os
import sys
import threading
import time
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import cores  # noqa: E402

ME = os.getpid()


def test_spare_counts_every_holder():
    assert cores.spare(8, 3, 2, 1) == 2
    assert cores.spare(8, 8, 0, 0) == 0
    assert cores.spare(8, 6, 1, 2) == -1


def test_foreign_tools_are_those_no_bench_started():
    table = {100: ("python3", 50), 101: ("ngspice", 100),           # a bench's own run
             250: ("bash", 100), 300: ("openroad", 250),            # a bench's tool, one shell down
             399: ("python3", 1), 400: ("klayout", 399),            # a tool of no bench
             200: ("ngspice", 1), 500: ("python3", 1)}               # a hand run; not a tool
    assert cores.foreign(table, {100}) == 2
    assert cores.foreign(table, {100, 399}) == 1
    assert cores.foreign(table, set()) == 4


def test_foreign_survives_a_loop_and_a_missing_parent():
    table = {10: ("ngspice", 11), 11: ("bash", 10), 20: ("ngspice", 999)}
    assert cores.foreign(table, set()) == 2


def test_processes_reads_this_process():
    table = cores.processes()
    assert table[ME][1] == os.getppid()


def test_process_table_with_a_garbled_stat_fails(tmp_path):
    (tmp_path / "7").mkdir()
    (tmp_path / "7" / "stat").write_text("7 ngspice R 1")
    with pytest.raises(ValueError):
        cores.processes(tmp_path)


def hold_in_thread(folder, total, got, release, priority=2):
    def body():
        with cores.core(priority, folder, total, look=dict) as kind:
            got.append(kind)
            release.wait()
    thread = threading.Thread(target=body)
    thread.start()
    return thread


def wait_for(condition, seconds=10):
    end = time.monotonic() + seconds
    while not condition():
        assert time.monotonic() < end, "no progress"
        time.sleep(0.01)


def test_own_core_first_then_spare_then_wait(tmp_path, monkeypatch):
    monkeypatch.setattr(cores, "POLL", 0.01)
    monkeypatch.setattr(cores, "_registered", None)
    got, release = [], threading.Event()
    first = hold_in_thread(tmp_path, 2, got, release)
    wait_for(lambda: len(got) == 1)
    second = hold_in_thread(tmp_path, 2, got, release)
    wait_for(lambda: len(got) == 2)
    assert got == ["own", "spare"]
    third_got, third_release = [], threading.Event()
    third = hold_in_thread(tmp_path, 2, third_got, third_release)
    wait_for(lambda: any(tmp_path.glob("wait-*")))
    time.sleep(0.2)
    assert third_got == []                      # two cores, both held
    release.set()
    first.join(), second.join()
    wait_for(lambda: len(third_got) == 1)
    third_release.set()
    third.join()
    assert not list(tmp_path.glob("extra-*")) and not list(tmp_path.glob("wait-*"))
    monkeypatch.setattr(cores, "_registered", None)


def test_lower_priority_number_goes_first(tmp_path, monkeypatch):
    monkeypatch.setattr(cores, "POLL", 0.01)
    monkeypatch.setattr(cores, "_registered", None)
    got, release = [], threading.Event()
    own = hold_in_thread(tmp_path, 2, got, release)
    wait_for(lambda: got == ["own"])
    # a foreign tool holds the second core until it goes
    table = {1234: ("ngspice", 1)}
    late, early, order = threading.Event(), threading.Event(), []

    def waiter(priority, name):
        with cores.core(priority, tmp_path, 2, look=lambda: dict(table)):
            order.append(name)
            time.sleep(0.1)

    slow = threading.Thread(target=waiter, args=(2, "two"))
    slow.start()
    wait_for(lambda: len(list(tmp_path.glob("wait-*"))) == 1)
    fast = threading.Thread(target=waiter, args=(0, "zero"))
    fast.start()
    wait_for(lambda: len(list(tmp_path.glob("wait-*"))) == 2)
    table.clear()
    slow.join(), fast.join()
    assert order == ["zero", "two"]
    release.set()
    own.join()
    monkeypatch.setattr(cores, "_registered", None)


def test_a_file_left_by_a_dead_process_is_free(tmp_path):
    (tmp_path / "bench-99999999").write_text("")
    (tmp_path / "extra-2-1-99999999-0").write_text("")
    benches, extras, waiting = cores._state(tmp_path)
    assert benches == set() and extras == 0 and waiting == []
    assert not list(tmp_path.iterdir())


def test_a_garbled_registration_fails(tmp_path):
    handle = cores._hold(tmp_path / "bench-abc")
    with pytest.raises(ValueError):
        cores._state(tmp_path)
    handle.close()


def test_a_bench_with_fewer_spare_cores_goes_first(tmp_path):
    def named(kind, priority, stamp, pid):
        path = tmp_path / f"{kind}-{priority}-{stamp}-{pid}-0"
        path.write_text("")
        return path
    extras = [named("extra", 0, 1, 100), named("extra", 0, 2, 100)]
    first = named("wait", 0, 3, 100)           # waited longest, its bench holds two
    second = named("wait", 0, 4, 200)          # its bench holds none
    low = named("wait", 2, 1, 300)              # a lower priority waits longest of all
    assert cores.order([first, second, low], extras) == [second, first, low]
    assert cores.order([low, second, first], []) == [first, second, low]


def test_a_garbled_ticket_fails(tmp_path):
    path = tmp_path / "wait-0-x-100-0"
    path.write_text("")
    with pytest.raises(ValueError):
        cores.order([path], [])
