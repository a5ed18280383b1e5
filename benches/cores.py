"""Core slots for simulations"""

import fcntl
import os
import random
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


class CoreError(RuntimeError):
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
