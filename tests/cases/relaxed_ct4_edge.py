# Usage: $PYTHON_EXE tests/cases/relaxed_ct4_edge.py OUT.gds
# The layout of relaxed_ct4_at.py with the mcon's left edge on its li1's
# edge: the kit's cover holds, and no enclosing check sees a shared edge.

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from relaxed_ct4_at import write  # noqa: E402

write(sys.argv[1], 0.0)
