"""pytest configuration for tb/: the bench's modules are imported from this folder."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
