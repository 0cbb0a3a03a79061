"""Two consecutive conversions bench measurement"""

import os
import sys
from pathlib import Path

from phadc import conversion

if __name__ == "__main__":
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    sys.exit(conversion.consecutive([str(folder / "two_conversions.txt")]))
