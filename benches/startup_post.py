import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from towpath.sizing.startup import post  # noqa: E402

sys.exit(post(os.environ.get("SIGNOFF_DIR", "")))
