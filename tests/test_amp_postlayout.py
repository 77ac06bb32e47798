"""Post-layout amplifier (short form, typical only): the amp benches on the Magic R+C extraction of the
amplifier layout, held against the datasheet.  Three conditions beside the schematic:
python -m olswapdac.layout.postlayout_amp (docs/postlayout_amp.md)."""

import pytest

from olswapdac.amp import bench
from olswapdac.layout import pex, postlayout_amp

pytestmark = [pytest.mark.spice, pytest.mark.layout]


def test_extracted_view_is_the_layout_and_refuses_faults():
    text = pex.amp_extracted_lines()
    assert ".subckt amp_classab" in text and "sg13_hv_nmos" in text and "rppd" in text
    # the extraction carries parasitics the schematic has not
    assert sum(1 for ln in text.splitlines() if ln[:1] == "C") > 100
    with pytest.raises(ValueError):
        pex.amp_extracted_lines("comp_half")


def test_extracted_typical_meets_datasheet():
    res = postlayout_amp.measure(conds=[bench.TYPICAL], views=("extracted",), jobs=3)
    chk = res[("extracted", bench.TYPICAL)]
    for c in chk.values():
        print(c.line())
    assert set(chk) == set(postlayout_amp.ROWS)
    assert all(c.passed for c in chk.values())
    # the extracted loop is not the schematic's (parasitics of the layout act on it)
    sch = bench.loopgain(bench.TYPICAL, plot=False)["gbw"]
    assert abs(chk["gbw"].value / sch - 1) > 0.01
