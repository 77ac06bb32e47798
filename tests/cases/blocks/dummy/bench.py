"""`olswapdac sim dummy`: the divider's ratio held against its one datasheet row."""
from olswapdac.flow import open_figures, spec


def main(args) -> int:
    c = spec.check("dummy", "ratio", args.ratio, "closed form", dict(corner="mos_tt", vdd=3.3, temp=27.0))
    print(c.line())
    return 1 if open_figures.failing([c]) else 0


def report() -> str:
    return "## dummy\n\nTwo equal resistors: ratio 0.5.\n"
