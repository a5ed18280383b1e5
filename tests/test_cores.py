"""Core slot tests"""

import multiprocessing
import os
import sys
import threading
import time
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from benches import cores  # noqa: E402


@pytest.fixture
def two_cores(tmp_path, monkeypatch):
    monkeypatch.setenv(cores.COUNT_VARIABLE, "2")
    monkeypatch.setenv(cores.FOLDER_VARIABLE, str(tmp_path / "slots"))
    return tmp_path / "slots"


def hold_slot(folder, started, release):
    os.environ[cores.COUNT_VARIABLE] = "2"
    os.environ[cores.FOLDER_VARIABLE] = str(folder)
    with cores.core_slots():
        started.set()
        release.wait(30)


def start_holder(folder):
    context = multiprocessing.get_context("fork")
    started, release = context.Event(), context.Event()
    other = context.Process(target=hold_slot, args=(folder, started, release))
    other.start()
    assert started.wait(30)
    return other, release


def test_slots_are_counted_and_freed(two_cores):
    print("cores: two slots, held by one process, then freed")
    with cores.core_slots(most=3) as taken:
        assert taken == 2
        assert cores._try_slots(two_cores, 2, 1) == []
    held = cores._try_slots(two_cores, 2, 2)
    assert len(held) == 2
    for handle in held:
        handle.close()


def test_a_waiter_gets_the_slot_that_another_process_frees(two_cores):
    print("cores: a third run waits for one of two busy slots")
    other, release = start_holder(two_cores)
    try:
        with cores.core_slots(most=2) as taken:
            assert taken == 1
            waited = []

            def free_later():
                time.sleep(0.5)
                release.set()

            threading.Thread(target=free_later).start()
            begun = time.time()
            with cores.core_slots(urgent=True) as second:
                waited.append(time.time() - begun)
                assert second == 1
            assert waited[0] >= 0.4
    finally:
        release.set()
        other.join(30)


def test_a_dead_holder_frees_its_slot(two_cores):
    print("cores: the slot of a killed process is free at once")
    other, release = start_holder(two_cores)
    assert len(cores._try_slots(two_cores, 2, 2)) == 1
    other.kill()
    other.join(30)
    held = cores._try_slots(two_cores, 2, 2)
    assert len(held) == 2
    for handle in held:
        handle.close()


@pytest.mark.parametrize("text", ["0", "-3", "four", "2.5"])
def test_a_bad_core_count_fails(two_cores, monkeypatch, text):
    print(f"cores: {cores.COUNT_VARIABLE}={text} is refused")
    monkeypatch.setenv(cores.COUNT_VARIABLE, text)
    with pytest.raises(cores.CoreError):
        with cores.core_slots():
            pass


def test_asking_for_no_core_fails(two_cores):
    print("cores: a request for no core is refused")
    with pytest.raises(cores.CoreError):
        with cores.core_slots(most=0):
            pass


def test_the_machine_count_is_the_default(monkeypatch):
    print("cores: without the variable every core of the machine is a slot")
    monkeypatch.delenv(cores.COUNT_VARIABLE, raising=False)
    assert cores.slot_count() == (os.cpu_count() or 1)
