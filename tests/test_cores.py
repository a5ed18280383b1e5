"""Core slot tests"""

import multiprocessing
import os
import subprocess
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
        release.wait()


def start_holder(folder):
    context = multiprocessing.get_context("fork")
    started, release = context.Event(), context.Event()
    other = context.Process(target=hold_slot, args=(folder, started, release))
    other.start()

    # Wait for the holder without a clock, and fail only if it died first
    while not started.wait(1):
        assert other.is_alive(), "the slot holder died before it took a slot"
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
        other.join()


def test_a_dead_holder_frees_its_slot(two_cores):
    print("cores: the slot of a killed process is free at once")
    other, release = start_holder(two_cores)
    assert len(cores._try_slots(two_cores, 2, 2)) == 1
    other.kill()
    other.join()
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


FREE_SLOTS = """
import fcntl, os, pathlib
free = 0
for path in sorted(pathlib.Path(os.environ["BASTAP_CORES_DIR"]).glob("slot*")):
    with open(path, "a") as handle:
        try:
            fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
            free += 1
        except BlockingIOError:
            pass
print(f"free = {free}")
"""

# Each loop sets a CPU limit of 20 s itself when it has none, so that a missing limit fails the
# test instead of hanging it
SAFETY = ("import resource\nif resource.getrlimit(resource.RLIMIT_CPU)[0] == resource.RLIM_INFINITY:\n"
          "    resource.setrlimit(resource.RLIMIT_CPU, (20, 20))\n")
SPIN = SAFETY + "while True: pass"
SPIN_PAST_SIGXCPU = SAFETY + "import signal\nsignal.signal(signal.SIGXCPU, signal.SIG_IGN)\nwhile True: pass"


def test_a_short_command_passes_in_a_slot(two_cores):
    print("cores: a short command runs to its end and keeps its output")
    done = cores.run_simulation([sys.executable, "-c", "print('done')"], 30, capture_output=True, text=True)
    assert done.returncode == 0 and done.stdout == "done\n"
    assert done.args == [sys.executable, "-c", "print('done')"]


def test_the_slot_is_held_during_the_run_and_freed_after(two_cores):
    print("cores: the command sees one of two slots taken, and both are free afterwards")
    two_cores.mkdir(parents=True)
    for index in range(2):
        (two_cores / f"slot{index}").touch()
    done = cores.run_simulation([sys.executable, "-c", FREE_SLOTS], 30, capture_output=True, text=True)
    assert done.stdout.strip() == "free = 1", done.stdout + done.stderr
    held = cores._try_slots(two_cores, 2, 2)
    assert len(held) == 2
    for handle in held:
        handle.close()


def test_a_failing_command_keeps_its_exit_status(two_cores):
    print("cores: exit 3 is returned, and raised with check")
    command = [sys.executable, "-c", "raise SystemExit(3)"]
    assert cores.run_simulation(command, 30).returncode == 3
    with pytest.raises(subprocess.CalledProcessError):
        cores.run_simulation(command, 30, check=True)


def test_a_runaway_is_stopped_at_its_cpu_limit(two_cores):
    print("cores: a CPU-bound loop under a 1 s limit is stopped by SIGXCPU")
    stopped = r"(?s)-c .*while True: pass' was stopped by SIGXCPU at its CPU limit of 1 s"
    with pytest.raises(cores.CpuLimitError, match=stopped):
        cores.run_simulation([sys.executable, "-c", SPIN], 1)
    assert len(cores._try_slots(two_cores, 2, 2)) == 2


def test_a_runaway_that_ignores_sigxcpu_is_killed(two_cores, monkeypatch):
    print("cores: a loop that ignores SIGXCPU is killed 1 s later and reported")
    monkeypatch.setattr(cores, "KILL_GRACE_S", 1)
    with pytest.raises(cores.CpuLimitError, match="SIGKILL.*CPU limit of 1 s"):
        cores.run_simulation([sys.executable, "-c", SPIN_PAST_SIGXCPU], 1)


@pytest.mark.parametrize("command", [["no-such-simulator", "-b", "deck.sp"], ["./no-such-model", "+run"]])
def test_a_missing_command_fails(two_cores, tmp_path, command):
    print(f"cores: {command[0]} is missing")
    with pytest.raises(cores.CoreError, match="not found"):
        cores.run_simulation(command, 30, cwd=tmp_path)


def test_a_missing_prlimit_fails(two_cores, tmp_path, monkeypatch):
    print("cores: without prlimit on PATH no run starts")
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(cores.CoreError, match="prlimit"):
        cores.run_simulation([sys.executable, "-c", "pass"], 30)


@pytest.mark.parametrize("limit", [0, -5, 1.5])
def test_a_bad_cpu_limit_fails(two_cores, limit):
    print(f"cores: a CPU limit of {limit} s is refused")
    with pytest.raises(cores.CoreError):
        cores.run_simulation([sys.executable, "-c", "pass"], limit)


def test_the_command_line_entry_passes_the_status_and_reports_a_stop(two_cores, capsys):
    print("cores: the command-line entry returns exit 4, and 1 with a message for a stop or a missing command")
    assert cores.main(["--cpu-s", "30", "--", sys.executable, "-c", "raise SystemExit(4)"]) == 4
    assert cores.main(["--cpu-s", "1", "--", sys.executable, "-c", SPIN]) == 1
    assert "stopped by SIGXCPU at its CPU limit of 1 s" in capsys.readouterr().err
    assert cores.main(["--cpu-s", "30", "--", "no-such-simulator"]) == 1
    assert "no-such-simulator is not found" in capsys.readouterr().err
    with pytest.raises(SystemExit):
        cores.main(["--cpu-s", "30"])


def test_the_script_runs_from_a_shell(two_cores):
    print("cores: python3 benches/cores.py as a shell script calls it")
    script = Path(cores.__file__)
    done = subprocess.run([sys.executable, str(script), "--cpu-s", "30", "--", sys.executable, "-c", "print('ran')"],
                          capture_output=True, text=True)
    assert done.returncode == 0 and done.stdout == "ran\n", done.stderr
    done = subprocess.run([sys.executable, str(script), "--cpu-s", "30", "--", "no-such-simulator"],
                          capture_output=True, text=True)
    assert done.returncode == 1 and "not found" in done.stderr
