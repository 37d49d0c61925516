import sys

from .block import main

sys.exit(main())
