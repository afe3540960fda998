# ---------------------------------------------------------------------------
# modules.py : loader of the project's scripts for the tests
# ---------------------------------------------------------------------------

import importlib.util
import sys


def load_module(path):
    # the post scripts import their shared reader from their own folder
    if str(path.parent) not in sys.path:
        sys.path.insert(0, str(path.parent))
    spec = importlib.util.spec_from_file_location(path.stem, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module
