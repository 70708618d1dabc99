import re

from kadlim import MeasureError

# ngspice 45 prints these on stderr when Newton, gmin and source stepping
# all fail and the operating point is taken from a transient run instead
FALLBACK = re.compile(r"Transient op (started|finished successfully|failed)")


def check_operating_point(log):
    """Raise MeasureError if an ngspice log shows the transient-op fallback.

    The log may be a string or any iterable of lines, such as an open file.
    """
    lines = log.splitlines() if isinstance(log, str) else log
    for number, line in enumerate(lines, start=1):
        match = FALLBACK.search(line)
        if match:
            raise MeasureError(f"operating point fell back to a transient run "
                               f"(log line {number}: {line.strip()})")
