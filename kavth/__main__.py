import sys

from kavth.cli import main

sys.exit(main())
