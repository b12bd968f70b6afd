# ----------------------------------------------------------------------------
# conftest.py    Import paths of the cross-check tests
# ----------------------------------------------------------------------------

import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(os.path.dirname(HERE))

for folder in (ROOT, HERE):
    if folder not in sys.path:
        sys.path.insert(0, folder)
