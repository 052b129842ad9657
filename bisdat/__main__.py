"""bisdat as a module"""

import sys

from bisdat.cli import main

sys.exit(main())
