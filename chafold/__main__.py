import sys

from chafold.cli import main

sys.exit(main())
