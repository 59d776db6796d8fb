# ----------------------------------------------------------------------------
# follow.py  One bench under signoff sim, its log on the terminal
# ----------------------------------------------------------------------------

import argparse
import shutil
import subprocess
import sys
import tempfile
import time
from pathlib import Path

POLL_SECONDS = 0.5


def run_folder(config, bench):
    return Path("build") / "signoff" / f"{Path(config).stem}.sim.{bench}"


def command_log(config, bench, corner):
    return run_folder(config, bench) / "spec" / bench / corner / "command.log"


class Follower:
    """Reads the lines a growing file gains, a whole line at a time."""

    def __init__(self, path):
        self.path = Path(path)
        self.offset = 0
        self.partial = ""

    def lines(self):
        if not self.path.is_file():
            return []
        with open(self.path, encoding="utf-8", errors="replace") as handle:
            handle.seek(self.offset)
            text = handle.read()
            self.offset = handle.tell()
        text = self.partial + text
        *whole, self.partial = text.split("\n")
        return whole

    def rest(self):
        lines = self.lines()
        if self.partial:
            lines.append(self.partial)
            self.partial = ""
        return lines


def follow(command, log, out=sys.stdout, poll=POLL_SECONDS):
    """Run command, copy each new line of log to out while it runs, return its exit status.

    The command's own output is held back and printed after the log's last
    line, so the verdict comes last.
    """
    follower = Follower(log)
    with tempfile.TemporaryFile(mode="w+") as held:
        process = subprocess.Popen(command, stdout=held, stderr=subprocess.STDOUT, text=True)
        while process.poll() is None:
            for line in follower.lines():
                print(f"  | {line}", file=out, flush=True)
            time.sleep(poll)
        for line in follower.rest():
            print(f"  | {line}", file=out, flush=True)
        held.seek(0)
        print(held.read(), end="", file=out, flush=True)
    return process.returncode


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run one bench with signoff sim and show its log as it grows.")
    parser.add_argument("config")
    parser.add_argument("bench")
    parser.add_argument("--corner", default="tt")
    args = parser.parse_args(argv)

    if shutil.which("signoff") is None:
        print("follow: signoff is not on PATH", file=sys.stderr)
        return 1

    # An old log would be shown as if it were this run's.
    shutil.rmtree(run_folder(args.config, args.bench), ignore_errors=True)

    log = command_log(args.config, args.bench, args.corner)
    print(f"signoff sim {args.config} {args.bench} --corner {args.corner}; bench log {log}", flush=True)
    return follow(["signoff", "sim", args.config, args.bench, "--corner", args.corner], log)


if __name__ == "__main__":
    sys.exit(main())
