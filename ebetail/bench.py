"""Printing figures and counting CPU in the command benches."""

import math
import resource
import subprocess
import sys


class BenchFailed(RuntimeError):
    """A bench step gave nothing that can be judged."""


def log(text):
    print(text, file=sys.stderr, flush=True)


def figure(name, value):
    """Print NAME = VALUE for signoff; a value that is not finite fails the bench."""
    value = float(value)
    if not math.isfinite(value):
        raise BenchFailed(f"{name} came out as {value}")
    print(f"{name} = {value:.6g}", flush=True)


def cpu_seconds():
    """CPU seconds of this process and its finished children."""
    own, children = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


class CpuClock:
    """CPU seconds of this process and its finished children, a lap at a time."""

    def __init__(self):
        self.start = self.last = cpu_seconds()

    def lap(self):
        now = cpu_seconds()
        spent, self.last = now - self.last, now
        return spent

    def total(self):
        return cpu_seconds() - self.start


def cpu_figures(seconds):
    """Print the bench's CPU seconds."""
    figure("cpu_s", seconds)


def source_commit(root):
    """Short hash of ROOT's checkout, with "+changes" when tracked files differ from it;
    "unknown" outside a git checkout."""
    try:
        head = subprocess.run(["git", "rev-parse", "--short=7", "HEAD"], cwd=root, capture_output=True,
                              text=True, check=True).stdout.strip()
        changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=root,
                                 capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "unknown"
    return head + ("+changes" if changed else "")
