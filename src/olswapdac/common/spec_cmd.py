"""`olswapdac spec`: the datasheets as a table."""
from . import spec


def main(args) -> int:
    print(spec.table())
    return 0
