# Usage: $PYTHON_EXE tests/cases/relaxed_ct4_out.py OUT.gds
# The layout of relaxed_ct4_at.py with the mcon 0.005 um out of its li1 on
# the left: the cut crosses the li1 edge, which no enclosing check sees.

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from relaxed_ct4_at import write  # noqa: E402

write(sys.argv[1], -0.005)
