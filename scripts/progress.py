#!/usr/bin/env python3
# Progress of a long signoff run

import re
import sys
import threading
import time
from pathlib import Path

# signoff sim prints one line per bench run as it finishes, "bench corner: a=1, b=2, ..."
RUN = re.compile(r"^(\S+) (\S+): (.*)$")
SHOWN_FIGURES = 3

# signoff prints its lines only when the whole command ends, so the run folders are watched too:
# each run leaves a post.log (or a command.log for a command bench) when it is done
FINISHED = ("post.log", "command.log")
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.MULTILINE)
POLL = 5.0


def progress(line):
    """The short line shown for one finished run, or None for any other output line."""
    match = RUN.match(line)
    if not match or "=" not in match.group(3):
        return None
    figures = [figure.strip() for figure in match.group(3).split(",")]
    more = len(figures) - SHOWN_FIGURES
    text = ", ".join(figures[:SHOWN_FIGURES]) + (f" and {more} more" if more > 0 else "")
    return f"{match.group(1)} {match.group(2)}: {text}"


def finished_runs(folder, seen):
    """Runs under folder that finished since the last call, with their first figure."""
    found = []
    for name in FINISHED:
        for path in sorted(folder.rglob(name)):
            if path in seen or path.stat().st_size == 0:
                continue
            figures = FIGURE.findall(path.read_text(errors="replace"))
            # a command bench writes its log as it goes, and its figures only at the end
            if name == "command.log" and not figures:
                continue
            seen.add(path)
            first = f"{figures[0][0]} = {figures[0][1]}" if figures else "no figure"
            found.append(f"{path.parent.relative_to(folder)}: {first}")
    return found


def watch(folder, start, stop):
    seen = set()
    while not stop.wait(POLL):
        if folder.is_dir():
            for line in finished_runs(folder, seen):
                print(f"  [{time.monotonic() - start:5.0f} s] {line}", flush=True)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) not in (1, 2):
        print("usage: progress.py LOG [RUN_FOLDER]  (reads a command's output on stdin)", file=sys.stderr)
        return 2
    log = Path(argv[0])
    log.parent.mkdir(parents=True, exist_ok=True)
    start = time.monotonic()
    runs = 0
    stop = threading.Event()
    if len(argv) == 2:
        threading.Thread(target=watch, args=(Path(argv[1]), start, stop), daemon=True).start()
    with log.open("w") as handle:
        for line in sys.stdin:
            handle.write(line)
            handle.flush()
            shown = progress(line.rstrip("\n"))
            if shown:
                runs += 1
                print(f"  [{time.monotonic() - start:5.0f} s] {shown}", flush=True)
    stop.set()
    print(f"  {runs} runs finished in {time.monotonic() - start:.0f} s; full output in {log}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
