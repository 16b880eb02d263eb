import sys
import threading
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import deckrun  # noqa: E402


def waiter(folder, count, taken):
    with deckrun.core_slot(folder, count) as index:
        taken.append(index)


def test_one_slot_waits_for_its_holder(tmp_path):
    taken = []
    with deckrun.core_slot(tmp_path, 1) as index:
        assert index == 0
        thread = threading.Thread(target=waiter, args=(tmp_path, 1, taken))
        thread.start()
        time.sleep(1.2)
        assert taken == []
    thread.join(timeout=5)
    assert taken == [0]


def test_two_slots_hold_two_and_the_third_waits(tmp_path):
    taken = []
    with deckrun.core_slot(tmp_path, 2) as first, deckrun.core_slot(tmp_path, 2) as second:
        assert {first, second} == {0, 1}
        thread = threading.Thread(target=waiter, args=(tmp_path, 2, taken))
        thread.start()
        time.sleep(1.2)
        assert taken == []
    thread.join(timeout=5)
    assert len(taken) == 1


def test_a_slot_is_free_again_after_an_error(tmp_path):
    try:
        with deckrun.core_slot(tmp_path, 1):
            raise ValueError("bench failed")
    except ValueError:
        pass
    with deckrun.core_slot(tmp_path, 1) as index:
        assert index == 0
