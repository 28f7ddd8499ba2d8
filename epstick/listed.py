# A step that fails under a pending row is a listed miss

import argparse
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def reason(key, pending=ROOT / "signoff" / "pending"):
    # The row's reason, or None when the key has no row
    for line in Path(pending).read_text().splitlines():
        words = line.split(maxsplit=1)
        if words and words[0] == key:
            return words[1].strip() if len(words) > 1 else ""
    return None


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m epstick.listed")
    parser.add_argument("key", help="the pending row that may stand for the step")
    parser.add_argument("command", help="the step, run by sh")
    parser.add_argument("--pending", default=str(ROOT / "signoff" / "pending"))
    args = parser.parse_args(argv)
    try:
        listed = reason(args.key, args.pending)
    except OSError as error:
        print(f"listed: {error}", file=sys.stderr)
        return 1
    status = subprocess.run(["sh", "-c", args.command]).returncode
    if status == 0 and listed is not None:
        print(f"listed: nothing fails under the pending row {args.key}: remove it")
        return 1
    if status != 0 and listed is not None:
        print(f"listed miss {args.key} (exit {status}): {listed}")
        return 0
    return status


if __name__ == "__main__":
    sys.exit(main())
