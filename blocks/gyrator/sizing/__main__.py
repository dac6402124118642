import sys

from blocks.gyrator.sizing.report import main

sys.exit(main())
