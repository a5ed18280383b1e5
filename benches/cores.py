"""Core slots for simulations"""

import argparse
import fcntl
import os
import random
import shlex
import shutil
import signal
import subprocess
import sys
import tempfile
import time
from contextlib import contextmanager
from pathlib import Path

COUNT_VARIABLE = "BASTAP_CORES"
FOLDER_VARIABLE = "BASTAP_CORES_DIR"

# Polling intervals while every slot is taken. A waiter on the lane's path (block decks and
# lane settings) asks more often than a duty seed, so it takes most of the slots that free up.
URGENT_POLL_S = 0.1
PATIENT_POLL_S = 0.4

# A run that ignores SIGXCPU at its CPU limit gets SIGKILL this much CPU time later
KILL_GRACE_S = 5


class CoreError(RuntimeError):
    pass


class CpuLimitError(CoreError):
    pass


def slot_count():
    text = os.environ.get(COUNT_VARIABLE)
    if text is None or text == "":
        return os.cpu_count() or 1
    try:
        count = int(text)
    except ValueError:
        raise CoreError(f"{COUNT_VARIABLE}='{text}' is not a whole number of cores") from None
    if count < 1:
        raise CoreError(f"{COUNT_VARIABLE}={count} leaves no core to simulate on")
    return count


def slot_folder():
    folder = Path(os.environ.get(FOLDER_VARIABLE) or Path(tempfile.gettempdir()) / f"bastap-cores-{os.getuid()}")
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def _try_slots(folder, count, wanted):
    """Lock up to wanted free slots without waiting; return the open files that hold them."""
    held = []
    for index in random.sample(range(count), count):
        if len(held) == wanted:
            break
        handle = open(folder / f"slot{index}", "a")
        try:
            fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
        except BlockingIOError:
            handle.close()
            continue
        held.append(handle)
    return held


@contextmanager
def core_slots(most=1, urgent=False):
    """Hold between one and most core slots of the machine while the body runs.

    Waits until one slot is free, then takes up to most of those free at that moment. A slot
    is a lock on a file, so the slots of a process that dies are free again at once.
    """
    if most < 1:
        raise CoreError(f"asked for {most} cores")
    count = slot_count()
    folder = slot_folder()
    poll = URGENT_POLL_S if urgent else PATIENT_POLL_S
    held = _try_slots(folder, count, min(most, count))
    while not held:
        time.sleep(poll * random.uniform(0.5, 1.5))
        held = _try_slots(folder, count, min(most, count))
    try:
        yield len(held)
    finally:
        for handle in held:
            handle.close()


def _check_program(command, options):
    name = str(command[0])
    if "/" in name:
        path = Path(options.get("cwd") or ".") / name
        found = path.is_file() and os.access(path, os.X_OK)
    else:
        search = (options.get("env") or os.environ).get("PATH")
        found = shutil.which(name, path=search) is not None
    if not found:
        raise CoreError(f"{name} is not found, so {shlex.join(map(str, command))} cannot run")


def run_simulation(command, cpu_s, urgent=False, check=False, **options):
    """Run one simulation command in a core slot, stopped once it has used cpu_s CPU seconds.

    The options go to subprocess.run. A run stopped at its limit raises CpuLimitError, and a
    missing program raises CoreError, so neither can pass for a finished run.
    """
    if int(cpu_s) != cpu_s or cpu_s < 1:
        raise CoreError(f"a CPU limit of {cpu_s} s is not a whole number of seconds")
    cpu_s = int(cpu_s)
    limiter = shutil.which("prlimit")
    if limiter is None:
        raise CoreError("prlimit (util-linux) is not on PATH, so no CPU limit can be set")
    _check_program(command, options)

    # Set the limit in the child through prlimit, which then becomes the simulator, because
    # preexec_fn is unsafe in the benches that start runs from several threads
    limited = [limiter, f"--cpu={cpu_s}:{cpu_s + KILL_GRACE_S}", "--core=0", "--", *map(str, command)]
    with core_slots(urgent=urgent):
        result = subprocess.run(limited, **options)
    result.args = list(command)

    text = shlex.join(map(str, command))
    if result.returncode == -signal.SIGXCPU:
        raise CpuLimitError(f"{text} was stopped by SIGXCPU at its CPU limit of {cpu_s} s")
    if result.returncode == -signal.SIGKILL:
        raise CpuLimitError(f"{text} was killed by SIGKILL, at the hard end of its CPU limit of {cpu_s} s "
                            "or from outside")
    if check:
        result.check_returncode()
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run a simulation command in a core slot under a CPU limit")
    parser.add_argument("--cpu-s", type=int, required=True, help="CPU seconds after which the command is stopped")
    parser.add_argument("--urgent", action="store_true", help="ask for a free slot more often")
    parser.add_argument("command", nargs=argparse.REMAINDER, help="-- then the command and its arguments")
    args = parser.parse_args(argv)
    command = args.command[1:] if args.command[:1] == ["--"] else args.command
    if not command:
        parser.error("no command given")
    try:
        result = run_simulation(command, args.cpu_s, urgent=args.urgent)
    except CoreError as error:
        print(f"cores: {error}", file=sys.stderr, flush=True)
        return 1
    return result.returncode if result.returncode >= 0 else 128 - result.returncode


if __name__ == "__main__":
    sys.exit(main())
