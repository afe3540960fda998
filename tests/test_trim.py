# ---------------------------------------------------------------------------
# test_trim.py : birta trim against a stand-in signoff
# ---------------------------------------------------------------------------

import json
import os
import stat
import subprocess
import sys
from pathlib import Path

import pytest

ROOT    = Path(__file__).resolve().parents[1]
BIRTA   = ROOT / "bin/birta"
CORNERS = ["tt", "ss_hot", "ff_cold", "sf", "fs"]
BAND    = ["2.4e9", "2.4425e9", "2.485e9"]

# The stand-in prints a figure line for every corner and band point, as
# signoff sim does, from a JSON table of {corner: {freq: line}}.
FAKE = """#!{python}
import json, sys
table = json.load(open({table!r}))
assert "--samples" in sys.argv and "--corner" not in sys.argv
for corner, points in table.items():
    for freq, line in points.items():
        if line is None:
            print("SIGNOFF FAIL: the run failed")
            sys.exit(1)
        if line == "absent":
            continue
        print("spstage " + corner + " freq=" + str(float(freq)) + ": " + line)
        if corner == "tt":
            print("spstage tt freq=" + str(float(freq)) + " mismatch: s12_trim0_db=-90..-80(sigma 1)")
"""


def line(trims, extra="s12_db=-40.0"):
    return ", ".join([extra] + [f"s12_trim{k}_db={value}" for k, value in enumerate(trims)])


def run_trim(tmp_path, table, old=None):
    folder = tmp_path / "bin"
    folder.mkdir()
    data = tmp_path / "table.json"
    data.write_text(json.dumps(table))
    script = folder / "signoff"
    script.write_text(FAKE.format(python=sys.executable, table=str(data)))
    script.chmod(script.stat().st_mode | stat.S_IEXEC)
    out = tmp_path / "cal" / "trim.csv"
    if old is not None:
        out.parent.mkdir()
        out.write_text(old)
    env = dict(os.environ, PATH=f"{folder}:{os.environ['PATH']}")
    done = subprocess.run([str(BIRTA), "trim", "-out", str(out)], cwd=ROOT, capture_output=True, text=True,
                          timeout=60, env=env)
    return done, out


def uniform(trims):
    return {corner: {freq: line(trims) for freq in BAND} for corner in CORNERS}


def rows(path):
    lines = [l for l in path.read_text().splitlines() if not l.startswith("#")]
    assert lines[0] == "corner,trim"
    return dict(l.split(",") for l in lines[1:])


@pytest.mark.parametrize("trims, best", [
    ([-45.0, -38.0, -33.0, -31.0], "0"),
    ([-31.0, -33.0, -38.0, -45.0], "3"),
    ([-35.0, -41.5, -41.0, -30.0], "1"),
])
def test_lowest_worst_code_wins_in_either_order(tmp_path, trims, best):
    done, out = run_trim(tmp_path, uniform(trims))
    assert done.returncode == 0, done.stderr
    assert rows(out) == {corner: best for corner in CORNERS}
    assert out.read_text().startswith("# written by bin/birta trim")


def test_worst_band_point_decides(tmp_path):
    # code 1 is best at two band points but worst at the band edge
    table = uniform([-36.0, -40.0, -38.0, -30.0])
    table["ss_hot"]["2.485e9"] = line([-36.0, -20.0, -38.0, -30.0])
    done, out = run_trim(tmp_path, table)
    assert done.returncode == 0, done.stderr
    assert rows(out)["ss_hot"] == "2" and rows(out)["tt"] == "1"


@pytest.mark.parametrize("bad", [
    line([-45.0, -38.0, -33.0]),
    line([-45.0, -38.0, "x3", -31.0]),
    "s12_trim0_db -45.0",
    None,
    "absent",
])
def test_bad_runs_fail_and_keep_the_old_table(tmp_path, bad):
    table = uniform([-45.0, -38.0, -33.0, -31.0])
    table["ff_cold"]["2.4425e9"] = bad
    old = "# written by bin/birta trim: an older table\ncorner,trim\ntt,2\n"
    done, out = run_trim(tmp_path, table, old=old)
    assert done.returncode != 0 and done.stderr.startswith("birta:")
    assert out.read_text() == old


def test_a_failed_first_run_leaves_no_table(tmp_path):
    table = uniform([-45.0, -38.0, -33.0, -31.0])
    table["fs"]["2.4e9"] = None
    done, out = run_trim(tmp_path, table)
    assert done.returncode != 0
    assert not out.exists()
