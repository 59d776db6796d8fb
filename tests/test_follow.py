# ----------------------------------------------------------------------------
# test_follow.py  Bench log shown while the bench runs
# ----------------------------------------------------------------------------

import io
import sys

from kisora import follow

WRITER = """
import sys, time
path = sys.argv[1]
with open(path, "w") as log:
    log.write("ngspice settle (tt): done, 1.0 s CPU\\n")
    log.flush()
    time.sleep(0.3)
    log.write("settled_ps = 1.5\\nlast line without newline")
print("row lock_settled")
sys.exit(3)
"""


def test_lines_reach_the_terminal_and_status_is_kept(tmp_path):
    log = tmp_path / "command.log"
    out = io.StringIO()
    status = follow.follow([sys.executable, "-c", WRITER, str(log)], log, out=out, poll=0.05)
    assert status == 3
    assert out.getvalue().splitlines() == [
        "  | ngspice settle (tt): done, 1.0 s CPU",
        "  | settled_ps = 1.5",
        "  | last line without newline",
        "row lock_settled",
    ]


def test_zero_status_passes_through(tmp_path):
    out = io.StringIO()
    assert follow.follow([sys.executable, "-c", "pass"], tmp_path / "none.log", out=out, poll=0.01) == 0
    assert out.getvalue() == ""


def test_follower_returns_only_whole_lines(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("one\ntw")
    reader = follow.Follower(log)
    assert reader.lines() == ["one"]
    with open(log, "a") as handle:
        handle.write("o\nthree\n")
    assert reader.lines() == ["two", "three"]
    assert reader.rest() == []


def test_log_path_follows_signoff_layout():
    path = follow.command_log("signoff/kisora.toml", "loop", "tt")
    assert path.as_posix() == "build/signoff/kisora.sim.loop/spec/loop/tt/command.log"
