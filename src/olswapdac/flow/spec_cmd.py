"""`olswapdac spec`: the datasheets as a table."""
from olswapdac.flow import spec


def main(args) -> int:
    print(spec.table())
    return 0
