# ----------------------------------------------------------------------------
# typical.py
# Typical chain run, with missed rows named from the pending list
# ----------------------------------------------------------------------------

import re
import subprocess
import sys
from pathlib import Path

from tripler.chain_post import NUMBER

CONFIG  = "signoff/tripler.toml"
PENDING = Path("signoff/pending")
COMMAND = ["signoff", "sim", CONFIG, "chain", "--corner", "tt", "--samples", "0", "--at", "fin=9e9"]
NAME    = "tripler"
ROW     = re.compile(r"row (\S+), (met|measured|missed|not measured)\b")
RUN     = re.compile(r"chain (\S.*?): (.*)$")
FIGURE  = re.compile(rf"\w+={NUMBER.pattern}")
CLOSING = "Not a sign-off."


def read_pending(text):
    """Key and reason of each row of the pending list."""
    entries = {}
    for line in text.splitlines():
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        key, _, reason = line.strip().partition(" ")
        entries[key] = reason.strip()
    return entries


def matches(pattern, name):
    """Only * is special in a pending key, as signoff reads it."""
    return re.fullmatch(".*".join(map(re.escape, pattern.split("*"))), name) is not None


def reason_for(row, pending):
    """The pending reason that covers spec row ROW of the tripler, or None.

    A key NAME:spec with no item covers every row of the check.
    """
    for key, reason in pending.items():
        name, check, item = (key.split(":", 2) + ["", ""])[:3]
        if check == "spec" and matches(name, NAME) and matches(item or "*", row):
            return reason
    return None


def judge(output, code, pending):
    """Report lines and exit code of one signoff sim of the chain.

    A row missed with a pending reason is reported and passes. A run that
    failed, a row left unmeasured, a miss with no pending row, or an output
    without signoff's closing line fails.
    """
    lines, failed = [], False
    rows = [(found[1], found[2]) for found in map(ROW.match, output.splitlines()) if found]
    runs = [found for found in map(RUN.match, output.splitlines()) if found]

    # A healthy run prints only name=number pairs; signoff puts its fault there otherwise.
    for found in runs:
        if not all(FIGURE.fullmatch(word) for word in found[2].split(", ")):
            lines.append(f"failed run: chain {found[1]}: {found[2]}")
            failed = True
    if not runs:
        lines.append("failed run: signoff printed no chain run")
        failed = True
    if not any(line.startswith(CLOSING) for line in output.splitlines()):
        lines.append("failed run: signoff printed no closing line")
        failed = True
    if not rows:
        lines.append("failed run: signoff printed no row")
        failed = True

    for row, status in rows:
        if status == "not measured":
            lines.append(f"row {row} not measured")
            failed = True
        elif status == "missed":
            reason = reason_for(row, pending)
            if reason is None:
                lines.append(f"row {row} missed, not on {PENDING}")
                failed = True
            else:
                lines.append(f"row {row} missed, pending: {reason}")

    if code != 0 and not failed and not any(status == "missed" for _, status in rows):
        lines.append(f"failed run: signoff exited with {code} and no row missed")
        failed = True
    return lines, int(failed)


def main():
    try:
        pending = read_pending(PENDING.read_text())
    except OSError as error:
        print(f"typical: {PENDING}: {error.strerror}", file=sys.stderr)
        return 1
    done = subprocess.run(COMMAND, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    print(done.stdout, end="")
    lines, code = judge(done.stdout, done.returncode, pending)
    print("\n".join(lines + ["typical chain run " + ("failed" if code else "done")]))
    return code


if __name__ == "__main__":
    sys.exit(main())
