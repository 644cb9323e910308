"""Stand-in for signoff in the study's runner tests"""

import os
import sys
from pathlib import Path

# print a captured output without its note line and exit as told
text = Path(os.environ["FAKE_SIGNOFF_OUTPUT"]).read_text()
sys.stdout.write("".join(line for line in text.splitlines(keepends=True) if not line.startswith("# ")))
sys.exit(int(os.environ["FAKE_SIGNOFF_EXIT"]))
