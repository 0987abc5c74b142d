import sys

from aalna.cli import main

sys.exit(main())
