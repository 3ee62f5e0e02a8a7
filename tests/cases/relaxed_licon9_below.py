# Usage: $PYTHON_EXE tests/cases/relaxed_licon9_below.py OUT.gds
# The layout of relaxed_licon9_at.py with the poly contact 0.250 um from the
# p+ diffusion: licon.9 one grid step below its relaxed value (kit 0.235 +
# 0.02).

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from relaxed_licon9_at import write  # noqa: E402

write(sys.argv[1], 0.250)
