# ---------------------------------------------------------------------------
# spstage_sizes.tcl : default trim code for tests/test_spstage.py
# ---------------------------------------------------------------------------

set size(array.trim0.w)      2.61
set size(array.trim.default) 1
