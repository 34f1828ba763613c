import sys

from tritbank.deck import main

sys.exit(main())
