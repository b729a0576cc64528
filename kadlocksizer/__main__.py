import sys

from kadlocksizer.cli import main

sys.exit(main())
