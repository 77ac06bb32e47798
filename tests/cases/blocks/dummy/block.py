"""A dummy block: a resistor divider with one datasheet row and one command, registered the way a real
block is (tests/flow/test_registry.py)."""
from olswapdac.flow.registry import Block, Command


def _sim(p) -> None:
    p.add_argument("--ratio", type=float, default=0.5, help="the divider's ratio (a test moves it)")


BLOCK = Block(
    name="dummy",
    order=99,
    commands=(Command(("sim", "dummy"), "a resistor divider in closed form", ".bench:main", _sim),),
    signoff=lambda short: [["sim", "dummy"]],
    hand=".bench:report",
)
