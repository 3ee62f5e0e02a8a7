# Usage: $PYTHON_EXE tests/cases/relaxed_ct4_below.py OUT.gds
# The layout of relaxed_ct4_at.py with its li1 0.015 um past the mcon's
# left edge: ct.4 one grid step below its relaxed value (kit 0 + 0.02).

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from relaxed_ct4_at import write  # noqa: E402

write(sys.argv[1], 0.015)
