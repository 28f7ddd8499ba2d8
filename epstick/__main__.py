import sys

from epstick.build import main

sys.exit(main())
