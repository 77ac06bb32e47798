"""`python -m olswapdac ...`: the same entry as the `olswapdac` command."""
import sys

from olswapdac.cli import main

if __name__ == "__main__":
    sys.exit(main())
