import math
import os
import re
import subprocess
from pathlib import Path

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?"
ERROR = re.compile(r"^\s*((error|fatal)\b(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error|timestep too small|"
                   r"no such command|is not a valid .* line, ignored|^undefined parameter|unable to open input file|"
                   r"too (few|many) parameters for subcircuit|measure .* failed|no such vector|"
                   r"iteration limit reached|transient op", re.I)
PARALLEL_RUNS = 2


# a print line, or a meas line with the time or window it was taken at
PRINTED = re.compile(rf"^\s*([^\s=](?:[^=]*[^\s=])?)\s*=\s*({NUMBER})(?:\s*,\s*({NUMBER}))?(?:\s+(?:at|from|to)\s*=\s*{NUMBER})*\s*$",
                     re.I)


class SimulationError(Exception):
    pass


class PrintedError(ValueError):
    pass


def printed(text, strict=False, where="ngspice output"):
    """Every 'name = value' line that ngspice's print or meas writes, as {name: [values]} in the order printed.

    A value written as real,imaginary (an ac vector) is complex. Other lines are passed over, or refused where
    strict is set, for a file that holds nothing but printed values.
    """
    values = {}
    for number, line in enumerate(text.split("\n"), start=1):
        match = PRINTED.match(line)
        if not match:
            if strict and line.strip():
                raise PrintedError(f"{where}:{number}: no value, or an unreadable or non-finite one, in '{line.strip()[:60]}'")
            continue
        value = float(match[2]) if match[3] is None else complex(float(match[2]), float(match[3]))
        values.setdefault(match[1], []).append(value)
    return values


def source_amplitude(dbm):
    # open-circuit amplitude of a 50 ohm source delivering dbm into a matched load
    return 2 * math.sqrt(2 * 50 * 1e-3 * 10 ** (dbm / 10))


def includes(paths):
    return "".join(f'.include "{Path(path).resolve()}"\n' for path in paths)


def run(folder, jobs, failed=None, where=None):
    """Run decks two at a time, each in folder or in its own folder from where.

    A log with an error or a failed exit is fatal, or is listed in failed when given.
    """
    logs, cpu, pending, running = {}, 0.0, list(jobs.items()), {}
    failures = []
    while pending or running:
        while pending and len(running) < PARALLEL_RUNS:
            name, text = pending.pop(0)
            place = (where or {}).get(name, folder)
            (place / f"{name}.sp").write_text(text)
            log = open(place / f"{name}.log", "w")
            process = subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=place, stdout=log, stderr=subprocess.STDOUT)
            # the Popen object is kept, because a collected one is reaped by the next Popen and wait4 then finds no child
            running[process.pid] = (name, place, log, process)
        pid, status, usage = os.wait4(-1, 0)
        if pid not in running:
            continue
        name, place, log, process = running.pop(pid)
        log.close()
        cpu += usage.ru_utime + usage.ru_stime
        code = os.waitstatus_to_exitcode(status)
        process.returncode = code
        text = (place / f"{name}.log").read_text(errors="replace")
        errors = [line.strip() for line in text.split("\n") if ERROR.search(line)]
        if code != 0 or errors:
            failures.append(f"ngspice run {name} failed (exit {code}): {'; '.join(errors[:3])}")
            if failed is not None:
                failed[name] = failures.pop()
                continue
        logs[name] = text
    if failures:
        raise SimulationError("\n".join(failures))
    return logs, cpu
