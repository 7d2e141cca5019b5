"""Write a generated file, or with --check say whether the committed copy is up to date"""

import os
import sys


def write_or_check(target, text, generator, argv=None):
    """Exit status: 0 when written or up to date, 1 when --check finds the file out of date."""
    argv = sys.argv if argv is None else argv
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    name = os.path.relpath(target, root)
    if "--check" in argv:
        current = open(target).read() if os.path.isfile(target) else ""
        if current != text:
            print(f"{name} is out of date: run {generator}", file=sys.stderr)
            return 1
        print(f"{name} is up to date")
        return 0
    with open(target, "w") as handle:
        handle.write(text)
    print(f"wrote {target}")
    return 0
