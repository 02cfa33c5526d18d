# Tamdac command line entry

import sys

from tamdac.cli import main

sys.exit(main())
