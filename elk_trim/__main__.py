"""elk-trim entry point"""

import sys

from elk_trim.cli import main

sys.exit(main())
