# ---------------------------------------------------------------------------
# layouts.py : Magic runs of the layout scripts for the tests
# ---------------------------------------------------------------------------

import os
import shutil
import subprocess
from pathlib import Path

ROOT    = Path(__file__).resolve().parents[1]
KIT     = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
MAGICRC = KIT / "libs.tech/magic/ihp-sg13g2.magicrc"
BUILT   = ROOT / "build"


def magic(tmp_path, script, timeout):
    run = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), f"../../layout/{script}"],
                         cwd=tmp_path / "build/mag", stdin=subprocess.DEVNULL, capture_output=True, text=True,
                         timeout=timeout)
    return run.returncode, run.stdout + run.stderr


def copy_built(tmp_path, patterns):
    for pattern in patterns:
        found = sorted(BUILT.glob(pattern))
        assert found, f"{BUILT / pattern} is missing: run make layout"
        for path in found:
            shutil.copy(path, tmp_path / "build" / path.relative_to(BUILT))


def build(tmp_path, cell, sizes, built=(), before=(), fallback=(), timeout=120):
    """Lays out cell on a copy of the scripts in tmp_path, with sizes (key: value) set after design/sizes.tcl.

    A value of None unsets its key.

    built names files of make's build folder (globs below it) that the run places. The scripts of before are
    run first and must draw, but where fallback names built files, those replace what a refused script would
    have drawn. Returns the exit status and log of the cell's run and whether its GDS was written.
    """
    (tmp_path / "layout").mkdir()
    (tmp_path / "design").mkdir()
    for name in ("draw.tcl", *before, f"{cell}.tcl"):
        shutil.copy(ROOT / "layout" / name, tmp_path / "layout" / name)
    text = (ROOT / "design/sizes.tcl").read_text()
    text += "".join(f"unset size({key})\n" if value is None else f"set size({key}) {{{value}}}\n"
                    for key, value in sizes.items())
    (tmp_path / "design/sizes.tcl").write_text(text)
    for folder in ("mag", "gds", "lef"):
        (tmp_path / "build" / folder).mkdir(parents=True)
    copy_built(tmp_path, built)

    for script in before:
        status, log = magic(tmp_path, script, timeout)
        if status and fallback:
            copy_built(tmp_path, fallback)
        else:
            assert status == 0, log[-2000:]

    status, log = magic(tmp_path, f"{cell}.tcl", timeout)
    gds = tmp_path / f"build/gds/{cell}.gds"
    return status, log, gds.is_file() and gds.stat().st_size > 0
