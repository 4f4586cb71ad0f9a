import sys

from shoalfit.cli import main

sys.exit(main())
