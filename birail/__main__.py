import sys

from birail.cli import main

sys.exit(main())
